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
with junction areas and estimated wire loads, once as estimated (wire = 1) and once with every
wire load doubled (wire = 2), which stands in for a drawn layout. Figures marked model come from the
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
     - 60 µA/V, by the code chosen for K at the predicted lock point (code = round(log1.2(7.2 per
       volt / K)))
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
and closed. Reset release to locked takes about 162 µs. A level change applies P and S at a
divider boundary, presets vctrl and C1 to vmid for 16 ns with the stored band and code, and
closes the loop again. The document Controller (pll_ctrl)
gives the sequences, the register map and the handshake.

Measured performance
--------------------

Every figure below comes from the two sign-off runs that ``make test`` makes side by side, at the
commit that the first line of the tables names: pll-w1 with the estimated wire loads (0.15 fF on
every net inside a block, 1 fF on every net between blocks) and pll-w2 with every wire load doubled.
Each cell gives the two runs' figures as pll-w1 / pll-w2. The tables were written by ``make
datasheet`` (scripts/datasheet.py) from the lines that the benches printed in those runs. Figures
of bench model are model figures on parameters that the bench measured on the schematic at the
same corner in the same run. The random jitter is a model estimate from simulated device noise and
sensitivities, since ngspice has no periodic noise analysis, with the reference taken as
noiseless. Every other figure is schematic. The results table of the README takes the worse of the
two runs for each row.

Bandwidth is the unity-gain crossover of the open-loop gain, and phase margin is taken there, with
the PFD's sampling delay, the regulator's measured transfer and the divider and PFD delays. Each
model figure is the extreme over the eleven levels, calibration at 0 or 105 °C with operation at
either, and the passives at the corner's values and at ×0.85 and ×1.15 of nominal. Relock is the
time from the boundary that applies N = 20 after level 6 (N = 16) until every later PFD error
stays under 20 ps, with the stored band and code, the worst of the same conditions. A level is
uncovered when the search rule refuses it or its lock point leaves the control window less 10 mV at
either temperature end. The closed-loop benches run every block on transistors from the measured
lock vctrl with the reference 100 ps ahead of the divider, with trap and a step of at most 4 ps and
a 50th of a ring period: level 10 for 200 ns after the step and level 0 for 30 reference cycles.
Their agreement figure is the largest difference between the model's and the transistors' PFD
error over the first 30 reference cycles, as a share of the step. Power is that of the whole locked
core at level 10, bench drivers excluded.

.. include:: measured.rst

Shifts between the two wire settings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Doubling every wire load slows the ring at mid-rail by 0.7% in band 0 up to 3.5% in band 7 (bench
ring), since the fixed bank and wire capacitance weighs most where the ring is fastest, so level
10's lock point moves 5 to 11 mV up the control window (bench loop). No band table, bandwidth, phase margin,
random jitter or power figure moves by more than 5%. The shifts that do are these:

* Relock at tt falls from 448 to 364 ns. At wire = 1 a calibration at 105 °C keeps band 4 for level
  10 with its lock point 62 mV above vmid at 0 °C, so the switch-over's mid-rail preset leaves the
  largest frequency error, and the passives at ×1.15 make the slowest loop. With the slower ring of
  wire = 2 band 5 is kept at both calibration temperatures, 19 mV above vmid. The worse figure is
  therefore the wire = 1 one.
* K at level 10's lock point at ss falls by 5.4% (2.72 to 2.58 per volt, bench loop): band 6 locks
  10 mV higher, where the ring tunes less steeply. The pump code is the same (6).
* Supply-induced jitter moves from 1.49 to 0.09 ps at tt, from 1.31 to 1.73 ps at ss and from 0.06
  to 0.23 ps at ff. It follows the settled sensitivity of clk_out to vdd at level 10's lock point,
  which the regulator's offset brings close to zero there, and which changes sign across the
  window (−0.60 and −0.04% per volt at tt). A few millivolts of lock point move it by a large
  share, while it stays under 2 ps against 30 ps.

