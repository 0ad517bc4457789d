Crossings
=========

The locked corners pair slow transistors with the low supply, the high temperature and the high
passives, and fast transistors with the opposite ends. The specification's ranges allow other
pairings, and each block's shortest bench is run once at four of them, outside CI, with every wire
load doubled. The crossings are corners of their own in benches/crossings.toml, which neither
includes nor changes the locked limits, and ``make crossings`` runs them (``signoff run
benches/crossings.toml -D wire=2 -j 2``, with ``WIRE`` and ``CROSSINGS_CORES`` as options) and
writes the tables below from the run's report and the benches' logs with scripts/crossings.py.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - vdd (V)
     - Temperature (°C)
     - rscale and cscale
   * - ss_cold
     - ss
     - 0.665
     - 0
     - 1.15
   * - ff_hot_low
     - ff
     - 0.665
     - 105
     - 0.85
   * - ss_passives_low
     - ss
     - 0.665
     - 105
     - 0.85
   * - ff_passives_high
     - ff
     - 0.735
     - 0
     - 1.15

Benches and rows
----------------

The benches are those of signoff/pll.toml, unchanged, and every block is in at least one of them.
The loop, model and mismatch benches are not run here.

.. list-table::
   :header-rows: 1

   * - Bench
     - Blocks
   * - ring, supply, regulator, drift
     - bias, regulator, ring, output_buffer, prescaler
   * - prescaler
     - prescaler, swallow_counter, program_counter
   * - divider
     - bias, regulator, ring, output_buffer, prescaler, swallow_counter, program_counter
   * - pump
     - bias, pfd, charge_pump
   * - preset
     - bias, loop_filter, charge_pump

Every row of these benches is judged at every crossing with the limit that the locked limits or
signoff/pll.toml give it, including the rows that those hold at fewer corners. A crossing fixes its
own temperature, so the rows that the locked limits take at 0 and 105 °C are taken once, at the
crossing's temperature. The drift bench still runs 0 and 105 °C itself. regulator_noise is printed
as a stretch row and gates nothing, because its limit is the regulator's line of the jitter budget
at tt.

Run on the cascode regulator
----------------------------

``make crossings`` and ``make crossings WIRE=1`` were run at commit ba3742b (runs crossings-w2 and
crossings-w1, two ngspice runs at a time each, schematic), whose regulator carries the cascode
compensation and the 120-fin bleed (design failures, Fast supply step, tenth attempt). That
regulator was withdrawn for a time, because its model bench stopped at ff in the clean-clone CI at
commit c67b3a4, and was put back once band curves at ff and 0 °C stepped at most 4 ps (design
failures, Fast supply step, eleventh attempt). It is the design's regulator. The sections after
this one give the figures of the regulator of commit ee1b732, which stood in meanwhile. For most of
both runs the machine also ran a clean-clone CI, and the two runs were lowered to the least
priority once that CI started. Three benches gave no value for that reason or for their own
time-outs, and those runs are not a judgement of the design. The supply bench stopped at its
10-minute time-out at every crossing at both wire settings, because its settled steps now run to
81 ns while benches/crossings.toml still gave it the time-out of the shorter runs (now 30 minutes,
as in the sign-off configuration, commit 8f0575e). With wire loads at 1 the pump bench at
ss_passives_low and ff_passives_high stopped at ngspice's 30-minute time-out. The ring, prescaler,
divider and preset rows are met at every crossing at both wire settings, and the pump's rows
wherever the pump bench ran. The regulator's and the ring drift's figures are the same at both
wire settings to the digits shown, except where the wire = 1 figure is given in brackets:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - regulator_gain_low
     - at least 1
     - 1.167
     - 1.034
     - 1.01 (1.009)
     - 1.173
   * - regulator_gain_high
     - at most 1.2
     - 1.215
     - 1.074
     - 1.066
     - 1.215
   * - regulator_saturation
     - at least 0 mV
     - −7.4
     - 12.9
     - 9.4
     - 64.6
   * - regulator_rejection
     - at least 40 dB
     - 42
     - 39.6
     - 43.4
     - 49.5
   * - regulator_noise (stretch)
     - at most 3.4 nV/√Hz
     - 3.376
     - 3.687
     - 3.793
     - 3.208
   * - ring_drift, wire = 2 (1)
     - at most 10 %
     - 9.776 (9.78)
     - 10.29 (10.3)
     - 7.633 (7.638)
     - 9.402 (9.408)

