giatileclock datasheet
======================

giatileclock is an integer-N PLL that clocks one tile of a many-core processor on ASAP7. A
three-stage inverter ring on a regulated supply is divided by N = 3P + S through a TSPC
divide-by-3/4 prescaler and TSPC program and swallow counters, compared with a 250 MHz reference
in a NAND-based tri-state PFD, and steered by a charge pump through a second-order passive filter.
The ring's supply (vreg) follows the control voltage through a five-transistor OTA and a PMOS pass
device, which also isolates the ring from the tile's supply and carries an offset that cancels most
of the ring's drift with temperature. Eight switched-capacitor bands, decoded to equal frequency
ratios, set the range. The controller pll_ctrl starts the loop, searches the bands by counting the
divider against the reference, keeps a band and a pump code for every level, watches lock and
changes level on request.

The design is pre-layout. Figures marked schematic come from transistor simulations of the blocks,
with junction areas and estimated wire loads (wire = 1). Figures marked model come from the
phase-domain model, whose parameters the model bench measures on the same schematic at the same
corner in the same run. Random jitter is an estimate from simulated device noise and sensitivities,
since ngspice has no periodic noise analysis, and the reference is taken as noiseless. No figure
comes from an extracted layout.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply (vdd)
     - 0.665 to 0.735 V
   * - Junction temperature
     - 0 to 105 °C
   * - Reference (ref)
     - 250 MHz, rising edges compared
   * - Output (clk_out)
     - 2.5 to 5.0 GHz in 250 MHz levels, into 20 fF
   * - Process corners simulated
     - tt (0.70 V, 25 °C), ss (0.665 V, 105 °C), ff (0.735 V, 0 °C); ring, prescaler and divider rows also at 0 and 105 °C
   * - Passive spread
     - every resistor and capacitor ×1.15 at ss and ×0.85 at ff

Frequency plan
--------------

Each output cycle starts with the prescaler dividing by 4 while the swallow counter runs down from
S, then divides by 3 for the remaining P − S prescaler cycles, so N = 4S + 3(P − S) = 3P + S.

.. list-table::
   :header-rows: 1

   * - Level
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
   * - f_out (GHz)
     - 2.50
     - 2.75
     - 3.00
     - 3.25
     - 3.50
     - 3.75
     - 4.00
     - 4.25
     - 4.50
     - 4.75
     - 5.00
   * - N
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
     - 16
     - 17
     - 18
     - 19
     - 20
   * - P, S
     - 3, 1
     - 3, 2
     - 4, 0
     - 4, 1
     - 4, 2
     - 5, 0
     - 5, 1
     - 5, 2
     - 6, 0
     - 6, 1
     - 6, 2

Pins
----

The analog core is the subcircuit pll_core in circuits/pll_core.sp. Its digital inputs swing 0 to
vdd. The controller's ports and registers are given in the document Controller (pll_ctrl).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - tile supply and ground
   * - ref
     - in
     - 250 MHz reference
   * - en_bias, en_reg, en_cp
     - in
     - enable the bias cell, the regulator and the charge pump
   * - preset, sel_cal, cal_side
     - in
     - while preset is high, vctrl and the filter's R1-C1 node are tied to vmid (sel_cal low) or
       to vcal (sel_cal high), which lies 50 mV above vmid, or 50 mV below it with cal_side high
   * - band2 to band0
     - in
     - ring band, 0 slowest, 7 fastest
   * - icp2 to icp0
     - in
     - pump current, Icp0 × 1.2^code, with Icp0 near 8.1 µA at tt
   * - p2 to p0, s1, s0
     - in
     - program count P (3 to 6) and swallow count S (0 to 2)
   * - clk_out
     - out
     - output clock, full vdd swing, into 20 fF
   * - div_clk
     - out
     - divider output, one prescaler cycle wide, rising at the divider boundary

Loop components
---------------