The divider needed a mend at wire = 2 (design failure notes, Doubled wire loads), and the search
rule's pump code and lock-point prediction were changed for the bandwidth at ff, which the first
run at wire = 2 found over its limit. The figures above are those after the mends, at both wire
settings.

.. image:: plots/tuning_tt_0c.png

.. image:: plots/tuning_tt_105c.png

.. image:: plots/lock_tt.png

.. image:: plots/lock_low_tt.png

.. image:: plots/phase_noise_5g0_ss.png

The tuning curves and the lock transients at levels 10 and 0 show both runs (pll-w1 solid, pll-w2
dashed or labelled), and the phase noise by source is that of run pll-w2 at ss, 5.0 GHz (model
estimate). They were drawn by ``make plots`` (scripts/plots.py), and each names its runs and
commit.

Mismatch
~~~~~~~~

Bench mismatch gives every device of the prescaler, its counters, the PFD, the charge pump and the
bias cell its own threshold offset (10 mV sigma) from fixed seeds, and runs in both sign-off runs:
the prescaler at 6.25 GHz in both modes at ss, 0 and 105 °C, and the PFD and pump's static phase
error at tt, ss and ff. The document Mismatch gives the method, and the table above the figures.
The prescaler makes no wrong period over the seeds. The static phase error of the worst seed is
about 25 ps against the 10 ps stretch line, carried by the single wide devices of the pump's
current legs, and ``make mismatch-seeds`` with 32 seeds more found up to 71.5 ps (schematic).

Crossings
~~~~~~~~~

``make crossings`` runs each block's shortest bench at the crossings that the specification's
ranges allow (ss and 0 °C; ff, 105 °C and 0.665 V; ss transistors with passives ×0.85; ff
transistors with passives ×1.15), with every wire load doubled by default. The document Crossings
records the runs. The ring, prescaler, pump and preset meet every row there. The misses are listed
on signoff/pending under the key crossings with their figures: ring drift 10.41% at ff, 105 °C
and 0.665 V, the regulator's headroom and gain at ss and 0 °C, supply rejection at ff, 105 °C
and 0.665 V, and the fast supply step. The divider's miss at ss with passives ×0.85 and the two
benches that stopped at ss and 0 °C were mended.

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


CPU time
~~~~~~~~

Each bench prints its CPU seconds, and the table above gives each bench's total in each run. The
two runs share the machine's cores, four each on 8 cores. The budget is 100 CPU-minutes for each
wire setting, so that CI fits 120 minutes on a machine with 2 cores. It is missed: the runs at
commit f5f3760 took 119.7 and 116.5 CPU-minutes, 236.2 together, and the whole of ``.ci/run`` took
about 32 minutes on 8 cores. On 2 cores the runs alone would take about 118 minutes. The two
closed-loop benches take 37 and 19 CPU-minutes a wire setting, of which the transistor transients
are 31 to 33 and 14 to 15, at the step of at most 4 ps that R-4 sets; .options trials (sparse,
reltol, vntol and abstol) saved under 5% each and were not kept. The band table at the run's own
temperature in the loop benches, a ring bench of one transient per vctrl point and coverage runs
that measure only the points the judgement reads took one wire setting from 131.7 CPU-minutes
(run pll-w1 at commit 7a18507, alone on the machine) to 113.5 without the mismatch bench, which
adds 6.2.

Open items
----------

signoff/pending lists every row not met, each with its reason. After three recorded attempts
regulator_rejection (39.7 dB at ss at both wire settings) and supply_fast_step (13.37 ps at ss at
wire = 1 and 13.93 ps at wire = 2) stay open. The stretch row static_phase_error_mismatch is
missed (about 25 ps against 10 ps). The crossings' misses are listed under the key crossings. The OpenROAD
flow of the controller and its rows, and the four planted faults, are not built yet.