The compensation leaves the regulator's DC rows where the seventh rejection attempt put them
(Regulator at the crossings, in the design failure notes), and rejection at ff_hot_low rose from
39.5 to 39.6 dB. The drift bench ran every point at every crossing, where the bleed alone had found
no operating point at ff_hot_low and ss_passives_low.

The supply bench was then run alone at each crossing with wire loads doubled and the 30-minute
time-out (``signoff sim benches/crossings.toml supply --corner C -D wire=2 -j 1`` at commit
8f0575e, schematic, at the least priority beside the same CI). supply_fast_step was 5.43 ps at
ss_cold, 3.92 ps at ff_hot_low, 4.31 ps at ss_passives_low and 3.24 ps at ff_passives_high, against
10 ps, and supply_step 0.050, 0.034, 0.043 and 0.025%, against 0.1%.

Once this regulator was back and the supply bench took its settled shifts from held runs, the
supply bench was run alone at each crossing with wire loads at 1 (``signoff sim
benches/crossings.toml supply --corner C -D wire=1 -j 1`` at commit f047080, schematic).
supply_fast_step read 5.36, 3.68, 4.14 and 2.50 ps at ss_cold, ff_hot_low, ss_passives_low and
ff_passives_high, and supply_step 0.050, 0.034, 0.046 and 0.020%, so both rows are met at every
crossing at both wire settings.

Run on the stacked pump
-----------------------

``make crossings`` and ``make crossings WIRE=1`` were run again in a clean clone at commit e4457a9,
two ngspice runs at a time each (runs crossings-w2 and crossings-w1, schematic), after the pump's
legs became stacks, the PFD's reset became faster, the divider bench moved to a sine clock and the
supply bench's runs were shortened. The regulator is unchanged. The sections after this one are
those of the earlier runs on the pump with single legs.

The ring, prescaler, divider and supply_step rows are met at every crossing at both wire
settings, as are the preset's rows wherever the preset bench ran. The regulator's and the supply
path's misses are the same as before to the digits shown:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - supply_fast_step, wire = 2 (1)
     - at most 10 ps
     - 12.75 (12.70)
     - 12.09 (12.05)
     - 10.37 (10.31)
     - 6.757 (6.879)
   * - regulator_gain_high
     - at most 1.2
     - 1.215
     - 1.075
     - 1.066
     - 1.216
   * - regulator_saturation
     - at least 0 mV
     - −7
     - 13
     - 9.7
     - 64.8
   * - regulator_rejection, wire = 2 (1)
     - at least 40 dB
     - 41.5
     - 38
     - 42 (42.1)
     - 47.5
   * - ring_drift, wire = 2 (1)
     - at most 10 %
     - 9.916 (9.927)
     - 10.41 (10.42)
     - 7.783 (7.787)
     - 9.484 (9.471)

The pump and preset benches found no operating point at ss_cold at either wire setting (ngspice:
"Transient op failed, timestep too small" after gmin and source stepping failed), so every pump
and preset row has no value there. With wire loads at 1 the pump bench at ff_passives_high also gave
no value: its ngspice run ended normally and no post-processing log was written, and the cause was
not found. Where the pump bench ran, its rows are met (wire loads doubled): code error 2.80 to
2.86%, mismatch 0.24 to 3.57%, settling 0.08 to 0.11 ns, overlap 35.96 to 56.26 ps and lock window
13.26 to 17.09 ps. The stacked legs add nodes that carry almost no current while their switches
are off, and the operating-point search of the pump deck already needed source stepping at 0 °C and
0.70 V (a check deck cut from the ss_cold run, not kept), where the bias diode stack sat at 0.357 V
and so had headroom. In that check deck the pump deck's operating point at ss_cold was found once
the PFD's latches were given a nodeset (up and dn low), but the preset deck, which holds no PFD and
keeps its pumps disabled, failed there too, so the stacked pump itself is part of the cause. The
stacked pump was then withdrawn (design failures, Stacked pump withdrawn), and the single-leg pump
of the earlier runs, which met the pump and preset rows at every crossing, is the design's again.
The crossings have not been run again on it with the divider and supply changes of this run.