.. list-table::
   :header-rows: 1

   * - Component
     - Value
   * - R1
     - 4 kΩ
   * - C1
     - 20 pF
   * - C2
     - 0.45 pF
   * - Pump codes
     - 10, 12, 14, 17, 21, 25, 30 and 36 units of Icp0/10, all mirrored from the bias cell, so Icp·R1
       holds over the resistor spread
   * - Design Icp·K
     - 60 µA/V, by the code chosen for the counted K (code = round(log1.2(7.2 per volt / K)))
   * - Regulator gain G = vreg/vctrl
     - 1.04 to 1.07 at ss, 1.14 to 1.15 at tt, over vctrl = 0.20 to 0.50 V

Start-up and level change
-------------------------

After reset pll_ctrl enables the bias cell and then the regulator, and counts div_clk over 1024
reference cycles in every band at vmid, at vcal above and at vcal below, with the divider at
N = 10. From these counts it predicts each band's lock vctrl for every level and keeps the band
whose lock point lies nearest 20 mV above vmid. The lock point is predicted from the counts with a
slope linear in vctrl through the two secants, and a level is accepted when it lies from 130 mV
below vmid to 100 mV above it. Its pump code comes from the slope at that point. A level that no
band covers sets cal_error and is refused. The loop is then preset to vmid with the pump enabled
and closed. Reset release to locked takes about 162 µs. A level change applies P and S at a divider boundary, presets vctrl and C1 to vmid for 16
ns with the stored band and code, and closes the loop again. The document Controller (pll_ctrl)
gives the sequences, the register map and the handshake.

Measured performance
--------------------

Figures come from the sign-off run ``signoff run signoff/pll.toml`` (pll-w1, wire loads at 1) that
``.ci/run`` made on a clean clone at commit e8588a4. The same run at commit 434f31c, after a change
of the benches' runner alone, printed the same figures. The wire = 2 run is not made yet.

Loop, bench model (model)
~~~~~~~~~~~~~~~~~~~~~~~~~

Bandwidth is the unity-gain crossover of the open-loop gain, and phase margin is taken there, with
the PFD's sampling delay, the regulator's measured transfer and the divider and PFD delays. Each
figure is the extreme over the eleven levels, calibration at 0 or 105 °C with operation at either,
and the passives at the corner's values and at ×0.85 and ×1.15 of nominal. Relock is the time from
the boundary that applies N = 20 after level 6 (N = 16) until every later PFD error stays under
20 ps, with the stored band and code, the worst of the same conditions. Uncovered levels are those
the search rule refuses, or whose lock point leaves the control window less 10 mV at either
temperature end, for calibration at the temperature named.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - lowest bandwidth (MHz)
     - 7.04
     - 7.35
     - 7.41
   * - highest bandwidth (MHz)
     - 11.41
     - 11.89
     - 14.57
   * - lowest phase margin (°)
     - 59.5
     - 59.1
     - 60.0
   * - supply-induced jitter, 10 mV at 1 MHz, 5.0 GHz (ps peak-to-peak)
     - 1.39
     - 1.64
     - 0.06
   * - relock, 16 to 20 (ns)
     - 452
     - 444
     - 428
   * - uncovered levels, calibration at 0 °C and at 105 °C
     - 0 and 0
     - 0 and 0
     - 0 and 1 (level 0)
   * - level 10: band, pump code, lock vctrl (V), K (1/V)
     - 5, 5, 0.356, 2.98
     - 6, 6, 0.353, 2.62
     - 3, 6, 0.371, 2.80

Level 0 at ff for a calibration at 105 °C is open on the pending list: band 0 runs 3.65 GHz at
mid-rail there, and the count from vmid − 50 mV predicts its lock point beyond the rule's
acceptance. The highest bandwidth at ff belongs to level 1 calibrated at 105 °C and run at 0 °C,
where its lock point lies 60 mV below vmid and K is 4.3 per volt.

