Mismatch
========

The mismatch bench (benches/mismatch.py, bench mismatch) gives every transistor of the prescaler,
its two counters, the PFD (its lock-window sampler included), the charge pump and the bias cell a
threshold offset of its own, and runs each seed of a fixed list as one chip. The offset is the BSIM-CMG instance parameter delvtrand, in
volts, drawn from a normal distribution with a sigma of 10 mV. No row of the ASAP7 configuration
has samples, so the bench loops over its seeds itself.

Offsets
-------

The circuits are never edited. For each seed the bench reads the cells from ``$SIGNOFF_NETLIST``
and writes a deck in ``$SIGNOFF_DIR`` in which every subcircuit instance calls a private copy of its
subcircuit, named after the instance path (``prescaler__xprescaler``), and every device line of
the copy ends in ``delvtrand=``. The value comes from a NumPy generator seeded with the seed and a
CRC-32 of the device's path (``xswallow.nloadbn``). This has three consequences:

* every instance of a cell gets its own draws, so a flip-flop used four times gets four sets;
* a seed gives the same draws in every run, so the runs at 0 °C and 105 °C see the same chips;
* a draw does not depend on the order of the lines, so a device added elsewhere moves no other.

One device, one draw
~~~~~~~~~~~~~~~~~~~~

The specification gives 10 mV of sigma to each device, whatever its width. A device is normally
one instance whose width is set by nfin. A device drawn as several instances in parallel (the
project puts no m= on its own subcircuits) is still one device, and its instances share one draw.
Such instances must be named after the device with ``_u1``, ``_u2`` and so on (``Nmirror_u1``,
``Nmirror_u2``), and the draw is keyed on the device's path without the suffix
(``xcp.nmirror``). The expansion fails when:

* the units of a device are not numbered 1 to n, with n of 2 or more;
* a unit differs from the first unit in a terminal, the model or a size;
* a name is used both for a device and for units;
* two instances of one subcircuit or of the bench body share all four terminals and the model
  without being units of one device, since they would otherwise take two draws.

A stack of devices in series, the kit's way of making a longer device, is several devices, and
each takes its own draw. No circuit of the design holds parallel units at present, so the rule
changes no draw of today's netlists. tests/test_mismatch.py checks one value for all units of a
device, different values for different devices, and each of the failures above.

The bench's own drivers get offsets too. After each run ngspice prints delvtrand of three devices
in different cells, and the bench fails unless they equal the draws. tests/test_mismatch.py checks
the expansion on a small netlist (four instances of one cell, a nested pair, repeatability, the
sigma of 4000 draws) and runs ngspice on two instances of an inverter to show that each holds its
own value.

Prescaler
---------

The prescaler is driven and loaded as in the prescaler bench: 6.25 GHz through two inverters (8
fins at the output) from a source with 20 ps edges, mc from a 2-fin driver, and q loaded by the
swallow and program counters counting P = 6, S = 2. Each seed runs two transients from 0 V, since
the prescaler must leave any power-up state by itself: divide-by-4, then divide-by-3, each with a
3.2 ps step. From 2 ns on, the bench judges 9 output periods in each mode. A period is right when
it spans exactly 4 (or 3) rising clock edges. A period missing from the window counts as wrong, so
a prescaler that stops or never starts gives as many errors as the window holds periods. The
figure prescaler_errors is the sum of wrong periods over both modes and every seed, and
prescaler_periods is the number judged.

Static phase error
------------------

In lock the loop rests where the net charge into the loop filter over a reference cycle is zero.
The skew between div and ref at the PFD inputs at which this happens is the static phase error.
It is set by the PFD and the pump (and the leakage on vctrl) at the lock voltage, while the filter
and the ring only set how quickly the loop gets there. The bench therefore holds vctrl with a
source and runs the PFD and the pump alone. This costs one transient of 15 ns a seed, where a
closed loop at level 10 costs about 600 CPU-seconds.

The deck is that of the pump bench: ref and div each through two inverters, en high through the
controller's output stage, and the bias cell with its preset low and ibias_ota into a diode. One
transient holds four reference cycles. The first, at zero skew, settles the pump, and div is then
moved by −25, 0 and +25 ps. The bench takes the skew from the rising crossings of ref and div at
half the supply and integrates the held source's current over each cycle, from half a period before
the reference edge to half a period after it. The charge is a straight line in the skew on either
side of the point where up and down start together (its slope is the up current on one side and the
down current on the other). The zero is therefore interpolated between the two skews that bracket
it, and a zero beyond ±25 ps is found by extending the nearest pair.