The stacked pump came back in a second form, each segment switched at its output-side device only,
with a zero in the replica loop and 200 kΩ from r to vdum (design failures, Stacked pump, second
try). Its pump bench then found its operating point and met every row at ss_cold, ff_hot_low and
ff_passives_high, and its preset bench at ss_cold and ff_hot_low, with wire loads at 1 (``signoff
sim benches/crossings.toml pump --corner C -j 1`` and the same for preset, commits b96f930 and
232c5ed, schematic). ``make crossings`` has not been run on it at either wire setting.

Results with wire loads doubled
-------------------------------

Schematic figures from run crossings-w2 (``signoff run benches/crossings.toml -D wire=2 -j 2``) on
the circuits, benches and configuration of commit 51f31b3, verdict SIGNOFF FAIL. A verdict covers
the four crossings together. Figures marked (log) are missing from the run's values.csv, because the
row gave no value at another crossing, and were read from the bench's own log. The same run repeated
with the misses listed as open rows (``make crossings`` at commit 3f3014f) printed the same figures,
and its verdict was SIGNOFF OPEN. The Verdict column is that of the first run. The supply and
regulator benches, which gave no value at ss_cold here, have since been mended and run alone at
that crossing, and their figures are given under Misses.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
     - Verdict
   * - range_low
     - at most 2.5 GHz
     - 0.6712
     - 1.869
     - 1.274
     - 0.9181
     - pass
   * - range_high
     - at least 5 GHz
     - 7.486
     - 10.02
     - 9.327
     - 7.776
     - pass
   * - band_overlap
     - at least 10 %
     - 92.92
     - 89.79
     - 92.83
     - 90.88
     - pass
   * - supply_step
     - at most 0.1 %
     - no value
     - 0.05337 (log)
     - 0.02184 (log)
     - 0.009688 (log)
     - error
   * - prescaler_div
     - at most 0 periods
     - 0
     - 0
     - 0
     - 0
     - pass
   * - prescaler_judged
     - at least 48 periods
     - 68
     - 70
     - 68
     - 68
     - pass
   * - pump_code_error
     - at most 5 %
     - 2.958
     - 3.243
     - 3.136
     - 2.923
     - pass
   * - pump_settle
     - at most 5 ns
     - 0.1065
     - 0.08836
     - 0.1073
     - 0.08239
     - pass
   * - pump_mismatch
     - at most 5 %
     - 0.3159
     - 0.428
     - 0.4009
     - 0.3143
     - pass
   * - pfd_overlap_low
     - at least 30 ps
     - 67.47
     - 53.78
     - 71.97
     - 43.83
     - pass
   * - pfd_overlap_high
     - at most 80 ps
     - 67.52
     - 53.78
     - 71.98
     - 43.84
     - pass
   * - preset_residual
     - at most 5 mV
     - 0.52
     - 0.91
     - 0.74
     - 0.77
     - pass
   * - preset_cal_low_residual
     - at most 5 mV
     - 0.69
     - 1.08
     - 0.87
     - 0.95
     - pass
   * - preset_cal_low_step
     - at least -60 mV and at most -40 mV
     - -46.8
     - -47
     - -44.8
     - -53.7
     - pass
   * - divider_errors
     - at most 0 periods
     - 0
     - 0
     - 0
     - 0
     - pass
   * - divider_judged
     - at least 44 periods
     - 44
     - 44
     - 44
     - 44
     - pass
   * - divider_judged_top
     - at least 11 periods
     - 11
     - 11
     - 11
     - 11
     - pass
   * - divider_pairs
     - at least 11 pairs
     - 11
     - 11
     - 11
     - 11
     - pass
   * - supply_fast_step
     - at most 10 ps
     - no value
     - 12.23 (log)
     - 10.43 (log)
     - 7.22 (log)
     - error
   * - regulator_gain_low
     - at least 1
     - no value
     - 1.038 (log)
     - 1.018 (log)
     - 1.173 (log)
     - error
   * - regulator_gain_high
     - at most 1.2
     - no value
     - 1.075 (log)
     - 1.066 (log)
     - 1.216 (log)
     - error
   * - regulator_saturation
     - at least 0 mV
     - no value
     - 13 (log)
     - 9.7 (log)
     - 64.8 (log)
     - error
   * - regulator_rejection
     - at least 40 dB
     - no value
     - 38 (log)
     - 42 (log)
     - 47.5 (log)
     - error
   * - regulator_noise
     - at most 3.4 nV/rtHz
     - no value
     - 3.692 (log)
     - 3.795 (log)
     - 3.216 (log)
     - stretch
   * - ring_drift
     - at most 10 %
     - 9.916
     - 10.41
     - 7.783
     - 9.484
     - fail

