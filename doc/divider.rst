Divider at the ring's top frequency
===================================

The divider must count every (P, S) pair correctly at any frequency the ring can reach in the
control window, because the band search runs every band at vmid and vcal. The divider bench
(benches/divider.py, bench divider) therefore measures the ring's top frequency itself at each
corner and temperature, as band 7 at vctrl = 0.50 V with the regulator, bias and output buffer, and
runs the divider at that frequency plus 2%, rounded up to 0.1 GHz. It also runs 2.0 GHz, near the
bottom of the ring's range, where leakage of the dynamic nodes matters most, 5.0 GHz, the
divider's input at level 10, and 7.0 GHz. The bottom of the range itself (1.89 GHz at ff and
105 °C in the first ring) is not run.

At 2.0, 5.0 and 7.0 GHz one transient takes the divider through all eleven pairs in turn. At the top
frequency the transient takes it through them twice, the second time in reverse order, so that every
pair is also loaded after a longer count. The pair (6, 2) at the turn is judged twice in a row with
no change of code. The run starts one prescaler cycle before a terminal count, and the codes of the
next pair change six input cycles after each boundary, as the controller applies a new level, so
every period but the second of (6, 2) follows a real load of new codes. Each period must hold
exactly 3P + S input edges, which gives 55 judged periods at each corner and temperature, 22 of them
at the top frequency (rows divider_judged and divider_judged_top). The clock comes through two
inverters with the edges of the output buffer, the codes through 1 kΩ, and div_clk drives one PFD
input.

Clock and time step
-------------------

The clock source is a sine from 0 to vdd, which starts at its low peak and crosses mid-rail rising
at the first boundary. The two inverters square it. A pulse source, as used before, sets four
breakpoints a cycle, and ngspice restarts its step from about 1 ps at each of them, which added
about a quarter to the time points of every run. The time step is a 50th of the input period, at
most 10 ps, and at most 5 ps at ff and 0 °C. There a 10 ps step stopped ngspice 1.8 to 3.8 ns into
the 2.0 GHz run on the first clock inverter at both wire settings, and 5 ps passed (Design failures,
Divider). Only the 2.0 GHz run is affected, since the other runs' steps are shorter. A run that
stops ngspice is not repeated, and the bench then fails with ngspice's message.

Delay to div_clk
----------------

The bench counts clk edges between div_clk edges, so the delay from a clk edge to div_clk must stay
clear of a whole input period at every frequency run. The first div_clk edge of a run leaves the
forced start state 6 to 8 ps sooner than the later ones, and when the delay lies within those
few picoseconds above one input period the first period holds one edge too many, although the divider
divides right. The delay runs through the prescaler's q1 and q, the program counter's ld flop and
the two inverters of the div_clk buffer. The program counter's share is sized as below.

.. list-table::
   :header-rows: 1

   * - Device
     - Fins
     - Node driven
   * - Nfl_2b, Nfl_2c (stage 2 of the ld flop)
     - 2
     - fl_y, falling
   * - Nfl_3a (stage 3 pull-up)
     - 3
     - ld, rising, into seven gates
   * - Ndivn, Ndivp (first div_clk inverter)
     - 2
     - divb, into the 8 fins of the div_clk stage
   * - Ndiv_clkn, Ndiv_clkp
     - 4
     - div_clk

At ss and 105 °C the delay from clk to div_clk is 77 ps with wire loads at 1 and 99 ps with every
wire load doubled, against 102 and 132 ps with the earlier 1-fin devices. The passives don't
change it, since the divider has no resistor or capacitor of its own. The swallow counter's mc
path is not the limit. At wire = 2 every div_clk period held N input periods within 0.1 of one up
to 10.2 GHz, where the bench's count first fails because one input period has shrunk to the
delay, and the division itself failed for most pairs at 10.4 GHz.