vctrl is held at 0.36 V, the middle of the level-10 lock points (0.353 V at ss, 0.357 V at tt and
0.372 V at ff in run pll-w1 at commit e8588a4, bench loop), and the pump runs code 5. Level 10 runs
code 5 at tt and code 6 at ss and ff, and code 5 has one leg fewer to average its offsets over.
Other points can be run outside CI with ``make mismatch-seeds MISMATCH_FLAGS=--vctrl=0.35,0.37``.

The figure static_phase_error_ps is the largest magnitude over the seeds.
static_phase_error_signed_ps gives its sign (positive when div lags ref), static_phase_error_seed
the seed and static_phase_error_sigma_ps the spread over the seeds.

Lock window
-----------

The controller asserts locked only while the PFD's window sampler holds inwin high, which it does
while ref and div arrive within about ±13 to ±15 ps of each other. In lock the loop rests at the
chip's static phase error, so a chip whose error lies outside its own window never asserts
locked. Three benches judge this.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - What is judged
   * - lock_window_mismatch
     - mismatch.window_low_seeds
     - at most 0 seeds
     - inwin at each mismatch seed's own zero-charge skew
   * - pfd_window_low, pfd_window_high
     - pump.window_min_ps, pump.window_max_ps
     - at least 10 ps, at most 20 ps
     - the PFD's window without offsets, at 0 °C and 105 °C
   * - lock_window_held
     - loop.inwin_low_cycles
     - at most 0 cycles
     - inwin in the held cycles of the closed transistor loop at level 10

On each seed
~~~~~~~~~~~~

After a seed's zero-charge skew is found, the bench runs a second transient on the same draws:
one cycle in phase, then two cycles with div at that skew. The skew is set at the divider's
source, and the drivers add an offset of their own (about 1 ps, moving by about 1 ps over ±25 ps),
so the source skew is interpolated from the skews measured in the first run. The run fails unless
both cycles land within 0.5 ps of the zero-charge skew, and the runs below landed within 0.35 ps.
inwin is read three quarters of a reference period after each ref edge, and a level below 0.9 of
the supply counts as low. A seed counts once in window_low_seeds if inwin is low in either cycle,
at any temperature of the run. Every device of the sampler (80 in the PFD) takes a draw like
every other device, and ngspice prints back the offset of one of them (``xpfd.nwbt3n``).

Leakage is largest at ff and 105 °C, away from the ff corner's own 0 °C. The ff run therefore runs
the pump part a second time at 105 °C (the deck's ``.temp`` after the header's) and counts its
seeds in window_low_seeds, while the static phase error figures stay at the corner's own
temperature. tt runs at 25 °C and ss at 105 °C as before, so the four cases cost no run of their
own.

Schematic, ``signoff sim signoff/pll.toml mismatch --corner CORNER -j 1`` at commit b3505f3 for
tt, ss and ff, and with ``-D wire=2`` for ss:

.. list-table::
   :header-rows: 1

   * - Run
     - Seeds with inwin low (their zero-charge skew)
     - window_low_seeds
     - Pump part CPU time (s)
   * - tt, 25 °C, wire = 1
     - 3 (+24.1 ps), 7 (−17.2 ps)
     - 2
     - 148.7
   * - ss, 105 °C, wire = 1
     - 3 (+24.0 ps)
     - 1
     - 163.9
   * - ff, 0 °C and 105 °C, wire = 1
     - 3 (+20.7 ps) and 7 (−15.7 ps) at 0 °C, 3 (+15.5 ps) at 105 °C
     - 2
     - 304.0
   * - ss, 105 °C, wire = 2
     - 3 (+25.1 ps)
     - 1
     - 149.3

Every other seed held inwin high, seed 7 at ss and 105 °C at −17.7 ps and at ff and 105 °C at
−13.9 ps among them. lock_window_mismatch is missed at every corner: two chips in eight would
never assert locked at tt. The design failure notes give the cause. The pump part at tt took
148.7 CPU-seconds against 88.1 before the window runs were added (same command at commit
14f9c32), and the ff run twice that, for its second temperature.

On the stacked pump (Stacked pump legs below) every seed holds inwin high at its own zero-charge
skew at every corner, and lock_window_mismatch is met (schematic, ``signoff sim signoff/pll.toml
mismatch --corner CORNER -j 1`` at commit 77181ed, wire loads at 1):

