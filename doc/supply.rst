Supply sensitivity
==================

The ring runs from vreg, which the regulator derives from vctrl, so a change of the tile's supply
(vdd) reaches clk_out only through the regulator's rejection, the band switches (whose gates are
driven from vdd), the output buffer and the bias cell. The supply bench (benches/supply.py, bench
supply) measures that path on transistors with the blocks as they sit in the loop: bias, regulator,
ring, and output buffer with its 20 fF tile clock on clk_out and the prescaler on clk_div. The band
code comes through two inverters on the same supply, as the controller's register would drive it.
vctrl is held by the bench, as the loop filter holds it over a few nanoseconds.

Lock points
-----------

The bench finds its own lock points at each corner, so that it follows any change of the band
table.

1. A first transient runs band 0, the slowest, alone for 3.5 ns at vctrl = vdd/2. A second steps
   the band code from 0 to 7, and counts clk_out over a window of three band-0 periods (at least
   1 ns) at the end of each band's hold, which keeps 0.5 ns before its window. The band nearest each level
   on a log scale is kept for 2.5 and for 5.0 GHz, or the next nearest where the first would lock
   outside the control window.
2. Each kept band is measured at vdd/2 ± 40 mV, each point in a transient of its own, 3 ns from its
   operating point and counted over the last 1.2 ns, and a parabola in ln f through the three points
   gives the lock vctrl.
3. vmid is the bias cell's output with preset asserted, from its operating point. The third point
   is vmid + 100 mV, the highest lock vctrl that the search accepts, in the band of the 5.0 GHz
   point. That band runs above 5.0 GHz there, since the row concerns the regulated ring's supply
   sensitivity at that vctrl rather than a level.

A lock point whose reference run lands more than 3% from its level fails the bench.

Steps
-----

Each point runs three transients from one operating point: no step, a 10 mV step up and a 10 mV
step down, each with a 20 ps edge at 2 ns, to 81.2 ns. The time step is a 50th of the point's
period (at most 5 ps). The time error of each rising clk_out edge is its distance from the same edge
of the run without the step. Taking it against that run, rather than against the edges before the
step, cancels the ring's own drift after its start (see the design failures), which at ss lasts
beyond 100 ns.

The slowest pole in the path from vdd to the ring is the regulator's bias filter (Cfilter, 5 pF
times cscale, on its 10 µA diode in weak inversion). The bias cell's current follows vdd, and the
filtered change reaches vreg through the amplifier's unequal pair with the sign opposite to the
pass device's own. Its time constant is about 25 ns at ss and 105 °C, against 2.6 ns for the output
buffer's ac coupling there. Scaled by the diode's current, the temperature and cscale, it is about
14 ns at tt and 9 ns at ff (estimated, not simulated). A one-off run of the step deck of commit
5e395b4 at ss, band 6 at the 5.0 GHz lock point (vctrl 0.3527 V), to 150 ns after a 10 mV step,
made by a script that is not kept in the project, gave the ring's shift fitted over 5 ns windows
and a filter node (ibias_ota) that settles with 24 ns:

.. list-table::
   :header-rows: 1

   * - Window after the step (ns)
     - 2 to 7
     - 7 to 12
     - 12 to 17
     - 37 to 42
     - 77 to 82
     - 97 to 102
     - 142 to 147
   * - n1 shift for +10 mV (%)
     - +0.0082
     - +0.0005
     - −0.0028
     - −0.0117
     - −0.0160
     - −0.0166
     - −0.0170

The shift reverses its sign and settles with about 25 ns. Every figure is therefore fitted from
75 ns after the step on, three time constants at ss, where the shift reads about 6% short of its
value at 145 ns. The buffer's delay change settles within 12 ns (−1.20 ps for +10 mV there).

* The settled shift is the slope s of a least-squares line through the time error of the edges
  from 75 ns after the step to the end of the run, as Δf/f = −s/(1 + s).
* The fast-step time error (R-8) is what remains after the settled slope times the time since the
  step is removed from every later edge, taken at its largest over the 8.5 ns after the step. It
  builds up over about 2 ns after the step and then stays, as the phase gained while vreg
  recovers.