Random jitter at ss, 10 kHz to 100 MHz, bench model (model estimate)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring's impulse sensitivity function comes from 24 small charge kicks spread over one cycle of
one transient, and its device noise from .noise at 16 frozen points of the cycle. The regulator's
noise at vreg and the pump's output noise come from .noise at the lock point, and R1's from 4kTR1.
Each source reaches the output through the loop at the level's own lock point.

.. list-table::
   :header-rows: 1

   * - Source (ps rms)
     - 2.5 GHz
     - 5.0 GHz
   * - ring, thermal and flicker
     - 1.76
     - 1.61
   * - R1
     - 2.24
     - 1.87
   * - regulator noise on vreg
     - 0.92
     - 0.77
   * - pump
     - 0.59
     - 0.54
   * - total (limit 5, stretch 4)
     - 3.05
     - 2.64

The PFD, divider, buffer and bias cell lines of the budget are not estimated apart. The bias cell's
noise enters through the regulator's and the pump's .noise runs.

.. image:: plots/phase_noise_5g0_ss.png

The plot shows each source's share of the output phase noise at 5.0 GHz at ss (model estimate,
run pll-w1 at commit e8588a4). It was drawn by
``python3 -m model build/signoff/pll-w1/spec/model/ss/parameters.json --plots doc/plots`` from
that run's parameter dict, which also writes the 2.5 GHz plot.

Closed loop on transistors, benches loop and loop_low (schematic, with the model beside it)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every block on transistors, started at the measured lock vctrl with the reference 100 ps ahead of
the divider, trap with a step of at most 4 ps and a 50th of a ring period. Level 10 runs 200 ns
after the step, level 0 runs 30 reference cycles. The agreement figure is the largest difference
between the model's and the transistors' PFD error over the first 30 reference cycles, as a share
of the step.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - level 10: locked
     - 1
     - 1
     - 1
   * - level 10: static phase error (ps)
     - 3.78
     - 0.42
     - 0.10
   * - level 10: lock time, last exit from the 10 ps band (ns)
     - 67.9
     - 27.6
     - 67.7
   * - level 10: power of the core (mW)
     - 1.07
     - 0.87
     - 1.43
   * - level 10: model against transistors (% of the step)
     - 2.5
     - 6.9
     - 2.8
   * - level 10: band, code, lock vctrl (V), K (1/V)
     - 5, 5, 0.357, 3.10
     - 6, 6, 0.353, 2.73
     - 3, 6, 0.372, 2.80
   * - level 0: model against transistors (% of the step)
     - 3.8
     - 5.2
     - 3.6
   * - level 0: band, code, lock vctrl (V), K (1/V)
     - 0, 5, 0.358, 3.19
     - 2, 5, 0.331, 3.27
     - 0, 4, 0.288, 4.96

Power is that of the whole locked core, bench drivers excluded. It rose from 0.71 mW in the first
loop to 1.07 mW at tt, because the regulator's amplifier now runs at 400 µA for noise.

.. image:: plots/lock_tt.png

Acquisition from the preset (schematic and model, outside CI)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make acquire-tt`` and ``make acquire-ss-hot`` start the whole transistor loop at level 10 from
the switch-over's preset (vctrl and C1 at vmid, the stored band and code, the pump enabled 8 ns
before the preset falls) and run 600 ns, with the model started from the same state. They ran
once, at commit 43e758f, on the circuits of commit a3f5605, which has the present pump and bias
cell but the ring and regulator of the first loop. The document Acquisition from the switch-over's
preset gives the set-up and the plots.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, band chosen at 25 °C
     - ss and 105 °C, band chosen at 0 °C
   * - band and pump code
     - 5 and 4
     - 7 and 4
   * - settling to 20 ps after the preset rises, schematic (ns)
     - 310
     - 446
   * - the same, model (ns)
     - 302
     - 458
   * - static phase error, schematic (ps)
     - +2.96
     - −4.39
   * - CPU seconds of the target
     - 1854
     - 1935