.. list-table::
   :header-rows: 1

   * - Run
     - Worst zero-charge skew (seed)
     - Sigma
     - window_low_seeds
     - Bench CPU time (s)
   * - tt, 25 °C
     - +6.82 ps (1)
     - 2.66 ps
     - 0
     - 239.1
   * - ss, 105 °C
     - +6.34 ps (1)
     - 2.52 ps
     - 0
     - 236.2
   * - ff, 0 °C and 105 °C
     - +5.71 ps (1)
     - 2.70 ps
     - 0
     - 438.4

The CPU times are those of the pump part's runs and were taken with other simulations on the
machine. The prescaler part's runs took 112.5 to 146.1 CPU-seconds each in the same runs.

``make mismatch-seeds`` counts the window on more seeds (window_low_seeds in each run's
figures.txt). Seeds 9 and 10 alone, ``make mismatch-seeds SEEDS=9-10 PART=pump`` (schematic,
ss, wire loads at 1, mismatch bench of commit b3505f3), gave window_low_seeds = 1 at 0 °C and at
105 °C: seed 10 holds inwin low at +33.3 ps and +23.9 ps, and seed 9 holds it high at −3.5 and
−5.9 ps. The two runs took 38.8 and 28.8 CPU-seconds. Seeds 9 to 40 were not run.

Window of the PFD
~~~~~~~~~~~~~~~~~

The pump bench (benches/pump.sp, bench pump) measures the window of the PFD without offsets, at
0 °C and 105 °C, with the reference at the loop's 4 ns period. A second source in series with the
divider's sets div's skew cycle by cycle, the signs alternating: 0, then 8 and 10 ps on the
approach, 12 to 20 ps in 0.5 ps steps across the edges, and 24 ps beyond them, 41 cycles in all.
vctrl stays on the held source at mid-rail, as in the other runs of the bench, since opening it
for the loop filter disturbed those runs (design failure notes, Loop filter on vctrl in the window
runs). Each edge is placed midway between the widest skew with
inwin high and the narrowest with it low on its side, and window_step_max_ps gives the widest
such bracket (0.5 ps within the fine band, plus the few tenths by which the measured skew differs
from the source's). An edge below 12 ps or above 20 ps is found only to within 1 to 2 ps, which
still decides the rows at 10 and 20 ps. The post script fails unless every cycle's measured skew
lies within 1 ps of the deck's, and vctrl stays within 0.20 to 0.50 V.

The window runs use a 5 ps largest step. A 20 ps step stopped at 1.06 ns, and a 10 ps step moved
the edges at tt and 0 °C from 13.86 to 14.73 ps against 5 ps (check decks cut from the bench, one
temperature). The edges are known to about 1 ps, not to the 0.5 ps of the schedule. A check deck
of nine cycles from 13.5 to 14.25 ps at tt and 0 °C (vctrl on the loop filter, not kept) put the edges at about 13.7 and 14.0 ps with
the 5 ps step, but below 13.5 ps with a 2.5 ps step. With vctrl on the loop filter, a 53-cycle
schedule from 5 to 30 ps gave 13.86 ps on both sides and the bench's own schedule 13.27 and
15.13 ps (bench pump at commit 9935fed). The time step and the order of the cycles therefore move
an edge by up to about 1.2 ps. The whole
schedule at 2.5 ps would double the runs' CPU time and was not run.

Schematic, ``signoff sim signoff/pll.toml pump --corner CORNER -j 1`` at commit eceec39, with
``-D wire=2`` for ss:

.. list-table::
   :header-rows: 1

   * - Run
     - ref early, 0 °C (ps)
     - ref late, 0 °C (ps)
     - ref early, 105 °C (ps)
     - ref late, 105 °C (ps)
     - Widest bracket (ps)
     - Bench CPU time (s)
   * - tt, wire = 1
     - 13.27
     - 15.13
     - 14.53
     - 14.52
     - 0.60
     - 516.9
   * - ss, wire = 1
     - 14.84
     - 13.73
     - 15.90
     - 15.18
     - 0.56
     - 574.7
   * - ff, wire = 1
     - 12.58
     - 14.96
     - 13.34
     - 14.80
     - 0.74
     - 485.3
   * - ss, wire = 2
     - 17.98
     - 15.73
     - 19.81
     - 17.32
     - 0.61
     - 467.2

pfd_window_low and pfd_window_high are met in every run, the widest window at ss with wire loads
doubled (19.81 ps) within 0.2 ps of its limit, well inside the edges' own uncertainty. The old
bench (1 ns reference, 2 ps steps) gave 13.22 and 15.12 ps at tt in 197.9 CPU-seconds for the
whole bench (same command at commit 14f9c32). The window runs now take most of the bench's time,
about 1.1 CPU-seconds for each nanosecond simulated, so the bench costs about 2.6 times as much as
before at tt. The CPU times above were taken with other simulations on the machine.

In the closed loop
~~~~~~~~~~~~~~~~~~

The loop bench saves inwin in its closed run at level 10 and reads it a quarter period after the
later of ref and div_clk in each of the 16 held cycles on which lock is judged. A level below 0.9
of the supply counts as low. ``signoff sim signoff/pll.toml loop --corner tt -j 1`` at commit
519cf0e (schematic, wire = 1) locked with 4.84 ps of static phase error, and inwin was high from
about 30 ns after the phase step to the end of the run, so inwin_low_cycles is 0. The bench took
1364.7 CPU-seconds. The loop has no offsets, so this run does not cover a mismatched chip.

Runs and budget
---------------

The pump part runs in the corners' own runs (tt at 25 °C, ss at 105 °C, ff at 0 °C and again at
105 °C), which are the runs of static_phase_error_mismatch and lock_window_mismatch. The prescaler
part runs in the runs that signoff adds at 0 °C and 105 °C for prescaler_mismatch, which the title
line of the header names (``* ss temp=0``). Each run logs the part it leaves out. With the window
runs and the single-leg pump the five runs took 856 CPU-seconds with wire loads at 1 (tt 148.7, ss
163.9, ff 304.0, the prescaler at ss 130.6 and 109.1), on a machine shared with other runs. The
stacked legs take a pump seed from 5 to 9 CPU-seconds to 13 to 32 without the window runs (run at
tt under Stacked pump legs below, on a machine shared with other runs), so the pump runs cost more
again on the stacked pump.