supply.df_max_pct (row supply_step) is the largest settled shift of clk_out of both steps at the
three points, and supply.fast_step_ps (row supply_fast_step) the largest time error. The bench also
prints each point's band, vctrl, frequency, both shifts and time error, and vmid. It also prints
two sensitivities at the 5.0 GHz point: df_rel_per_v, the settled fractional frequency change of
the ring node n1 (cut at the middle of its swing, falling) per volt of vdd, and
buffer_delay_ps_per_v, the settled change of the delay from n1 to a rising clk_out, per volt of
vdd, which is the difference of the two nodes' fitted lines in the middle of the fitted span. Both
are taken from the steps up and down. The model bench runs the same deck with the divider on
clk_div for its own sensitivities (document Phase-domain model, Supply-induced jitter).

Results
-------

Schematic, from ``signoff sim -j 1 signoff/pll.toml supply --corner tt`` (and ``ss``, ``ff``, and
``-D wire=2 --corner ss`` for the doubled wire loads), run at commit 5264887, wire loads at 1 unless
stated.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, wire loads doubled
   * - 2.5 GHz point: band, vctrl (V), frequency (GHz)
     - 0, 0.358, 2.499
     - 2, 0.331, 2.498
     - 0, 0.288, 2.504
     - 2, 0.334, 2.498
   * - settled shift, +10 mV and −10 mV (%)
     - −0.0086, +0.0102
     - +0.0017, +0.0097
     - +0.0002, −0.0050
     - −0.0004, +0.0099
   * - fast-step time error (ps)
     - 7.11
     - 13.55
     - 7.14
     - 13.36
   * - 5.0 GHz point: band, vctrl (V), frequency (GHz)
     - 5, 0.356, 4.994
     - 6, 0.353, 4.994
     - 3, 0.371, 4.995
     - 7, 0.311, 5.000
   * - settled shift, +10 mV and −10 mV (%)
     - −0.0124, +0.0063
     - −0.0014, +0.0014
     - −0.0145, +0.0105
     - +0.0270, −0.0268
   * - fast-step time error (ps)
     - 6.84
     - 10.71
     - 4.43
     - 13.88
   * - vmid + 100 mV: band, vctrl (V), frequency (GHz)
     - 5, 0.450, 6.280
     - 6, 0.430, 5.967
     - 3, 0.469, 6.191
     - 7, 0.430, 6.737
   * - settled shift, +10 mV and −10 mV (%)
     - −0.0170, +0.0178
     - −0.0160, +0.0173
     - −0.0136, +0.0130
     - +0.0097, −0.0097
   * - fast-step time error (ps)
     - 4.12
     - 7.08
     - 2.56
     - 6.85
   * - supply.df_max_pct, limit 0.1
     - 0.0178
     - 0.0173
     - 0.0145
     - 0.0270
   * - supply.fast_step_ps, limit 10
     - 7.11
     - 13.55
     - 7.14
     - 13.88
   * - df_rel_per_v at 5.0 GHz (1/V)
     - −0.0094
     - −0.0014
     - −0.0125
     - +0.0269
   * - buffer_delay_ps_per_v at 5.0 GHz (ps/V)
     - −103
     - −156
     - −85
     - −172
   * - CPU time (s)
     - 98.6
     - 96.8
     - 100.5
     - 100.9

Row supply_step is met in all four runs, with the least margin at the 5.0 GHz point at ss with wire
loads doubled (0.027%). Row supply_fast_step is met at tt and ff and missed at ss with 13.55 ps, and
13.88 ps with every wire load doubled, so it stands in signoff/pending. A rising supply slows the
ring once it has settled, while the fast step first speeds it up, because vreg follows the step for
a few hundred picoseconds before the regulator pulls it back.

The settled shifts at these points are a few thousandths of a percent, and they carry noise of
about the same size. The shifts of the two steps at one point would add up to zero for a linear
response, and their sum reaches 0.011% (the 2.5 GHz point at ss). For the same reason df_rel_per_v
at 5.0 GHz changes between runs that differ only in settling.

Run time
~~~~~~~~

The bench took 98.6, 96.8 and 100.5 CPU-seconds at tt, ss and ff, and 100.9 at ss with wire loads
doubled. Three changes of settling time made it cheaper, with the method unchanged:

* The supply step comes 2 ns after the start instead of 3 ns, and each run stops 1 ns sooner, so the
  time after the step and the window of the settled shift are the same. The three runs of a point
  are identical before the step.
* Each probe of a lock curve runs for 3 ns instead of 4 ns and is still counted over its last
  1.2 ns.