Misses
------

Every block works at every crossing with wire loads doubled, and the prescaler, divider, pump and
preset meet all their rows there. The ring covers 2.5 to 5.0 GHz with at least 89.2% band overlap at
both wire settings. The ring, the regulator and the supply path miss rows, the divider missed one
with wire loads at 1, and two benches stopped before their figures at ss_cold. The misses below were
analysed; the divider and the two benches have been mended since, as their entries say. Where a figure comes from a modified copy of
a bench, the copy was run with ``signoff sim`` at the same crossing and wire setting, and was not
committed.

Ring drift at ff_hot_low
   The ring's mid-rail frequency rises 10.41% from 0 to 105 °C in band 0 (3.005 to 3.318 GHz) and
   9.50% in band 7, against 10% (10.42% with wire loads at 1). The other crossings give 9.92%
   (ss_cold), 7.78% (ss_passives_low) and 9.46% (ff_passives_high). At 0.665 V the fast ring sits
   nearest its threshold, where its own rise with temperature is steepest, and the regulator's
   offset slope (about −0.37 mV/°C at fb) no longer cancels enough of it. With K near 2.7 per volt
   at mid-rail in band 0, about 3.3 mV more offset over 105 °C would take the drift below 9.5%. That
   is a current-density ratio of the unequal input pair raised from 160 to about 210 (the rvt device
   from 30720 to about 40000 fins). This estimate was not simulated. It lowers vreg/vctrl at 105 °C
   by about 0.5%, which regulator_gain_low (1.018 at ss_passives_low) can take.

   The estimate was tried, and so was a higher G alone (design failure notes, Regulator at the
   crossings). The offset device at 40 320 fins, with rtop raised to 175 Ω to hold vreg/vctrl at
   ss, gave 9.25% at ff_hot_low. The offset fell by about 7 mV at 0 °C and 8 mV at 105 °C, so its
   slope gained only about 1 mV and the drift fell mostly through the higher G, and that regulator
   left the gain rows at three crossings and raised the noise at tt to 3.498 nV/√Hz. rtop at
   157 Ω with a 240-fin bleed on vreg gave 9.907% at ff_hot_low, but the ring bench at ss stopped
   on it at the top of the window. Neither was kept. On the regulator now kept (a 120-fin bleed,
   commits 881e7f3 and da3f3d0) the drift bench found no operating point at 0 °C in band 7 at
   ff_hot_low, with wire loads at 1 and doubled, and at ss_passives_low (``signoff sim
   benches/crossings.toml drift --corner C -j 1``), so the row has no value there, and it gave
   9.79% at ss_cold and 9.41% at ff_passives_high. The same bench gave 10.11% at ff_hot_low with
   the 240-fin bleed.

Divider at the ring's top frequency at ss_passives_low, wire loads at 1
   Band 7 runs 9.64 GHz at vctrl = 0.50 V, so the divider bench runs 9.9 GHz, and the pair P = 3, S
   = 1 counts 11 input cycles in its period instead of 10 (one wrong period of 44, divider_errors
   and divider_pairs). The count is one divide-by-4 too many, so the swallow counter's mode control
   reached the prescaler late. With wire loads doubled band 7 runs 9.32 GHz, the bench runs 9.6 GHz
   and every period is right. A copy of the bench that runs only the divider at chosen frequencies
   found every period right at 9.6, 9.7 and 9.8 GHz and the same wrong period at 10.2 GHz, so the
   divider has about 1.6% above the ring's top where the row asks for 2% and the rounding. The path
   from q through the swallow counter's count flip-flops (one fin) to mc was suspected first.

   The cause was later found in the delay from clk to div_clk (102 ps, about one input period at
   9.9 GHz), against which the first div_clk edge out of the bench's start state comes a few
   picoseconds sooner; the division itself was right (design failure notes, Doubled wire loads).
   The program counter's output path was made faster, and the divider bench then met every row at
   ss_passives_low with wire loads at 1: 0 wrong periods of 44 and 11 pairs right at 9.9 GHz
   (signoff sim of bench divider on this configuration, commit f5f3760). The tables above are
   still those of the runs before the mend.