.. list-table::
   :header-rows: 1

   * - Part
     - Seeds
     - Runs
     - CPU time a seed (s)
   * - pump and PFD, with inwin at the zero-charge skew
     - 1 to 8
     - tt, ss, ff (ff at 0 °C and 105 °C)
     - 13 to 32 without the window runs
   * - prescaler
     - 1 to 6
     - ss at 0 °C and 105 °C
     - 17 to 21

Charge tolerance
~~~~~~~~~~~~~~~~

Every deck of the bench sets ``chgtol=1e-16``. With the default of 10 fC, far above the charge of
a femtofarad node, the zero-charge skew of one seed moved by up to 4 ps between runs that differed
only in reltol and step, and three to four seeds in eight stalled at ff and 0 °C. With 0.1 fC
seed 7 at ff gave −16.17 ps, against −16.33 ps with 0.01 fC and −16.42 ps with a quarter of the
step and reltol = 1e-4, and no seed stalled. Every deck runs once, with a 10 ps largest step for
the pump and a 3.2 ps step for the prescaler at every corner and temperature. The bench does not
run a deck again after a solver stall, and a stall fails the run. The runs recorded under Lock
window passed the first time at tt, ss (wire loads at 1 and 2) and ff, 0 °C and 105 °C.

Results
-------

Stacked pump legs
~~~~~~~~~~~~~~~~~

The static error is the up/down overlap times gm/ID times the offset of the current legs. Every
leg segment of the pump, main and replica, is a stack: six nmos_lvt for down at 1 fin a unit,
four pmos_lvt for up at 2 fins a unit, and the bias diode is a stack of six at 12 fins. Each
stack draws one offset for each of its devices and runs at a lower gm/ID than one device, so its
current moves less. Only the output-side device of a switched segment takes the code's gate line,
and the rest of the stack sits on ibias or vbp. The replica node r has 200 kΩ to vdum, and the vbp
capacitor has 10 kΩ in series (design failures, Stacked pump, second try). The PFD's reset nand
is a 5-fin slvt gate, which brings the overlap to 39.3 ps at tt, 52.1 ps at ss and 32.9 ps at ff
(bench pump, ``signoff sim signoff/pll.toml pump --corner C -j 1``, tt and ff at commit b96f930,
ss at commit 2dea44d), against 49.5, 66.5 and 40.2 ps with the single-leg pump and its 3-fin rvt
nand.