At tt, the bench took 105.8 CPU-seconds at commit 602183a and 93.8 at commit 5264887. The run in
the table above repeats the latter and took 98.6, and its survey alone took 15.0 CPU-seconds against
12.1, so the CPU time of one deck spreads by up to a quarter on the shared machine. The
lock points moved by at most 8 µV, supply.df_max_pct went from 0.01771% to 0.01783% and
supply.fast_step_ps from 7.133 ps to 7.106 ps. The largest relative change was in the settled shifts
at the 5.0 GHz point (−0.0119% and +0.0040% before, −0.0124% and +0.0063% after), which is within
their noise as described above. The step runs took 79.3 CPU-seconds before and 69.4 after, and the
two probes 12.6 and 9.6.

Sensitivities for the model
---------------------------

The supply-jitter figure of the model (row supply_jitter) adds the ring's path through the loop
and the output buffer's path, as given in the document Phase-domain model, section Supply-induced
jitter. The model bench does not read this bench's figures, since benches share no results. It
runs this bench's step deck and measurements itself, at three lock points taken from its own band
table: level 0's (2.5 GHz), level 10's (5.0 GHz) and vmid + 100 mV in level 10's band. Each point
has two runs, with the supply held and with the 10 mV step up, which is cheaper than the three
runs here. The model takes each sensitivity at its largest size over the three points, with its
sign. Its runs take the step 2 ns after the start and stop at 10.5 ns, as here. The table below is
from the earlier 3 ns and 11.5 ns, and the model bench has not been run since that change.

Schematic, wire loads at 1, from ``signoff sim -j 1 signoff/pll.toml model --corner tt`` and
``--corner ss`` at commit 3c3caf8:

.. list-table::
   :header-rows: 1

   * - Point
     - tt: band, vctrl (V), GHz
     - tt: df/f (1/V), buffer (ps/V)
     - ss: band, vctrl (V), GHz
     - ss: df/f (1/V), buffer (ps/V)
   * - 2.5 GHz
     - 0, 0.358, 2.496
     - −0.0066, −110
     - 2, 0.334, 2.524
     - −0.0057, −197
   * - 5.0 GHz
     - 5, 0.356, 4.992
     - −0.0108, −115
     - 6, 0.353, 4.995
     - +0.0006, −145
   * - vmid + 100 mV
     - 5, 0.450, 6.279
     - −0.0158, −87
     - 6, 0.430, 5.967
     - −0.0155, −137
   * - largest
     -
     - −0.0158, −115
     -
     - −0.0155, −197

With these the model gives supply_jitter_pp_ps = 6.21 ps at tt (3.91 ps through the loop and
2.30 ps in the buffer) and 7.19 ps at ss (3.24 ps and 3.95 ps). The three points took 55.8
CPU-seconds at tt and 48.9 at ss. The model bench's lock-point run no longer carries a supply step,
which shortens it by a third.

Supply sine
-----------

``make supply-sine`` runs the 10 mV 1 MHz supply sine at ss on transistors, outside CI, through
``signoff sim benches/supply_sine.toml supply_sine --corner ss``. It finds the 5.0 GHz lock point as
the step bench does, starts the sine at 20 ns and runs one whole cycle of it. A mean, a straight
drift and a sine and cosine at 1 MHz are fitted to the frequency of every clk_out period. The run
prints the peak fractional frequency deviation (fm_peak_pct), its in-phase and quadrature parts per
volt against the supply sine (fm_in_phase_rel_per_v, fm_quadrature_rel_per_v), their phase, and the
peak time error that the deviation would cause with the loop open (time_error_peak_ps).

The sine was run once, at commit 8387b0f (schematic, ss, wire loads at 1), and took 730 CPU-seconds,
706 of them in the 1.02 µs transient.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 5.0 GHz point
   * - lock point: band, vctrl (V), mean frequency (GHz)
     - 6, 0.333, 4.987
   * - peak frequency deviation for 10 mV at 1 MHz (%)
     - 0.041
   * - in-phase and quadrature parts (1/V)
     - −0.040 and +0.011
   * - phase against the supply sine (degrees)
     - 165
   * - peak time error with the loop open (ps)
     - 66

The in-phase part, −0.040 per volt, agrees with the settled step at the same corner and lock point
(−0.044 per volt, which errs about 10% high as noted above), so the 1 MHz response can be taken from
the settled step, as the budget assumes. The deviation is 0.041% against the 0.046% that the 15 ps
supply line of the jitter budget allows.