Ring, benches ring and drift (schematic)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Ring, regulator, output buffer and bias together, clk_out into 20 fF and clk_div into the
prescaler, every band over vctrl = 0.20 to 0.50 V. Bench drift runs every band at mid-rail at 0
and then 105 °C in one run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 0 °C
     - tt 105 °C
     - ss 0 °C
     - ss 105 °C
     - ff 0 °C
     - ff 105 °C
   * - lowest frequency in the window (GHz)
     - 0.948
     - 1.358
     - 0.676
     - 0.953
     - 1.322
     - 1.900
   * - highest frequency in the window (GHz)
     - 8.93
     - 8.98
     - 7.75
     - 7.78
     - 10.24
     - 10.33
   * - smallest band overlap (%)
     - 93.0
     - 88.3
     - 92.6
     - 88.2
     - 93.6
     - 89.0
   * - band 0 at mid-rail (GHz)
     - 2.40
     - 2.62
     - 1.69
     - 1.86
     - 3.39
     - 3.66
   * - band 7 at mid-rail (GHz)
     - 6.44
     - 6.95
     - 5.11
     - 5.56
     - 7.96
     - 8.50
   * - K at mid-rail, band 6 (1/V)
     - 3.31
     - 2.56
     - 3.80
     - 2.99
     - 2.94
     - 2.26
   * - clk_out duty cycle (%)
     - 49.8 to 50.3
     - 48.8 to 50.2
     - 49.4 to 49.8
     - 48.5 to 49.8
     - 50.1 to 50.6
     - 49.1 to 50.5

.. list-table::
   :header-rows: 1

   * - Bench drift
     - tt
     - ss
     - ff
   * - largest change of a band's mid-rail frequency from 0 to 105 °C (%, limit 10)
     - 9.06
     - 9.93
     - 7.87

.. image:: plots/tuning_tt_0c.png

.. image:: plots/tuning_tt_105c.png

The tuning plots and the lock transient were drawn by ``make plots`` (scripts/plots.py) from run
pll-w1 at commit e8588a4 (schematic).

Regulator and supply, benches regulator and supply (schematic)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The supply bench finds the 2.5 and 5.0 GHz lock points and vmid + 100 mV, and steps vdd by 10 mV
both ways with a 20 ps edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - vreg/vctrl over 0.20 to 0.50 V
     - 1.139 to 1.152
     - 1.036 to 1.075
     - not run
   * - pass device margin to saturation (mV)
     - 34.3
     - 8.7
     - not run
   * - supply rejection at DC and 1 MHz (dB, limit 40 at ss)
     - 44.2 and 43.6
     - 40.4 and 39.7
     - not run
   * - vctrl to vreg bandwidth (MHz)
     - 382
     - 231
     - not run
   * - vreg noise, 100 kHz to 100 MHz (nV/√Hz, limit 3.4 at tt)
     - 3.35
     - 4.15
     - not run
   * - settled clk_out shift for 10 mV (%, limit 0.1)
     - 0.018
     - 0.017
     - 0.015
   * - clk_out time error for a 10 mV step with a 20 ps edge (ps, limit 10)
     - 7.1
     - 13.5
     - 7.5
   * - output buffer delay change (ps/V)
     - −102
     - −154
     - −85

Rejection at vctrl = 0.20 V at ss and the fast step at ss are open on the pending list. A 10 mV,
1 MHz supply sine on transistors at ss (``make supply-sine``) ran once on the first loop's
regulator; the document Supply sensitivity records it.