Schematic, ``signoff sim signoff/pll.toml mismatch --corner tt -j 1`` at commit b96f930 and
``python3 benches/mismatch.py --corner ss --temp 105 --seeds 1-8 --part pump`` at the same
commit, and the same with ``--corner ff --temp 0`` at commit fbb4125, whose circuits are those of
b96f930:

.. list-table::
   :header-rows: 1

   * - Seed
     - tt, 25 °C (ps)
     - ss, 105 °C (ps)
     - ff, 0 °C (ps)
   * - 1
     - +6.82
     - +6.34
     - +5.71
   * - 2
     - +6.13
     - +6.00
     - +5.37
   * - 3
     - +4.66
     - +4.76
     - +2.81
   * - 4
     - +1.73
     - +1.91
     - +0.69
   * - 5
     - +6.61
     - +6.14
     - +5.41
   * - 6
     - −1.10
     - −1.15
     - −2.39
   * - 7
     - +1.49
     - +1.68
     - +0.78
   * - 8
     - +3.90
     - +2.68
     - +3.65
   * - worst
     - +6.82 (seed 1)
     - +6.34 (seed 1)
     - +5.71 (seed 1)
   * - sigma
     - 2.66
     - 2.52
     - 2.70

At tt the pump part took 178 CPU-seconds for the eight seeds, against 65 with single legs. The
worst seed at tt meets the 10 ps stretch line (static_phase_error_mismatch), against +24.9 ps
with single legs, and every corner's worst seed is within 6.9 ps. Seeds 9 to 40 (``make
mismatch-seeds``) reach +15.92 ps at ss and 0 °C on the stacked legs (Runs and budget below). The tables below are those of the
single-leg pump, which the stacked legs replaced.

Single legs
~~~~~~~~~~~

Schematic, ``signoff sim signoff/pll.toml mismatch -j 2`` at commit 5b7e802, with wire loads at 1
and again with ``-D wire=2``. The runs are those of a sign-off run: the pump at tt, ss and ff, the
prescaler at ss and 0 °C and at ss and 105 °C.

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - wire = 1
     - wire = 2
     - CPU time (s), wire = 1 and 2
   * - ss, 0 °C
     - wrong prescaler periods, seeds 1 to 6
     - 0 of 108
     - 0 of 108
     - 113, 107
   * - ss, 105 °C
     - wrong prescaler periods, seeds 1 to 6
     - 0 of 108
     - 0 of 108
     - 114, 104
   * - tt, 25 °C
     - static phase error, worst of seeds 1 to 8 (ps)
     - +24.9 (seed 3)
     - +24.7 (seed 3)
     - 65, 51
   * - ss, 105 °C
     - static phase error, worst of seeds 1 to 8 (ps)
     - +23.7 (seed 3)
     - +25.6 (seed 3)
     - 55, 50
   * - ff, 0 °C
     - static phase error, worst of seeds 1 to 8 (ps)
     - +20.7 (seed 3)
     - +22.5 (seed 3)
     - 72, 56

The five runs took 418 CPU-seconds with wire loads at 1 and 367 with wire loads at 2, on a machine
shared with other runs. A repeat with wire loads at 1 at commit 4881018 gave every figure again to
the last digit, in 367 CPU-seconds. prescaler_mismatch is met. static_phase_error_mismatch, a stretch row, is
missed at every corner: the spread over the seeds has a sigma of 10.6 to 12.3 ps. The zero-charge
skew of each seed with wire loads at 1 is:

.. list-table::
   :header-rows: 1

   * - Seed
     - tt (ps)
     - ss (ps)
     - ff (ps)
   * - 1
     - +5.6
     - +4.8
     - +4.7
   * - 2
     - −5.1
     - −6.6
     - −4.1
   * - 3
     - +24.9
     - +23.7
     - +20.7
   * - 4
     - +11.3
     - +11.3
     - +9.3
   * - 5
     - −9.5
     - −9.8
     - −7.9
   * - 6
     - +5.6
     - +6.2
     - +4.8
   * - 7
     - −17.9
     - −17.8
     - −16.2
   * - 8
     - +4.8
     - +4.2
     - +5.2

Without offsets (``--sigma-mv 0``) the deck gives +2.1 ps at tt and +1.9 ps at ss. The design
failure notes give the cause and the repair.

More seeds
----------

