giatileclock datasheet
======================

giatileclock is an integer-N PLL that clocks one tile of a many-core processor on ASAP7. A
three-stage inverter ring on a regulated supply is divided by N = 3P + S through a TSPC
divide-by-3/4 prescaler and TSPC program and swallow counters, compared with a 250 MHz reference
in a NAND-based tri-state PFD, and steered by a charge pump through a second-order passive filter.
The ring's supply (vreg) follows the control voltage through a five-transistor OTA and a PMOS pass
device, which also isolates the ring from the tile's supply. Eight switched-capacitor bands, decoded
to equal frequency ratios, set the range.

The design is pre-layout. Every figure in this datasheet comes from a schematic simulation, with
junction areas and estimated wire loads, in the sign-off run named beside it. No figure comes from
the phase-domain model yet, and none from an extracted layout.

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
vdd and are static while the loop runs.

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
   * - preset, sel_cal
     - in
     - while preset is high, vctrl and the filter's R1-C1 node are tied to vmid (sel_cal low) or
       to vcal = vmid + 50 mV (sel_cal high)
   * - band2 to band0
     - in
     - ring band, 0 slowest, 7 fastest
   * - icp2 to icp0
     - in
     - pump current, Icp = 5 µA × (code + 1) at the typical bias
   * - p2 to p0, s1, s0
     - in
     - program count P (3 to 6) and swallow count S (0 to 2)
   * - clk_out
     - out
     - output clock, full vdd swing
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
   * - Design Icp·K
     - 60 µA/V, by the pump code chosen for the measured K
   * - Regulator gain G = vreg/vctrl
     - about 1.01

Measured performance
--------------------

Every figure in this section comes from the schematic, in the sign-off run
``signoff run signoff/pll.toml`` (pll-w1, wire loads at 1) made at commit dd7ed1c. The bench that
printed each one is named in its table's title. Random jitter, supply-induced jitter, loop bandwidth,
phase margin and relock are not given, since the phase-domain model and the supply bench are not
built yet.

Closed loop, bench loop
~~~~~~~~~~~~~~~~~~~~~~~

Level 10 (N = 20, 5.0 GHz), every block on transistors, started at the measured lock vctrl with the
reference 100 ps ahead of the divider, 300 ns with trap and a 4 ps step cap.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - locked
     - 1
     - 1
     - 1
   * - static phase error (ps)
     - 2.22
     - 3.74
     - 1.75
   * - lock time, last exit from the 10 ps band (ns)
     - 36.7
     - 97.4
     - 72.3
   * - power of the core (mW)
     - 0.708
     - 0.630
     - 0.962
   * - band chosen
     - 6
     - 6
     - 4
   * - pump code chosen
     - 2
     - 3
     - 2
   * - lock vctrl (V)
     - 0.336
     - 0.333
     - 0.371
   * - K at the lock point (1/V)
     - 3.99
     - 3.05
     - 3.50
   * - CPU of the closed-loop run (s)
     - 596
     - 575
     - 621
   * - CPU of the whole bench (s)
     - 657
     - 640
     - 675

.. image:: plots/lock_tt.png

Ring, bench ring
~~~~~~~~~~~~~~~~

Ring, regulator, output buffer and bias together, clk_out into 20 fF and clk_div into the
prescaler, every band over vctrl = 0.20 to 0.50 V.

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
     - 0.572
     - 1.357
     - 0.388
     - 0.959
     - 0.822
     - 1.891
   * - highest frequency in the window (GHz)
     - 8.57
     - 9.35
     - 7.39
     - 8.09
     - 9.90
     - 10.75
   * - smallest band overlap (%)
     - 95.2
     - 87.1
     - 95.2
     - 87.2
     - 95.5
     - 87.8
   * - band 0 at mid-rail (GHz)
     - 1.99
     - 2.61
     - 1.37
     - 1.85
     - 2.88
     - 3.64
   * - band 7 at mid-rail (GHz)
     - 5.78
     - 7.30
     - 4.49
     - 5.87
     - 7.28
     - 8.91
   * - K at mid-rail, band 6 (1/V)
     - 4.07
     - 2.50
     - 4.75
     - 2.93
     - 3.58
     - 2.18
   * - clk_out duty cycle (%)
     - 49.6 to 50.2
     - 48.8 to 50.2
     - 49.4 to 49.8
     - 48.4 to 49.8
     - 49.9 to 50.6
     - 49.0 to 50.6
   * - ring and regulator current, band 7 at mid-rail (mA)
     - 0.75
     - 0.89
     - 0.58
     - 0.68
     - 0.99
     - 1.16

.. image:: plots/tuning_tt_0c.png

.. image:: plots/tuning_tt_105c.png

The bands step by 1.16 at every corner. The mid-rail band table moves by a factor of 2.7 between ss
at 0 °C and ff at 105 °C, which a search at mid-rail alone cannot cover: at ss and 0 °C band 7 reaches
only 4.49 GHz at mid-rail. The row calibration_coverage will judge this once the model exists.

Divider, benches prescaler and divider
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - Prescaler at 6.25 GHz, ss 0.665 V, 0 and 105 °C, loaded by its counters
     - 0 wrong periods of 68 and 67, both modes
   * - Divider, all eleven (P, S) pairs at 2.0 and 7.0 GHz, tt, ss, ff at 0 and 105 °C
     - 0 wrong periods of 44 at each, 11 pairs right

PFD and charge pump, bench pump
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - up/down overlap, inputs in phase (ps)
     - 49.3
     - 65.1
     - 40.0
   * - up and down current, code 3, mid-rail (µA)
     - 19.97 and 20.01
     - 16.23 and 16.27
     - 25.13 and 25.18
   * - largest up/down mismatch, 0.20 to 0.50 V (%)
     - 0.55
     - 2.11
     - 0.35
   * - pump current, code 0 and code 7 (µA)
     - 5.03 and 39.6
     - 4.11 and 32.2
     - 6.33 and 49.9
   * - static phase offset of PFD and pump (ps)
     - 1.65
     - 1.01
     - 1.50
   * - current into vctrl with the pump disabled (pA)
     - 13
     - 87
     - 17

The pump current follows the bias cell, whose current goes as (vdd/2)/R, so Icp·R1 holds over the
resistor spread and the code range shifts with the corner.

Regulator and preset, benches regulator and preset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - vreg/vctrl over 0.20 to 0.50 V
     - 1.013 to 1.017
     - 1.017 to 1.039
     - not run
   * - pass device margin to saturation (mV)
     - 86.5
     - 20.5
     - not run
   * - supply rejection at 1 MHz (dB)
     - 50.2
     - 45.8
     - not run
   * - vctrl to vreg bandwidth (MHz)
     - 353
     - 236
     - not run
   * - preset residual 20 ns after a 16 ns preset (mV)
     - not run
     - 0.57
     - 1.01
   * - preset supply current (mA)
     - not run
     - 1.82
     - 2.88