Regulator noise operating point at ss_cold
   The regulator bench stopped at its mid-rail copy, at both wire settings. The transient's
   operating point of that deck converged, but the operating point of the following .noise failed
   with every method ('Transient op failed, timestep too small' in its log), and no figure was
   printed. The bench now runs the .noise in a deck of its own, with the copy's transient operating
   point given as .nodeset lines. Mended, the bench ran at ss_cold (``signoff sim
   benches/crossings.toml regulator --corner ss_cold -D wire=2 -j 2`` at commit f48e615, schematic)
   and printed vreg/vctrl 1.167 to 1.215, saturation margin −7.0 mV at vctrl = 0.50 V, rejection
   41.5 dB at 1 MHz (42.1 dB at DC) at vctrl = 0.35 V and noise 3.384 nV/√Hz, in 50.6 CPU-seconds.
   With ``-D wire=1`` it printed the same figures to these digits, in 54.3 CPU-seconds. Its figures
   at tt and ss (``signoff sim signoff/pll.toml regulator``) are the same before and after the
   change, and so are those at the other three crossings at both wire settings.

Regulator headroom and gain at 0 °C
   With the bench mended, the regulator misses two rows at ss_cold. At vctrl = 0.50 V vreg reaches
   0.583 V, which leaves 82 mV across the pass stack at a ring current of 0.77 mA, 7 mV short of
   saturation (regulator_saturation). At vctrl = 0.20 V vreg/vctrl is 1.215 at ss_cold and 1.216 at
   ff_passives_high (regulator_gain_high, limit 1.2), because the input pair's offset, which falls
   with temperature by design, puts fb about 7 mV above vctrl at 0 °C. Over the four crossings the
   ratio spans 1.018 to 1.216, nearly all of the window of 1.0 to 1.2, so the divider ratio alone
   has about 0.5% to spare: G = 1 + rtop/rbottom lowered from 1.175 to 1.160 (rtop 150 to 137 Ω)
   would put the range at 1.005 to 1.200 and give the pass stack about 8 mV more at ss_cold. That is
   not simulated. A pass stack with more fins in its upper half gives the saturation margin without
   moving the gain.

   Both mends were tried together (design failure notes, Regulator at the crossings). rtop at
   137 Ω with a 19 200-fin upper pass device, on a regulator with a 240-fin bleed, met both rows at
   every crossing (at most 1.1998, and 2.7 mV at ss_cold), but lost regulator_gain_low at
   ss_passives_low (0.9973), the rejection at ff_hot_low (39.2 dB) and ring_drift at ss, a locked
   row (10.48%), and was not kept. The 0.5% that the ratio seemed to leave is gone once a bleed
   removes the starved load's offset at 105 °C, and the drift asks for a higher G, not a lower
   one. The ratio at 0.20 V and 0 °C is set by the amplifier's tail, which is in triode there. On
   the regulator now kept (commit 881e7f3) the rows read 1.2146 at ss_cold, 1.2153 at
   ff_passives_high and −7.3 mV at ss_cold (``signoff sim benches/crossings.toml regulator
   --corner C -j 1``, wire loads at 1, schematic).

Regulator rejection at ff_hot_low
   Rejection at 1 MHz is 38.0 dB at vctrl = 0.20 V (38.1 dB at DC), against 40 dB, at both wire
   settings. At 0.35 and 0.50 V it is 52.3 and 51.6 dB. This is the same cause as the open row at ss
   in the locked run (39.7 dB at 0.20 V): the unequal input pair costs loop gain at the bottom of
   the window, where its current density is lowest. The 2.5 GHz level locks at 0.254 V at this
   crossing.

   A bleed from vreg to vss, mirrored from the tail bias, now lowers the pass gate at light load
   (design failure notes, Regulator compensation and rejection). 240 fins met the row at every
   crossing (40.9 dB at ff_hot_low), but the ring bench at ss stopped on that regulator. The
   120-fin bleed now kept (commit 881e7f3) gives 39.5 dB at ff_hot_low and 41.5 dB or more at
   the other crossings (``signoff sim benches/crossings.toml regulator --corner C -j 1``, wire
   loads at 1, schematic), and 41.1 dB at ss in the locked corners' bench.