``make mismatch-seeds`` runs more seeds outside CI, by default seeds 9 to 40 at ss, 0 °C and
105 °C, both parts, into ``build/mismatch-seeds/`` (``SEEDS``, ``TEMPS``, ``CORNER``, ``PART`` and
``MISMATCH_FLAGS`` change that). It was run once at commit 81dfefd, schematic, wire loads at 1, as
``make mismatch-seeds SEEDS=9-40 TEMPS=0`` and ``make mismatch-seeds SEEDS=9-40 TEMPS=105``.

.. list-table::
   :header-rows: 1

   * - Figure, seeds 9 to 40
     - ss, 0 °C
     - ss, 105 °C
   * - wrong prescaler periods
     - 0 of 576
     - 0 of 576
   * - static phase error, worst seed (ps)
     - +71.5 (seed 21)
     - +56.8 (seed 21)
   * - static phase error, second seed (ps)
     - +66.3 (seed 25)
     - +50.1 (seed 25)
   * - spread over the seeds, sigma (ps)
     - 23.3
     - 18.7
   * - CPU time (s)
     - 766
     - 764

The prescaler counted every judged period of all 40 seeds at both temperatures. The pump's spread
is wider than seeds 1 to 8 showed, and seeds 21 and 25 lie beyond +25 ps, where the zero is found
by extending the line through the 0 and +25 ps cycles.

On the stacked pump with the window runs, the pump part alone was run again at commit 282d641
(schematic, wire loads at 1), as ``python3 benches/mismatch.py --corner ss --temp 0 --wire 1
--seeds 9-40 --part pump`` and the same at 105 °C, which is what ``make mismatch-seeds PART=pump``
runs. The machine was otherwise idle but for the sign-off benches of tt, ss and ff.

.. list-table::
   :header-rows: 1

   * - Figure, seeds 9 to 40, stacked pump
     - ss, 0 °C
     - ss, 105 °C
   * - static phase error, worst seed (ps)
     - +15.92 (seed 29)
     - +12.61 (seed 29)
   * - static phase error, second seed (ps)
     - +14.47 (seed 25)
     - +11.95 (seed 25)
   * - spread over the seeds, sigma (ps)
     - 4.39
     - 4.24
   * - seeds with inwin low at their own zero-charge skew
     - 0
     - 0
   * - CPU time (s)
     - 890
     - 845

Every one of the 32 seeds holds inwin high at its own zero-charge skew at both temperatures, seed 29
among them at +16.28 ps (0 °C), beyond the 13.40 ps that bench pump gives without mismatch at ss
and 0 °C. Its own sampler's window is then wider, but by how much is not measured. The spread is
about 1.6 times that of seeds 1 to 8 (2.52 to 2.70 ps), so seeds 1 to 8 understate the tail.
Seed 11 at 0 °C needed a second window run (design failures, Window run off its skew far from zero).

Two more runs at commit fc96eee support the choices above. Seeds 1 to 8 at ss and 105 °C with
``MISMATCH_FLAGS=--vctrl=0.35,0.37`` and seeds 21, 25, 3 and 7 at ss and 0 °C at the same two
points moved by less than 1 ps between 0.35 and 0.37 V, so one point stands for the level-10 lock
range. With ``MISMATCH_FLAGS=--only=GROUP`` the draws stay on one group of devices and the rest
are zero. Seeds 21, 25, 3 and 7 at ss and 0 °C gave:

.. list-table::
   :header-rows: 1

   * - Devices with offsets
     - Seed 21 (ps)
     - Seed 25 (ps)
     - Seed 3 (ps)
     - Seed 7 (ps)
   * - every device
     - +71.5
     - +66.3
     - +29.8
     - −20.5
   * - charge pump (``xcp.``)
     - +74.4
     - +55.8
     - +29.9
     - −22.8
   * - up and down legs, main and replica (``xcp.nup``, ``xcp.ndn``, ``xcp.nrup``, ``xcp.nrdn``)
     - +49.6
     - +50.5
     - +38.9
     - −22.0
   * - switches, their gate drive and en (``xcp.nsw``, ``xcp.ngu``, ``xcp.ngd``, ``xcp.nen``)
     - +7.1
     - +3.6
     - +4.6
     - +6.5
   * - PFD (``xpfd.``)
     - +3.8
     - +4.7
     - +5.5
     - +5.8

The current legs carry the spread. The design failure notes give the cause and the repair.