Divider, benches prescaler and divider (schematic)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - Prescaler at 6.25 GHz, ss 0.665 V, 0 and 105 °C, loaded by its counters
     - 0 wrong periods of 68 and 67, both modes
   * - Divider, all eleven (P, S) pairs at 2.0, 5.0 and 7.0 GHz and at the ring's top frequency
       plus 2%, tt, ss and ff at 0 and 105 °C
     - 0 wrong periods of 44 at each, 11 pairs right
   * - Ring's top frequency (band 7, vctrl = 0.50 V), divider run at
     - tt 8.92 and 8.98 GHz, run at 9.1 and 9.2; ss 7.75 and 7.77, run at 8.0; ff 10.23 and 10.32,
       run at 10.5 and 10.6 (0 and 105 °C)

PFD, charge pump and preset, benches pump and preset (schematic)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - up/down overlap, inputs in phase (ps)
     - 49.5
     - 66.6
     - 40.4
   * - pump current, codes 0 to 7 (µA)
     - 8.09, 9.69, 11.30, 13.70, 16.89, 20.08, 24.04, 28.77
     - 6.62, 7.93, 9.24, 11.20, 13.80, 16.39, 19.61, 23.47
     - 10.21, 12.24, 14.27, 17.30, 21.33, 25.35, 30.35, 36.32
   * - largest error of a code against 1.2 a step (%)
     - 2.97
     - 3.12
     - 2.96
   * - largest up/down mismatch, 0.20 to 0.50 V (%)
     - 0.34
     - 0.30
     - 0.38
   * - both currents within 5% after en rises (ns)
     - 0.085
     - 0.098
     - 0.075
   * - current into vctrl with the pump disabled (pA)
     - 12
     - 80
     - 17
   * - preset residual 20 ns after a 16 ns preset, vmid and vcal below (mV)
     - 0.71 and 0.88
     - 0.57 and 0.73
     - 0.98 and 1.23
   * - vcal above and below vmid (mV)
     - +49.7 and −49.9
     - +44.9 and −46.0
     - +52.9 and −52.9

Controller, bench logic (RTL in Icarus)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cocotb bench runs pll_ctrl against a behavioural loop (ring phase from the band and vctrl, the
divider from P and S, a charge-packet loop) in fourteen cases, from start-up at every level to
reset in the middle of a switch-over, and checks every band, code and coverage against the search
rule on the controller's own counts. It found 0 failed checks in 14 cases, and the reset test found
0 output bits unknown (run pll-w1 at commit e8588a4). The controller has not been through the
OpenROAD flow yet.

CPU time
--------

Each bench prints its CPU seconds. In run pll-w1 at commit e8588a4, on 8 cores:

.. list-table::
   :header-rows: 1

   * - Bench, all corners
     - CPU minutes
     - Budget line
   * - loop, level 10
     - 41.5
     - 24
   * - loop_low, level 0
     - 27.8
     - 12
   * - model (nine runs)
     - 23.8
     - 15
   * - ring (six runs)
     - 24.3
     - 8
   * - divider
     - 13.0
     - 12
   * - supply
     - 5.2
     - 6
   * - drift
     - 2.9
     - 2
   * - pump, preset, regulator, prescaler
     - 9.5
     - 6
   * - logic
     - 0.5
     - 5 with the flow
   * - total
     - 148.7
     - 100

The run exceeds its budget of 100 CPU-minutes for one wire setting by about half. On a machine
with 2 cores one wire setting takes about 75 minutes of the 120 that CI has. The ring bench at ff
and 0 °C runs its deck twice, because its operating point needs gmin stepping there. The largest savings open
are a band table at the run's own temperature for the two loop benches, which today measure both
ends for the model's checks (about 2 CPU-minutes a run), and fewer points per band in the ring
bench.

Not built yet
-------------

The mismatch bench (prescaler_mismatch and static_phase_error_mismatch), the OpenROAD flow of the
controller and its rows, the run with every wire load doubled and the four planted faults are not
built yet. Three rows are open after three recorded attempts: calibration_coverage (level 0 at ff
for a calibration at 105 °C), regulator_rejection (39.7 dB at ss) and supply_fast_step (13.5 ps
at ss). signoff/pending lists each with its reason.