.. list-table:: Highest frequency counted right at ss and 105 °C, all eleven pairs (schematic, runs of the bench's deck one frequency at a time, commits 69db283 and a2db583)
   :header-rows: 1

   * - Wire loads
     - Earlier sizes (GHz)
     - Present sizes (GHz)
     - Band 7 at 0.50 V (GHz)
   * - 1
     - 9.8
     - 12.0 or more (highest run)
     - 7.77
   * - 2
     - 7.5
     - 10.0
     - 7.51

The 9.8 GHz of the earlier sizes at wire = 1 is from run crossings-w1 at commit 51f31b3, with the
passives at ×0.85, where 9.9 GHz counted wrong. The other figures are at the corner's passives of
×1.15, and the present sizes at wire = 1 were also run at ×0.85 from 9.9 to 12.0 GHz. Every
frequency run between 7.2 GHz and the figure in the table counted right.


Results
-------

Schematic, wire loads at 1, ``signoff sim -j 1 signoff/pll.toml divider --corner tt``, ``--corner
ss`` and ``--corner ff``, run at commit 5264887 with the sine clock. Every run judged 55 periods,
22 of them at the top frequency.

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - Band 7 at 0.50 V (GHz)
     - Divider run (GHz)
     - Wrong periods
     - Pairs counted right
     - CPU time (s)
   * - tt, 0 °C
     - 8.92
     - 9.1
     - 0 of 55
     - 11
     - 130.6
   * - tt, 105 °C
     - 8.98
     - 9.2
     - 0 of 55
     - 11
     - 136.0
   * - ss, 0 °C
     - 7.75
     - 8.0
     - 0 of 55
     - 11
     - 137.3
   * - ss, 105 °C
     - 7.77
     - 8.0
     - 0 of 55
     - 11
     - 117.4
   * - ff, 0 °C
     - 10.23
     - 10.5
     - 0 of 55
     - 11
     - 155.7
   * - ff, 105 °C
     - 10.32
     - 10.6
     - 0 of 55
     - 11
     - 128.3

Rows divider_errors, divider_judged, divider_judged_top and divider_pairs are met in all six runs.
At ff and 0 °C the 2.0 GHz run stopped at 3.8 ns on a too-small step and was repeated at 5 ps,
which took 2.2 and 44.7 CPU-seconds. At ff and 105 °C the 2.0 GHz run went through at 10 ps in
28.4 CPU-seconds. The six runs took 805.2 CPU-seconds (13.4 CPU-minutes).

Against commit 602183a (the pulse clock, and 5 ps steps at ff in the 2.0 GHz run), the time points
of one temperature fell from 52288 to 42282 at tt and 0 °C, and from 60732 to 42302 at ff and
105 °C. The bench's CPU time fell less, because the points that the breakpoints added were cheap
ones: at tt the two temperatures took 268.9 CPU-seconds before and 249.1 and 266.6 in two runs
after, and at ff 353.7 before and 284.0 after (``signoff sim -j 1 signoff/pll.toml divider``,
schematic, on a shared machine where one deck's CPU time spreads by up to a quarter). The counts,
the ring's top frequency and the divider run's frequency are the same before and after. At tt and
0 °C the 20 to 80% rise of clk went from 10.0 to 12.3 ps at 2.0 GHz and from 6.0 to 6.3 ps at the
top frequency, and the delay from clk to div_clk from 62.4 to 63.9 ps at 2.0 GHz and from 56.3 to
56.4 ps at the top frequency.

With the step held at 5 ps at ff and 0 °C from the start, the bench was run at tt, ss and ff with
wire loads at 1 and doubled (``signoff sim signoff/pll.toml divider --corner C -j 1``, with and
without ``-D wire=2``, commit 07ac358, schematic). No run stopped, and rows divider_errors,
divider_judged, divider_judged_top and divider_pairs were met at both temperatures of every corner.
The runs at wire = 1 gave the same ring top frequencies and divider runs as the table above. The
2.0 GHz run at ff and 0 °C took 58.3 CPU-seconds at wire = 1 and 53.5 at wire = 2, against 30.7
and 32.0 at 105 °C, where it keeps 10 ps. The six runs took 896.0 CPU-seconds at wire = 1 and
855.7 at wire = 2 on a machine shared with other simulations.

Earlier runs
~~~~~~~~~~~~

Schematic, wire loads at 1, ``signoff sim -j 1 signoff/pll.toml divider --corner tt``, ``--corner
ss`` and ``--corner ff`` (two rounds at the top frequency), tt and ss at commit 9cfa599 and ff at
commit ea3be3d, where the bench and the cells are unchanged.
These runs judged 2.0 and 7.0 GHz and two rounds at the top frequency, 44 periods. The bench now runs
5.0 GHz as well, the divider's input at level 10, so that it judges 55 periods (row divider_judged);
the sign-off runs named in the datasheet give its figures.

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - Band 7 at 0.50 V (GHz)
     - Divider run (GHz)
     - Wrong periods
     - Periods at the top frequency
     - CPU time (s)
   * - tt, 0 °C
     - 8.92
     - 9.1
     - 0 of 44
     - 22
     - 110.0
   * - tt, 105 °C
     - 8.98
     - 9.2
     - 0 of 44
     - 22
     - 113.5
   * - ss, 0 °C
     - 7.75
     - 8.0
     - 0 of 44
     - 22
     - 113.2
   * - ss, 105 °C
     - 7.77
     - 8.0
     - 0 of 44
     - 22
     - 113.6
   * - ff, 0 °C
     - 10.23
     - 10.5
     - 0 of 44
     - 22
     - 140.0
   * - ff, 105 °C
     - 10.32
     - 10.6
     - 0 of 44
     - 22
     - 135.6

Every pair counted right in both rounds at the top frequency, and rows divider_errors,
divider_judged, divider_judged_top (at least 22) and divider_pairs are met in all six runs. The
transient at the top frequency took 51 to 70 CPU-seconds, the 7.0 GHz run 26 to 30, the 2.0 GHz run
26 to 30 at tt and ss and 39 to 43 at ff, where its step is 5 ps, and the ring's top frequency 3 to
5. At tt the bench took 223.5 CPU-seconds for both temperatures, against 238.2 with 5.0 GHz and one
round at the top frequency at commit 2215634 (``signoff sim signoff/pll.toml divider --corner tt``,
both temperatures at once). The three corners took 725.8 CPU-seconds (12.1 CPU-minutes) at
wire = 1, against 769 for the runs below. The doubled wire loads were not run with two rounds.

The runs below, at commit a2db583, judged one period for each pair at 2.0, 5.0 and 7.0 GHz and at
the top frequency, 11 of them at the top frequency, against the row's earlier bar of 11. Schematic,
``signoff sim signoff/pll.toml divider``, with ``-D wire=2`` for the doubled wire loads (runs pll-w1
and pll-w2).

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - Wire loads
     - Band 7 at 0.50 V (GHz)
     - Divider run (GHz)
     - Wrong periods
     - CPU time (s)
   * - ss, 0 °C
     - 1
     - 7.75
     - 8.0
     - 0 of 44
     - 123
   * - ss, 105 °C
     - 1
     - 7.77
     - 8.0
     - 0 of 44
     - 117
   * - ss, 0 °C
     - 2
     - 7.49
     - 7.7
     - 0 of 44
     - 112
   * - ss, 105 °C
     - 2
     - 7.51
     - 7.7
     - 0 of 44
     - 106
   * - tt, 0 °C
     - 2
     - 8.63
     - 8.9
     - 0 of 44
     - 123
   * - tt, 105 °C
     - 2
     - 8.69
     - 8.9
     - 0 of 44
     - 126
   * - ff, 0 °C
     - 2
     - 9.92
     - 10.2
     - 0 of 44
     - 159
   * - ff, 105 °C
     - 2
     - 10.01
     - 10.3
     - 0 of 44
     - 154
   * - tt, 0 °C
     - 1
     - 8.92
     - 9.1
     - 0 of 44
     - 121
   * - tt, 105 °C
     - 1
     - 8.98
     - 9.2
     - 0 of 44
     - 115
   * - ff, 0 °C
     - 1
     - 10.23
     - 10.5
     - 0 of 44
     - 149
   * - ff, 105 °C
     - 1
     - 10.32
     - 10.6
     - 0 of 44
     - 144

Rows divider_errors, divider_judged, divider_judged_top (then at least 11) and divider_pairs were
met in every run above. At the divider run the delay from clk to div_clk is 72 to 78 ps at ss and 56 to 61 ps at tt
with wire loads at 1 (input periods of 125 and 109 ps), and 99 ps at ss and 71 to 77 ps at tt with
wire loads doubled (130 and 112 ps). The six runs took 769 CPU-seconds at wire = 1 and 780 at
wire = 2, with ff the dearest because its 2.0 GHz run needs 5 ps steps. At ss and wire = 2 the
bench took 218 CPU-seconds, against 227 with the earlier sizes at commit 69db283. The prescaler bench at ss (run pll-w1, commit a2db583) met
prescaler_div and prescaler_judged at 0 and 105 °C with 68 and 67 periods, in 52 CPU-seconds each.