Supply bench survey at ss_cold
   The supply bench counted clk_out over the last 1 ns of each 1.5 ns band hold at vdd/2. At
   ss_cold bands 0 and 1 run 1.68 and 1.95 GHz there (periods 0.60 and 0.51 ns), so the window
   could hold a single rising edge, and the bench stopped ('1 edges between 4e-09 and 5e-09 s').
   The bench now runs band 0, the slowest band, alone for 3.5 ns first, and the survey's count
   window is three of its periods, or 1 ns where that is longer, with 0.5 ns before it in each hold.
   Mended, the bench ran at ss_cold with wire loads doubled (``signoff sim benches/crossings.toml
   supply --corner ss_cold -D wire=2 -j 2`` at commit f48e615, schematic), with a count window of
   1.789 ns for band 0 at 1.677 GHz. It printed a settled shift of 0.0123% (supply_step, limit
   0.1%) and a fast-step error of 12.70 ps (supply_fast_step), the 2.5 GHz point in band 3 at
   0.321 V, in 108.6 CPU-seconds. Run the same way at ff_hot_low, ss_passives_low and
   ff_passives_high, it printed 0.0534, 0.0225 and 0.0089% and 12.23, 10.43 and 7.27 ps.

Fast supply step
   supply_fast_step is 12.23 ps at ff_hot_low (2.5 GHz point), 10.43 ps at ss_passives_low and 12.70
   ps at ss_cold (mended bench, above), against 10 ps, and 7.22 ps at ff_passives_high. With wire
   loads at 1 it is 12.83, 12.23, 10.39 and 6.83 ps. The row is already open at the locked corners
   (13.5 ps at ss).

The stretch row regulator_noise reads 3.69 nV/√Hz at ff_hot_low, 3.80 at ss_passives_low, 3.22 at
ff_passives_high and 3.38 at ss_cold (mended bench), against the tt line of 3.4. At ss_cold the
pump bench prints an offset of 5.36 ps and dead_zone_ok = 0, because both of its ±5 ps skews fall on
one side of that offset. This is not a dead zone: the up/down overlap is 67.5 ps there.

Results with wire loads at 1
----------------------------

Schematic figures from run crossings-w1 (``make crossings WIRE=1``) on the circuits, benches and
configuration of commit 51f31b3, verdict SIGNOFF FAIL. At ss_cold the supply bench's survey found
two edges in every window here, and the regulator bench stopped as with wire loads doubled (its
figures since the mend are under Misses).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
     - Verdict
   * - range_low
     - at most 2.5 GHz
     - 0.6757
     - 1.884
     - 1.285
     - 0.9241
     - pass
   * - range_high
     - at least 5 GHz
     - 7.751
     - 10.33
     - 9.652
     - 8.02
     - pass
   * - band_overlap
     - at least 10 %
     - 92.57
     - 89.23
     - 92.43
     - 90.43
     - pass
   * - supply_step
     - at most 0.1 %
     - 0.01158
     - 0.05669
     - 0.02404
     - 0.01003
     - pass
   * - prescaler_div
     - at most 0 periods
     - 0
     - 0
     - 0
     - 0
     - pass
   * - prescaler_judged
     - at least 48 periods
     - 68
     - 67
     - 67
     - 67
     - pass
   * - pump_code_error
     - at most 5 %
     - 2.959
     - 3.243
     - 3.136
     - 2.923
     - pass
   * - pump_settle
     - at most 5 ns
     - 0.09389
     - 0.08276
     - 0.09716
     - 0.07556
     - pass
   * - pump_mismatch
     - at most 5 %
     - 0.3159
     - 0.4253
     - 0.399
     - 0.312
     - pass
   * - pfd_overlap_low
     - at least 30 ps
     - 60.28
     - 49.76
     - 66.58
     - 40.43
     - pass
   * - pfd_overlap_high
     - at most 80 ps
     - 60.34
     - 49.76
     - 66.58
     - 40.44
     - pass
   * - preset_residual
     - at most 5 mV
     - 0.52
     - 0.91
     - 0.74
     - 0.74
     - pass
   * - preset_cal_low_residual
     - at most 5 mV
     - 0.68
     - 1.09
     - 0.87
     - 0.97
     - pass
   * - preset_cal_low_step
     - at least -60 mV and at most -40 mV
     - -46.8
     - -47
     - -44.8
     - -53.7
     - pass
   * - divider_errors
     - at most 0 periods
     - 0
     - 0
     - 1
     - 0
     - fail
   * - divider_judged
     - at least 44 periods
     - 44
     - 44
     - 44
     - 44
     - pass
   * - divider_judged_top
     - at least 11 periods
     - 11
     - 11
     - 11
     - 11
     - pass
   * - divider_pairs
     - at least 11 pairs
     - 11
     - 11
     - 10
     - 11
     - fail
   * - supply_fast_step
     - at most 10 ps
     - 12.83
     - 12.23
     - 10.39
     - 6.833
     - fail
   * - regulator_gain_low
     - at least 1
     - no value
     - 1.038 (log)
     - 1.018 (log)
     - 1.173 (log)
     - error
   * - regulator_gain_high
     - at most 1.2
     - no value
     - 1.075 (log)
     - 1.066 (log)
     - 1.216 (log)
     - error
   * - regulator_saturation
     - at least 0 mV
     - no value
     - 13 (log)
     - 9.7 (log)
     - 64.8 (log)
     - error
   * - regulator_rejection
     - at least 40 dB
     - no value
     - 38 (log)
     - 42.1 (log)
     - 47.5 (log)
     - error
   * - regulator_noise
     - at most 3.4 nV/rtHz
     - no value
     - 3.692 (log)
     - 3.795 (log)
     - 3.216 (log)
     - stretch
   * - ring_drift
     - at most 10 %
     - 9.927
     - 10.42
     - 7.787
     - 9.471
     - fail

CPU time
--------

Each run took 43 to 46 CPU-minutes on two cores, about 25 minutes of wall time on a shared machine.
The ring bench is the dearest at about 3.5 CPU-minutes a crossing. The CPU seconds that each bench
printed are below. The regulator bench at ss_cold, and the supply bench at ss_cold with wire
loads doubled, stopped before printing theirs, and the totals leave those runs out.

With wire loads doubled (run crossings-w2, 45.9 CPU-minutes):

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - ring
     - 219.3
     - 202.1
     - 198.2
     - 218.1
   * - prescaler
     - 43.4
     - 49.98
     - 52.51
     - 46.87
   * - divider
     - 118.4
     - 130.8
     - 109.3
     - 128.9
   * - supply
     - no value
     - 142.1
     - 137.3
     - 112.5
   * - pump
     - 71.06
     - 60.26
     - 53.15
     - 60.07
   * - preset
     - 43.53
     - 36.15
     - 37.73
     - 46.27
   * - regulator
     - no value
     - 72.77
     - 69.75
     - 70.94
   * - drift
     - 49.07
     - 56.79
     - 52.69
     - 62.12
   * - total
     - 545
     - 751
     - 711
     - 746

With wire loads at 1 (run crossings-w1, 46.0 CPU-minutes):

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - ring
     - 205.1
     - 192.7
     - 188.9
     - 194.8
   * - prescaler
     - 52.21
     - 55.53
     - 58.59
     - 62.12
   * - divider
     - 122.2
     - 135.2
     - 129.4
     - 139.8
   * - supply
     - 99.88
     - 94.55
     - 98.05
     - 109.8
   * - pump
     - 83.34
     - 78.22
     - 55.78
     - 64.64
   * - preset
     - 38.49
     - 28.52
     - 30.02
     - 38.86
   * - regulator
     - no value
     - 63.83
     - 60.24
     - 74.86
   * - drift
     - 52.42
     - 55.61
     - 49.72
     - 49.63
   * - total
     - 654
     - 704
     - 671
     - 735

Not run
-------

The loop, model, loop_low and mismatch benches were not run at the crossings, so the loop's rows
(bandwidth, phase margin, jitter, relock, calibration coverage, lock and agreement) are judged at
the locked corners only. The modified copies of the supply, regulator and divider benches named
above were run once each at one crossing and are not part of the configuration.
