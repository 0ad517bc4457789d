giatileclock datasheet
======================

giatileclock is an integer-N PLL that clocks one tile of a many-core processor on ASAP7. It
multiplies a 250 MHz reference by N = 10 to 20 to give 2.5 to 5.0 GHz in 250 MHz levels, from the
tile's own 0.7 V supply. A three-stage inverter ring on a regulated supply is divided by N = 3P + S
through a TSPC divide-by-3/4 prescaler and TSPC program and swallow counters, compared with the
reference in a NAND-based tri-state PFD, and steered by a charge pump through a second-order
passive filter. The ring's supply (vreg) follows the control voltage through a cascoded OTA and a
PMOS pass stack, which also isolates the ring from the tile's supply and carries an offset that
cancels most of the ring's drift with temperature. The OTA is compensated from vreg into its
cascode node, so a fast supply step stays off the pass device's gate, and a small bleed on vreg
keeps the pass gate clear of vdd at light load. Eight switched-capacitor bands, decoded to
equal frequency ratios, set the range. The controller pll_ctrl starts the loop, searches the bands
by counting the divider against the reference, keeps a band and a pump code for every level,
watches lock and changes level on request.

The IP has two parts, which the tile connects as given under Pins. The analog core is the SPICE
subcircuit pll_core in circuits/pll_core.sp with its leaf cells, and the controller pll_ctrl is
synthesisable SystemVerilog in rtl/pll_ctrl.sv.

The design is pre-layout. Figures marked schematic come from transistor simulations of the blocks,
with junction areas and estimated wire loads, once as estimated (wire = 1) and once with every
wire load doubled (wire = 2), which stands in for a drawn layout. Figures marked model come from the
phase-domain model, whose parameters the model bench measures on the same schematic at the same
corner in the same run. Random jitter is an estimate from simulated device noise and sensitivities,
since ngspice has no periodic noise analysis, and the reference is taken as noiseless. No figure
comes from an extracted layout.

Block diagram
-------------

::

                  up, dn                  vctrl                vreg
   ref --> [ PFD ] ----> [ charge pump ] --+--> [ regulator  ] ----> [ ring,     ] ---> [ output ] ---> clk_out
              ^                ^           |    [ 5T OTA and ]       [ 3 stages, ]      [ buffer ]
              |           icp, en_cp       |    [ PMOS pass  ]       [ 8 bands   ]          |
              |                            |          ^                    ^             clk_div
              |                    [ loop filter ]  en_reg             band[2:0]            |
              |                    [ R1, C1, C2  ]                                          v
              |                            ^                        [ TSPC 3/4 prescaler (TG), ]
              |                 preset to vmid or vcal              [ swallow and program      ]
              |                            |                        [ counters, N = 3P + S     ]
              |                    [ bias cell   ] <-- en_bias            ^              |
              |                                                          p, s            |
              |                                                                          |
              +-------------------------------- div_clk ---------------------------------+

                          +--------------------------------+
   ref_clk (250 MHz) --+->| ref                            |
                       |  |            pll_core            |---> clk_out
                       |  |  en_bias, en_reg, en_cp,       |
                       |  |  preset, sel_cal, cal_side,    |
                       |  |  band, icp, p, s       div_clk |---+
                       |  +--------------------------------+   |
                       |                  ^                    |
                       |                  | analog controls    |
                       |  +--------------------------------+   |
                       +->| ref_clk                div_clk |<--+
   rst_n ---------------->| rst_n                          |
   level, level_req ----->|            pll_ctrl            |---> locked, cal_error, ready
   cfg_we, cfg_addr, ---->| cfg_*                   cfg_*  |---> cfg_error, cfg_rdata
   cfg_wdata              +--------------------------------+

The bias cell also feeds the pump and the regulator their bias currents. The ring runs on vreg,
and the output buffer restores its swing to vdd for clk_out and for the prescaler (clk_div).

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
S, then divides by 3 for the remaining P − S prescaler cycles, so N = 4S + 3(P − S) = 3P + S. The
level registers are loaded with this plan at reset.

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

Every signal pin of both parts is a CMOS level from 0 to vdd. The controller is standard-cell logic
whose outputs drive the core's control pins directly, with no level shifter, so both parts run from
the same vdd. The ring runs on vreg, which is internal to the core.

Analog core (pll_core)
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 10 14 56

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 0.7 V ±5%
     - tile supply and ground, shared with pll_ctrl
   * - ref
     - in
     - 0 to vdd
     - 250 MHz reference, rising edges compared in the PFD
   * - en_bias, en_reg, en_cp
     - in
     - 0 to vdd
     - enable the bias cell, the regulator and the charge pump. With en_reg low the regulator
       holds its pass device off. With en_cp low the pump's currents flow through its dummy
       switches, and 12 to 80 pA of leakage reaches vctrl (bench pump, schematic).
   * - preset, sel_cal, cal_side
     - in
     - 0 to vdd
     - while preset is high, vctrl and the filter's R1-C1 node are tied to vmid (sel_cal low) or
       to vcal (sel_cal high), which lies 50 mV above vmid, or 50 mV below it with cal_side high
   * - band2 to band0
     - in
     - 0 to vdd
     - ring band, 0 slowest, 7 fastest
   * - icp2 to icp0
     - in
     - 0 to vdd
     - pump current, Icp0 × 1.2^code, with Icp0 8.09 µA at tt (bench pump, schematic)
   * - p2 to p0, s1, s0
     - in
     - 0 to vdd
     - program count P (3 to 6) and swallow count S (0 to 2). Loaded at the divider boundary, so
       they must not change while div_clk is high.
   * - clk_out
     - out
     - 0 to vdd
     - output clock, restored to full vdd swing, into 20 fF of tile clock
   * - div_clk
     - out
     - 0 to vdd
     - divider output, one prescaler cycle (three ring periods) wide, rising at the divider boundary
   * - inwin
     - out
     - 0 to vdd
     - lock window. The PFD samples dn at up's rising edge delayed and up at dn's rising edge
       delayed, so inwin is high when the up XOR dn pulse of the last reference cycle was
       narrower than the window, or absent, and low when it was wider. It changes shortly after
       the later rising edge and holds for the rest of the cycle, for two ref_clk flops in the
       controller. Window 13.2 to 15.1 ps at tt, 14.9 to 15.1 ps at ss and 13.3 to 15.3 ps at
       ff, over both signs of the error at 0 and 105 °C, and 17.0 to 19.1 ps at ss with wire
       loads doubled (bench pump, schematic, ``signoff sim signoff/pll.toml pump`` at each
       corner, and at ss with ``-D wire=2``, commit 634272b). The bench steps the skew by 2 ps a
       cycle, so each edge is known to ±1 ps.

Controller (pll_ctrl)
~~~~~~~~~~~~~~~~~~~~~

Most of pll_ctrl runs on the rising edge of ref_clk. div_clk clocks an edge counter on its rising
edge and the register that drives p and s on its falling edge, which ends the divider's load pulse.
The Reset column gives each output while rst_n is low.

.. list-table::
   :header-rows: 1
   :widths: 24 7 20 10 39

   * - Port
     - Dir
     - Clock domain
     - Reset
     - Meaning
   * - ref_clk
     - in
     - clock
     -
     - 250 MHz reference, the same net as the core's ref
   * - rst_n
     - in
     - asynchronous
     -
     - reset, active low, asserted at once and released through two flops of each clock
   * - level[3:0]
     - in
     - asynchronous
     -
     - requested level, 0 to 10, synchronised with two ref_clk flops. Must be stable before
       level_req rises and while it is high.
   * - level_req
     - in
     - asynchronous
     -
     - level request, a level signal from any clock, synchronised with three ref_clk flops
   * - cfg_we, cfg_addr[3:0], cfg_wdata[15:0]
     - in
     - ref_clk
     -
     - register write, sampled on the rising edge of ref_clk while cfg_we is high (Register map)
   * - div_clk
     - in
     - clock
     -
     - divider output from the core, at most 1.07 GHz during the band search
   * - inwin
     - in
     - asynchronous
     -
     - from the PFD's window sampler, high when the up XOR dn pulse of the last reference cycle was
       narrower than its reference delay (13 to 19 ps over the corners, bench pump); changes once a reference cycle, synchronised
       with two ref_clk flops
   * - band[2:0]
     - out
     - ref_clk
     - 0
     - ring band
   * - p[2:0], s[1:0]
     - out
     - div_clk, falling
     - 3, 1
     - program and swallow counts (N = 10 at reset)
   * - icp[2:0]
     - out
     - ref_clk
     - 0
     - pump-current code, 1.2 a step
   * - bias_en, reg_en, cp_en
     - out
     - ref_clk
     - 0
     - bias cell, regulator and charge pump enables
   * - preset
     - out
     - ref_clk
     - 1
     - ties vctrl and C1 to vmid, or to vcal with sel_cal
   * - sel_cal, cal_side
     - out
     - ref_clk
     - 0
     - select vcal, and put vcal below vmid in place of above it
   * - locked
     - out
     - ref_clk
     - 0
     - the loop is locked (Lock detector)
   * - cal_error
     - out
     - ref_clk
     - 0
     - the last level asked for (by request or at start-up) is not covered and was refused, or
       the loop on it could not be locked (Calibration error)
   * - cfg_error
     - out
     - ref_clk
     - 0
     - the last write was refused; set by a refused write, cleared by the next legal one
   * - cfg_rdata[15:0]
     - out
     - ref_clk
     - 0
     - the register that cfg_addr named at the last rising edge of ref_clk (Register map)
   * - ready
     - out
     - ref_clk
     - 0
     - answer to level_req (Level change)

The div_clk rate of 1.07 GHz is that of band 7 at the top of the control window at ff and 105 °C in
the first ring (10.7 GHz, divided by 10), as given in the architecture (section Logic). The present
ring reaches 10.33 GHz there (bench ring, run pll-w1, schematic). The paths between ref_clk and
div_clk are synchronisers (the edge count in Gray code through two flops on the falling edge of
ref_clk, and P and S with a toggle handshake) and need timing exceptions. The Gray count and the
staged P and S are each held to one div_clk period at 1.07 GHz (934.6 ps) of data path, and the
handshake toggles to one reference period. The document Controller (pll_ctrl) lists each crossing.

Connections
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - pll_ctrl
     - pll_core
   * - ref_clk
     - ref
   * - div_clk
     - div_clk
   * - bias_en, reg_en, cp_en
     - en_bias, en_reg, en_cp
   * - preset, sel_cal, cal_side
     - preset, sel_cal, cal_side
   * - band[2], band[1], band[0]
     - band2, band1, band0
   * - icp[2], icp[1], icp[0]
     - icp2, icp1, icp0
   * - p[2], p[1], p[0], s[1], s[0]
     - p2, p1, p0, s1, s0
   * - inwin
     - the output of the window sampler beside the PFD

The tile drives vdd, vss, ref_clk, rst_n, level, level_req and the cfg port, and takes clk_out,
locked, cal_error, cfg_error, cfg_rdata and ready. No netlist of the whole IP exists. The transistor benches set the
core's control pins from the bench, and the logic bench runs pll_ctrl around a behavioural loop, so
the two parts have not been simulated together.

Register map
------------

pll_ctrl holds one 16-bit register for each level, written and read through the cfg port. Every
field reads back on cfg_rdata, including the band and icp that a search has filled, so a tile can
save its calibration and write it back later. cfg_rdata is registered on ref_clk and shows the
register that cfg_addr named at the last rising edge, so a new address, or a register that a write
has just changed, appears one cycle after the edge that took it.

.. list-table::
   :header-rows: 1

   * - cfg_addr
     - Register
     - Reset value
   * - 0 to 10
     - level register of that level
     - the level's N, P and S from the frequency plan, band 0, icp 0
   * - 11 to 15
     - none
     - read as 0; every write is refused

.. list-table:: Level register fields
   :header-rows: 1

   * - Bits
     - Field
     - Reset value
     - Meaning
   * - 15:11
     - N
     - 10 + level
     - division ratio, checked against P and S on a write
   * - 10:8
     - P
     - N / 3, from the frequency plan
     - program count, 3 to 6
   * - 7:6
     - S
     - N mod 3, from the frequency plan
     - swallow count, 0 to 2
   * - 5:3
     - band
     - 0
     - ring band used at this level
   * - 2:0
     - icp
     - 0
     - pump-current code used at this level

.. list-table:: Reset values
   :header-rows: 1

   * - cfg_addr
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
   * - Value
     - 0x5340
     - 0x5B80
     - 0x6400
     - 0x6C40
     - 0x7480
     - 0x7D00
     - 0x8540
     - 0x8D80
     - 0x9600
     - 0x9E40
     - 0xA680

A write is refused unless cfg_addr ≤ 10, N = 3P + S, 3 ≤ P ≤ 6, S ≤ 2 and 10 ≤ N ≤ 20. A refused
write changes no register and sets cfg_error, and the next legal write clears it. cfg_we is sampled
on every rising edge of ref_clk, so a write held for several cycles is taken once a cycle. A legal
write replaces the whole
register and marks its level covered, since it carries its own band and code. It takes effect at
the next switch-over to its level, so a write to the level in use is applied by requesting that
level again.

The band search targets the N held in the register of each level it computes. It replaces the band
and icp of every level it accepts, keeping N, P and S, and clears the coverage of every level it
refuses. The start-up search computes every level, and a search after loss of lock computes the
level in use. A legal write wins over the search: the search leaves alone the register and the
coverage of every level written since it began, and for the start-up search since reset, so a saved
calibration can be written back at any time after reset. A search after loss of lock recomputes the
level in use unless that level is written again while it runs. Coverage is cleared by reset.

Operation
---------

Every time below is given in reference cycles, as set by the constants of rtl/pll_ctrl.sv, and in
time at 250 MHz (4 ns a cycle). Where a step waits for the loop or for div_clk, the table says so.

Start-up
~~~~~~~~

After reset release pll_ctrl enables the bias cell and then the regulator, counts div_clk in every
band at three preset levels with the divider at N = 10, computes a band and a pump code for every
level, and closes the loop on the level that level[3:0] names when the arithmetic ends. The level
must be covered (Calibration error).

.. list-table::
   :header-rows: 1
   :widths: 18 40 24 18

   * - Step
     - Outputs
     - Reference cycles
     - Time
   * - reset release
     - rst_n through two ref_clk flops
     - 2
     - 8 ns
   * - bias
     - bias_en high, preset high at vmid
     - 64 (BIAS_WAIT)
     - 256 ns
   * - regulator
     - reg_en high, waiting for vreg to settle
     - 256 (VREG_WAIT)
     - 1.024 µs
   * - divider at N = 10
     - P = 3, S = 1 staged and taken on a falling edge of div_clk
     - until taken, at most 256 (ACK_TIMEOUT + 1)
     - at most 1.024 µs
   * - band counts
     - band 0 to 7 in turn, each at vmid, at vcal above (sel_cal) and at vcal below (sel_cal and
       cal_side), pump off. Each point settles for 32 cycles (SETTLE) and is counted over 1024
       (CAL_WINDOW).
     - 24 × 1056 = 25 344
     - 101.4 µs
   * - arithmetic
     - after each band's counts, sel_cal low and band on the next band
     - 15 950 to 19 184 in all
     - 63.8 to 76.7 µs
   * - close
     - the level's P and S staged and taken, then band and icp set and cp_en high, with preset at
       vmid
     - 32 (COLD_PRESET_CYCLES) after P and S are taken
     - 128 ns
   * - acquisition
     - preset low, lock detector running
     - at least 16 (LOCK_CYCLES) after inwin is synchronised, set by the loop
     - at least 64 ns

The arithmetic time is counted from the controller's state machine, for every band counted and
every level accepted. The search runs band by band: each band's two secants, and then that band
judged for all eleven levels, before the next band is counted. One shared serial unit makes every
product and quotient, 22 cycles for a division alone and 42 for a product divided. A band takes
1 936 cycles, and each time a band becomes a level's nearest accepted band its pump code takes 42
more, once to eight times a level. Reset release to the closed loop therefore takes about 41 700
to 44 900 reference cycles (167 to 180 µs). Lock then takes as long as the loop needs to settle
into the PFD's window. In the logic bench's case startup_every_level, with the pump's static phase
error of +9.03 ps, locked rose 171.0 µs after reset release (RTL with the behavioural loop at tt,
``signoff sim signoff/pll_ctrl.toml logic`` at commit f3715e6).

The band counts and the choice of band and code follow the band search model (model.search) bit
for bit. From the three counts of each band the controller predicts each band's lock vctrl for
every level, with a slope linear in vctrl through the two secants (at 25 mV either side of vmid),
and keeps the band whose lock point lies nearest 20 mV above vmid, the lower band on a tie. A
level is accepted when that lock point lies from 130 mV below vmid to 100 mV above it. Its pump
code comes from the slope at that point, so that Icp·K lands near its design value of 60 µA/V. A
band with a zero count (a ring that did not run) is skipped. The document Controller (pll_ctrl)
gives the fixed-point arithmetic.

The pump is enabled at the start of the closing preset, 128 ns before preset falls, so that its
currents have settled when the loop closes.

Level change
~~~~~~~~~~~~

A level change is a four-phase handshake. The tile sets level, raises level_req and holds both
until ready rises, then drops level_req, and ready falls 3 to 4 cycles after level_req falls. If
the level is covered, pll_ctrl clears locked and runs the switch-over below, and ready rises when
the loop is closed on the new level. If it is not covered (or is above 10), cal_error rises and
ready rises with it, 3 to 4 cycles after level_req, and the loop stays on its level. The next
accepted request clears cal_error. A request that arrives during the start-up or a search is
served when the loop is next closed.

.. list-table::
   :header-rows: 1
   :widths: 52 26 22

   * - Step
     - Reference cycles
     - Time
   * - level_req through three ref_clk flops, request taken, locked low
     - 3 to 4
     - 12 to 16 ns
   * - new P and S staged
     - 1
     - 4 ns
   * - P and S taken on the third falling edge of div_clk, acknowledged through two ref_clk flops
     - 2 to 3 div_clk periods, then 2 to 3
     - 16 to 24 ns with div_clk at 250 MHz (loop locked)
   * - band and icp switched, vctrl and C1 preset to vmid, pump kept on
     - 4 (PRESET_CYCLES)
     - 16 ns
   * - preset low, ready high, lock detector restarted
     -
     -
   * - locked high after 16 cycles in the PFD's window, inwin synchronised with two flops
     - at least 18, set by the loop
     - at least 72 ns

P and S change on a falling edge of div_clk, at the end of the load pulse, and hold through the
whole count that follows, so the divider loads them at its next boundary, never loads a code that is
moving and gives no short div_clk period. In the logic bench the preset began 43 to 44 ns after
level_req rose, between levels 6 and 10 both ways (run logic at commit d85c16c, RTL with the
behavioural loop), against 12 ns of switch-over in the relock budget of the architecture (section
Budgets). The relock row is judged on the model from the divider boundary that applies the new N.
The model starts the preset at the first reference edge after that boundary, with the pump off for
its first two cycles, while pll_ctrl starts it once the acknowledge of P and S has returned, with
the pump on.

Lock detector
~~~~~~~~~~~~~

While the loop is closed pll_ctrl accumulates the count error, the div_clk edges read into the
ref_clk domain less the reference cycles, every cycle from the end of the preset. The count is read
on the falling edge of ref_clk, about 2 ns from the rising edge of div_clk in lock, so a locked
loop's reads are exact. locked rises after 16 consecutive reference cycles (LOCK_CYCLES) with the
synchronised inwin high and the count error within one edge, once inwin has been low at least
once since the preset began. Once locked is high, a count error of one edge in either direction,
or inwin low for 16 consecutive cycles, is loss of lock. A drift of half a reference period
(2 ns) gives one edge of error, so the count alone sees a ring 0.1% off frequency within 500
cycles (2 µs), and the window sees a drift of 1 ps a cycle within about 40 cycles. A switch-over
clears locked, so loss of lock is disarmed until the new level has locked. A loop that has not
locked 2048 cycles (LOCK_TIMEOUT, 8.192 µs) after the preset ends is searched again, as after a
loss of lock. Before lock, a count error of two edges restarts the 16 cycles, since the
acquisition may slip whole cycles.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - level_req to locked, levels 16 to 20 and 20 to 16 with stored bands, the slow corner's loop
       with the pump's static offset (locked_after_switch_ns)
     - 571.0 ns (16 to 20) and 539.0 ns (20 to 16)
   * - level_req to locked, levels 6 to 10 and 10 to 6, tt
     - 329 and 369 ns
   * - locked falling after the ring is railed 0.2% fast and 0.2% slow
     - 88 and 80 ns
   * - locked falling after the ring is railed 1.5% fast and 1.5% slow
     - 80 and 76 ns
   * - locked falling after the ring is railed 0.04% and 0.01% fast
     - 120 and 244 ns
   * - the same with inwin stuck high, by the count alone, ring 0.2%, 0.04% and 0.01% fast
     - 1016, 5020 and 20 040 ns
   * - reset release to cal_error with the static offset outside the window (+24.9 ps)
     - 288.8 µs

These figures come from the logic bench at commit f3715e6 (``signoff sim signoff/pll_ctrl.toml
logic``), the RTL around the logic bench's behavioural loop. The slow corner's loop takes its
parameters from run pll-w2 at commit 6307d77 (ss, 105 °C, schematic block benches), as the
document Controller (pll_ctrl) lists them. The PFD's window is taken there as 14.04 ps, the
narrowest that bench pump gives over run pll-w2's corners, and the relock and start-up cases carry
a static phase error of +9.03 ps, the worst of that run's mismatch seeds 1 to 8 (clean-clone CI at
commit ee1b732, schematic). Of the two wire settings this pair leaves the least margin to the
window's edge. Seeds 9 to 40 reach +12.61 ps at ss and 105 °C, with which relock takes 631 ns; that
case stands on the pending list.

Modes and status outputs
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 16 8 9 8 21 38

   * - Mode
     - locked
     - cal_error
     - ready
     - Analog controls
     - clk_out
   * - reset (rst_n low)
     - 0
     - 0
     - 0
     - every enable low, preset high, band 0, icp 0, N = 10
     - regulator off
   * - start-up wait
     - 0
     - 0
     - 0
     - bias_en, then reg_en high, preset at vmid
     - band 0 at vmid once vreg rises
   * - band search
     - 0
     - 0
     - 0
     - preset at vmid or vcal, cp_en low, N = 10, band 0 to 7
     - each band's frequency at the three preset levels, not the requested one
   * - closing and acquisition
     - 0
     - held
     - held
     - cp_en high, preset for 32 cycles then low
     - settling to the level's frequency
   * - locked
     - 1
     - held
     - per handshake
     - cp_en high, preset low
     - the level's frequency, N × 250 MHz
   * - switch-over
     - 0
     - 0
     - 1 when the preset falls
     - cp_en high, preset for 4 cycles
     - moving from the old level to the new
   * - request for an uncovered level
     - held
     - 1
     - 1 at once
     - unchanged
     - unchanged, on the level in use
   * - loss of lock and re-search
     - 0
     - held
     - held
     - cp_en low, preset high, as the band search
     - as the band search
   * - calibration error, loop open
     - 0
     - 1
     - held
     - cp_en low, preset at vmid, band 7, N = 10
     - band 7 at vmid, not a level
   * - calibration error, window never fell (PFD fault)
     - 0
     - 1
     - held
     - cp_en high, preset low, the level's codes
     - the loop closed on the level, not judged

Held means unchanged from the mode before. clk_out is at the requested frequency only while locked
is high. During a search it runs in every band at the preset levels, well above 5.0 GHz in the
upper bands (band 7 runs 8.50 GHz at mid-rail at ff and 105 °C, bench ring, run pll-w1,
schematic), so the tile must gate clk_out with locked.

Loss of lock and re-search
~~~~~~~~~~~~~~~~~~~~~~~~~~

Loss of lock, or a loop that has not locked within 2048 cycles, clears locked, turns the pump off,
presets vctrl to vmid and starts the band search again for the level in use. Every band is counted
anew (25 344 cycles, 101.4 µs), only that level's band and code are recomputed (about 1 900
cycles, 7.6 µs, counted from the state machine as above), and the loop is closed on it with the
32-cycle preset. If the search keeps a new band for the level, locked rises again by the lock
detector's rule, and no other output shows that a search took place. If it refuses the level, or
keeps the band already in use, which a new search cannot mend, the controller enters the
calibration error below. A loop whose static phase error lies outside the PFD's window therefore
gets one repeated search after the time-out and then cal_error.

Calibration error
~~~~~~~~~~~~~~~~~

A level is covered when the band search has accepted it or a legal write has filled its register.
A level that no band covers sets cal_error and is never entered. At start-up, or after a re-search
that refuses the level in use or keeps its band, the loop stays open. Preset holds vctrl at vmid with the pump off,
the ring stays in band 7 and the divider at N = 10, and locked stays low. A request for a covered
level, or a legal write followed by a request for its level, then closes the loop and clears
cal_error. While the loop runs, a request for an uncovered level only sets cal_error and answers
with ready, and the loop stays on the level in use.

cal_error also rises in place of locked when inwin has stayed high from the start of a preset to
the 16th cycle that would assert locked, as a window sampler stuck high does. The loop then stays
closed on the level, locked stays low, and no search starts. A request clears cal_error as above.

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
     - 1.04 to 1.07 at ss, 1.14 to 1.15 at tt, over vctrl = 0.20 to 0.50 V (bench regulator,
       schematic)

Measured performance
--------------------

Unless a subsection names another run, every figure below comes from the two sign-off runs that
``make test`` makes side by side, at the commit that the first line of the tables names: pll-w1 with
the estimated wire loads (0.15 fF on every net inside a block, 1 fF on every net between blocks) and
pll-w2 with every wire load doubled. Each cell gives the two runs' figures as pll-w1 / pll-w2. The
tables were written by ``make datasheet`` (scripts/datasheet.py) from the lines that the benches
printed in those runs. Figures of bench model are model figures on parameters that the bench
measured on the schematic at the same corner in the same run. The random jitter is a model estimate
from simulated device noise and sensitivities, since ngspice has no periodic noise analysis, with
the reference taken as noiseless. Every other figure is schematic. The results table of the README
takes the worse of the two runs for each row.

Bandwidth is the unity-gain crossover of the open-loop gain, and phase margin is taken there, with
the PFD's sampling delay, the regulator's measured transfer and the divider and PFD delays. Each
model figure is the extreme over the eleven levels, calibration at 0 or 105 °C with operation at
either, and the passives at the corner's values and at ×0.85 and ×1.15 of nominal. Relock is the
time from the boundary that applies N = 20 after level 6 (N = 16) until every later PFD error
stays under 20 ps, with the stored band and code, the worst of the same conditions. A level is
uncovered when the search rule refuses it or its lock point leaves the control window less 10 mV at
either temperature end. The bench loop runs every block on transistors from the measured lock vctrl
with the reference 100 ps ahead of the divider, with trap and a step of at most 4 ps and a 50th of
a ring period. It measures the bias, the band table at the run's temperature, the filter and the
PFD's up/dn overlap once, and then closes the loop at level 10 and at level 0, each from its own
lock point, pump currents and regulator transfer. Level 10
runs 174 ns after the step. That is the slowest lock seen (84 ns at ff) with five reference cycles
of margin, followed by 16 cycles in which lock must hold, as many as the controller's lock
detector counts. The loop is locked when the PFD error of each of those last 16 cycles lies within
10 ps of their mean, the mean is under 50 ps and every divider period is within 1 ps of the
reference period. Level 0 runs 30 reference cycles. The agreement figure of each level is the
largest difference between the model's and the transistors' PFD error over the first 30 reference
cycles, as a share of the step. Power is that of the whole locked core at level 10 over its last 10
cycles, bench drivers excluded. The runs at commit 1ddd09a in the tables below were made with
level 0 in a bench of its own (loop_low) and level 10 run 200 ns after the step and judged over its
last 20 cycles.

Level 10 keeps its fixed end because its error is still settling there. After the step the PFD
error overshoots to about −9 ps at tt and −11 ps at ff and returns through the filter's zero
(R1·C1 about 80 ns), so the static phase error, the mean of the last 16 errors, reads the tail of
the step response, and the lock time depends on that mean. The table gives the figures that the
bench's own measurements read from its level-10 waveform cut at earlier ends (schematic, runs of
``signoff sim signoff/pll.toml loop --corner tt -j 1`` and ``--corner ff`` at commit e814b6e). The
last row is the run's own end, 174 ns after the step.

.. list-table::
   :header-rows: 1

   * - End (cycles after the step)
     - Static phase error at tt (ps)
     - Static phase error at ff (ps)
     - Lock time at ff (ns)
   * - 29.5, just past the last compared edge
     - 5.949
     - 5.757, not locked
     - 23.70
   * - 33.5
     - 4.628
     - 3.560, not locked
     - 23.70
   * - 34.5
     - 4.317
     - 3.106
     - 23.70
   * - 41.5
     - 2.413
     - 0.849
     - 23.70
   * - 42.5
     - 2.181
     - 0.639
     - 55.68
   * - 43.5
     - 1.956
     - 0.444
     - 59.68

The lock time at tt (23.92 ns) and the inwin count (0) read the same at every end from 29.5 cycles,
and the power over the last 10 cycles reads the same to 0.02% (1.0778 to 1.0779 mW at tt, 1.4302
to 1.4304 mW at ff). A trial at commit 5e8e806 ended the run at the model's own lock instead, the
last model edge outside 10 ps of its settled error, with the same margin, hold and read of inwin
after it. With edges counted from 0 at the step, the model locks at edge 19 at tt and 23 at ff, so
the run would end 41.5 cycles after the step at tt and 45.5 at ff, two cycles shorter and two
longer than now. Its run at tt (same command) read a static phase error of 2.4131 ps against
1.9564, every other figure the same, and its waveform matched the full run's point for point up to
its last point. Level 0 keeps its 30 compared cycles too, since its largest difference from the
model falls at edge 23 at tt and 19 at ff.

.. include:: measured.rst

Shifts between the two wire settings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Doubling every wire load slows the ring at mid-rail by 0.7% in band 0 up to 3.5% in band 7 (bench
ring), since the fixed bank and wire capacitance weighs most where the ring is fastest, so level
10's lock point moves 5 to 11 mV up the control window (bench loop). No band table, bandwidth, phase
margin, random jitter or power figure moves by more than 5%. The shifts that do are these:

* Relock at tt falls from 448 to 364 ns. At wire = 1 a calibration at 105 °C keeps band 4 for level
  10 with its lock point 62 mV above vmid at 0 °C, so the switch-over's mid-rail preset leaves the
  largest frequency error, and the passives at ×1.15 make the slowest loop. With the slower ring of
  wire = 2 band 5 is kept at both calibration temperatures, 19 mV above vmid. The worse figure is
  therefore the wire = 1 one.
* K at level 10's lock point at ss falls by 5.4% (2.72 to 2.58 per volt, bench loop): band 6 locks
  10 mV higher, where the ring tunes less steeply. The pump code is the same (6).
* Supply-induced jitter moves from 6.21 to 6.25 ps at tt, from 7.19 to 7.44 ps at ss and from 4.73
  to 5.80 ps at ff, mostly through the output buffer's share, which grows by 12 to 24%. These are
  figures of the model as it stood at commit 1ddd09a, without the divider's term and with
  sensitivities fitted before the regulator's bias filter had settled (Supply-induced jitter).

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
The prescaler makes no wrong period over the seeds. With the pump's current legs built as stacks
(six nmos_lvt for down, four pmos_lvt for up), the static phase error of the worst of seeds 1 to
8 is +6.82 ps at tt against the 10 ps stretch line (schematic, ``signoff sim signoff/pll.toml
mismatch --corner tt -j 1`` at commit b96f930). The single wide devices of the earlier legs gave
about 25 ps, and ``make mismatch-seeds`` with 32 seeds more found up to 71.5 ps on them; those
seeds have not been run on the stacks.

Crossings
~~~~~~~~~

``make crossings`` runs each block's shortest bench at the crossings that the specification's
ranges allow (ss and 0 °C; ff, 105 °C and 0.665 V; ss transistors with passives ×0.85; ff
transistors with passives ×1.15), with every wire load doubled by default. The document Crossings
records the runs. The prescaler, divider, pump and preset meet every row there. The misses of the
ring drift, the regulator and the fast supply step are given with their figures under Limitations.
The divider's miss at ss with passives ×0.85 and the two benches that stopped at ss and 0 °C were
mended.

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

Random jitter estimate
----------------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the random
jitter (rows jitter_2g5 and jitter_5g0, and their stretch rows) is a model estimate from simulated
device noise and sensitivities. The model bench makes it at ss, at the lock points of 2.5 and
5.0 GHz that the band search keeps, in both sign-off runs.

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Source
     - Simulated on the schematic
     - Reaches the output phase
   * - ring
     - .noise of every ring device at 16 frozen points of the settled cycle, with vreg held
       noiseless, and the ring's impulse sensitivity from charge kicks on the running ring at 24
       phases of its cycle in one transient
     - as the ring's free-running phase noise, through the loop's error transfer
   * - regulator
     - .noise at vreg at the lock point, with the bias and OTA noise in, the ring and buffer
       standing as the resistor that draws their mean current
     - through K·f_out and the error transfer
   * - R1
     - 4kT·R1 at the corner's temperature
     - through the filter, the regulator and the error transfer
   * - pump
     - .noise of the output current with up and dn both on, bias noise in, times the fraction of
       the reference period for which both are on
     - through the filter, the regulator and the error transfer

The reference is taken as noiseless, and the PFD, the divider and the output buffer add no noise
in the estimate. The loop is that of the lock point as measured (band, vctrl and pump code) with
the corner's passives. The summed phase noise is integrated from 10 kHz to 100 MHz, and the rms
jitter is σ_φ/(2π f_out), given in all and for each source in the table Random jitter at ss above.
The document Phase-domain model gives the transfers. Supply-induced jitter is not estimated in
this way (next section).

Supply-induced jitter
---------------------

Row supply_jitter is the model's peak-to-peak clk_out time error for a 10 mV, 1 MHz sine on vdd at
5.0 GHz, at level 10 in the condition of lowest bandwidth. It has three parts. The ring's frequency
follows vdd through the regulator's rejection, and the loop high-passes the phase that this builds
(the loop's part). The output buffer's delay from the ring node n1 to clk_out follows vdd and
reaches clk_out directly (the buffer's part). The delay from n1 through the buffer's clk_div path
and the divider to div_clk also follows vdd, and the loop, which holds div_clk on the reference,
moves clk_out by that change with the opposite sign through its closed-loop transfer, which is
close to 1 at 1 MHz (the divider's part). Both delays fall as vdd rises, so the divider's part
works against the buffer's. The buffer's and divider's parts are added with their signs and
phases, and the loop's part, a quarter cycle away from them, is added in size, which bounds the sum
at any phase. The document Phase-domain model gives the equations.

The model bench measures the three sensitivities on the schematic at the corner, at three lock
points (2.5 GHz, 5.0 GHz and vmid + 100 mV in the 5.0 GHz band), each from a run at vdd and one
held at vdd + 10 mV from its own operating point, with the whole divider on clk_div. The ring's
fractional frequency change is taken from n1. The slowest pole of the supply path is the
regulator's bias filter, about 25 ns at ss, which a run held at the other supply does not need to
settle. The ring's change is taken at the point where it is largest, and the two delay changes
together from the point where they differ most. The supply bench (document Supply sensitivity)
runs the same deck, with the prescaler alone on clk_div, for rows supply_step and
supply_fast_step, with runs held 10 mV above and below vdd for the settled shift of clk_out and
10 mV steps over 8.5 ns for the fast-step time error.

The figures below are those of the model bench in the clean-clone CI at commit 71618c2 (runs
pll-w1 and pll-w2, model on schematic sensitivities), whose regulator carries the cascode
compensation and the 120-fin bleed.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - tt, pll-w2
   * - ring df/f, largest (% per volt)
     - −3.37
     - −3.06
     - −2.77
     - −3.28
   * - buffer and divider delay change (ps/V)
     - −76, −121
     - −112, −175
     - −60, −4
     - −81, −159
   * - loop's part (ps)
     - 8.44
     - 6.15
     - 5.80
     - 8.79
   * - buffer's part (ps)
     - −1.51
     - −2.24
     - −1.20
     - −1.62
   * - divider's part (ps)
     - +2.59
     - +3.69
     - +0.09
     - +3.39
   * - supply_jitter, limit 30 (ps peak-to-peak)
     - 9.52
     - 7.61
     - 6.91
     - 10.56
   * - CPU time of the model bench at the corner (s)
     - 471.9
     - 591.6
     - 495.6
     - 462.1

The divider's part outweighs the buffer's except at ff, where the two delay changes come from the
2.5 GHz point (−60.0 and −4.4 ps/V), at which they differ most. The loop's part is the largest, and the row has
about three times its value to spare.

Limitations
-----------

The design is pre-layout. The analog core has no drawn layout, no figure comes from an extracted
netlist, and the doubled wire loads of run pll-w2 stand in for a layout's parasitics. The controller
and the core have not been simulated together (Connections), and the switch-over (Level change)
takes longer than its line in the relock budget of the architecture (section Budgets).

signoff/pending lists every row that is not met, each with its reason. At commit 71618c2, the
commit of the clean-clone CI runs whose figures are given above, every row of the locked corners
is met in both runs except the fractional mode's, which is not built yet (frac_jitter_2g5,
frac_jitter_5g0, frac_relock and frac_lock_tt, and the stretch row frac_spur, not measured).

supply_fast_step and regulator_rejection, long open, are met by the regulator's cascode
compensation beside a 120-fin bleed on vreg (Design failures, Fast supply step, eleventh attempt):
3.84 ps at worst (pll-w2, ss, 105 °C) against 10 ps, and 42.1 dB at worst (pll-w1, ss, 105 °C)
against 40 dB. The same regulator had stopped the model bench at ff in the clean-clone CI at commit
c67b3a4, on a band curve at 0 °C, and band curves at ff and 0 °C now step at most 4 ps.

The stretch row static_phase_error_mismatch, missed on the single-leg pump, is met on the stacked
pump: 6.82 ps in pll-w1 and 9.03 ps in pll-w2, both at tt (worst of seeds 1 to 8).

The crossings of the specification's ranges (Crossings) miss these rows, listed in signoff/pending
under the key crossings. Every figure is schematic.

.. list-table::
   :header-rows: 1
   :widths: 20 14 30 36

   * - Row
     - Limit
     - Figure
     - Run
   * - ring_drift
     - at most 10 %
     - 10.29 % at ff_hot_low
     - crossings-w2 (10.3 % in crossings-w1), commit ba3742b
   * - regulator_gain_high
     - at most 1.2
     - 1.215 at ss_cold and at ff_passives_high, vctrl = 0.20 V
     - crossings-w2 and crossings-w1, commit ba3742b
   * - regulator_saturation
     - at least 0 mV
     - −7.4 mV at ss_cold, vctrl = 0.50 V
     - crossings-w2 and crossings-w1, commit ba3742b
   * - regulator_rejection
     - at least 40 dB
     - 39.6 dB at ff_hot_low, 1 MHz, vctrl = 0.20 V
     - crossings-w2 and crossings-w1, commit ba3742b

The table's figures are those of the regulator in the design. supply_fast_step is met at all four
crossings at both wire settings (2.50 to 5.36 ps with wire loads at 1, supply bench alone at each
crossing at commit f047080, and 3.24 to 5.43 ps with wire loads doubled at commit 8f0575e,
schematic; Crossings). The attempts on the rows above are in Design failures (Regulator at the
crossings, and Regulator compensation and rejection for the rejection), three or more on each row.
The pair's offset, which falls with temperature by design so that vreg cancels most of the ring's
drift, adds to vctrl, so vreg/vctrl at the foot of the window spreads over temperature, and the
rows regulator_gain_high and ring_drift pull the regulator's gain in opposite directions.

CPU budget
~~~~~~~~~~

Each bench prints its CPU seconds, and the table CPU time under Measured performance gives each
bench's total in each run. CI runs pll-w1, pll-w2 and pll_ctrl side by side
(scripts/signoff_runs.sh), the two analog runs sharing every core and pll_ctrl's one layout build
beside them. The architecture's budget (Budgets) gives each analog run 95 CPU-minutes, pll_ctrl 10
and all of CI 200, so that CI fits 120 minutes on a machine with 2 cores, and scripts/cpu.py prints
every run against its line at the end of CI. In the clean-clone CI at commit 71618c2 the benches
took 226.9 CPU-minutes in pll-w1, 223.5 in pll-w2 and 18.8 in pll_ctrl, 469.2 together, and every
line was missed. These figures include the planted faults' reruns (25.0, 24.6 and 1.6
CPU-minutes). CI's nine processes had the 8 cores to themselves apart from three helpers that
edited files and ran short Python tests (load average 8 to 10.6), and the whole of ``.ci/run``
took 75 minutes. Per analog run the lines were:

.. list-table::
   :header-rows: 1

   * - Bench
     - pll-w1 (CPU-minutes)
     - pll-w2 (CPU-minutes)
     - Largest parts
   * - loop
     - 76.1
     - 74.3
     - the closed loops at levels 10 and 0, 1439 to 1567 s a corner in all
   * - model
     - 31.8
     - 31.1
     - 462 to 592 s a corner, of which the held supply runs 214 to 243 s
   * - pump
     - 29.4
     - 28.8
     - the two lock-window runs
   * - faults
     - 25.0
     - 24.6
     - the model bench's rerun for the loop filter fault
   * - mismatch
     - 16.5
     - 17.0
     - the ff run, 420 s
   * - supply
     - 13.9
     - 14.1
     - 259 to 296 s a corner
   * - divider
     - 13.3
     - 12.9
     - the four counting runs of each temperature
   * - ring
     - 11.3
     - 11.0
     - one staircase a vctrl column, 107 to 121 s a run
   * - drift, preset, regulator, prescaler
     - 3.0, 2.9, 2.0, 1.8
     - 3.0, 3.0, 1.8, 1.8
     -

The supply bench and the model's supply sensitivities now take every settled figure from runs held
10 mV above and below vdd from their own operating point, and end the step runs after the
fast-step span (document Supply sensitivity). That took the supply bench from 557.4 to 248.7 CPU-s
at tt and the model bench's supply runs from 738.6 to 239.7 CPU-s at tt, with every verdict the
same and the fast-step figure within 1.1% (commit dfa69ca against e814b6e, ``signoff sim
signoff/pll.toml BENCH --corner tt -j 1``, schematic). Before that change, with the settled figures
fitted 75 ns after the step, the two benches had cost about 90 CPU-minutes more in each analog run
once the model's fault rerun is counted, and CI did not finish within 120 minutes.

- At commit 1ddd09a, in each analog run the two closed-loop benches took 40 to 41 and 26 to 27 CPU-minutes, most of
  it in the transistor transients at the step of at most 4 ps that R-4 sets, the model bench about
  22 and the divider bench 16. Trials of .options (sparse, reltol, vntol and abstol) saved under 5%
  each and were not kept.
- At that commit, in pll_ctrl the flow bench took 14.7 CPU-minutes, 13.0 of them (781.5 CPU-seconds) in the layout build on
  one thread, most of that in detailed routing of 5 287 placed cells, and the logic bench 1.3. The
  controller was rewritten twice to bring its netlist from 11 378 cells to 4 298 (Design failures,
  Controller layout), which took its run from 40.7 CPU-minutes at commit d812fdb to 16.1. No
  routing setting tried on the present netlist moves the build by more than about 5%.

Bench loop now runs levels 10 and 0 on one set of block runs and ends level 10 174 ns after the
step, and bench model holds each band-table point 1.0 ns before its window and runs the pump's
enable transients for 8 ns. One run of each with ``signoff sim signoff/pll.toml BENCH --corner C``
at wire = 1 (schematic; loop tt at commit 039d359, model ss and ff at 42da13c, the others at
7745fcd, which differ only in comments and blank lines) took these CPU-seconds, with bench model's
two added calibration-temperature runs in its column:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - CPU-minutes
   * - loop, levels 10 and 0
     - 1063.2
     - 913.4
     - 989.7
     - 49.4
   * - model
     - 341.7
     - 461.6
     - 389.3
     - 19.9

These single runs hold no planted fault. Since commit 0f43d69 scripts/cpu.py counts the planted
faults' reruns in a row faults of each run, so CI's totals from then on include them.

The layout fault would rebuild the layout, so it runs with ``--release`` only. Earlier cuts (the
band table at the run's own temperature in the loop benches, a ring bench of one transient per
vctrl point, and coverage runs that measure only the points the judgement reads) took one wire
setting from 131.7 CPU-minutes (run pll-w1 at commit 7a18507, alone on the machine) to 113.5
without the mismatch bench.

The clean-clone CI at commit ee1b732 ran beside other simulations (load average between about 4
and 12 on 8 cores), so its seconds are inflated by an unknown amount. Its benches printed these CPU-minutes
for pll-w1 (pll-w2 within 1.3 of each), 181.1 in all without the planted faults' reruns:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-minutes
     - Largest parts
   * - loop
     - 3
     - 76.5
     - closed loop at level 10, 800 to 864 s a corner, and at level 0, 439 to 454 s
   * - pump
     - 3
     - 31.4
     - the two lock-window runs, about two thirds of each run
   * - model
     - 9
     - 22.6
     - band table 113 to 134 s, noise 150 s at ss, pump 56 to 69 s, supply 52 to 59 s
   * - mismatch
     - 5
     - 15.0
     - the ff run (386 s), which takes the pump's seeds at 0 and 105 °C
   * - divider
     - 6
     - 12.3
     - the four counting runs of each temperature
   * - ring, supply, preset, drift, prescaler, regulator
     - 6, 3, 3, 3, 2, 2
     - 8.8, 5.5, 3.2, 2.6, 1.6, 1.6
     -

Nine tenths of a transistor transient's CPU time is device evaluation. The first 12 ns of the
level-10 closed loop at tt (the bench's own deck, ngspice's ``rusage all``) took 3047 time
points at the 4 ps step and 11 137 Newton iterations, 3.65 a point, and 49.4 of its 54.5 s of
analysis went to loading the devices. The loop bench's block runs before the level-10 closed
loop took 148.1 s at tt (run at commit ee1b732, ``signoff sim signoff/pll.toml loop --corner tt
-j 1``, stopped by hand after them, load average about 10): band table 57.2, open loop 40.1, pump 36.1, operating point 13.3,
preset 1.2, filter and regulator 0.2. Bench model at tt took 379.1 s in its three runs at the
same commit (``signoff sim signoff/pll.toml model --corner tt -j 1``, load average about 10):
band table at 0 and 105 °C 120.6, pump 53.6, supply 51.8, bias and preset 35.4, operating point
8.2, divider 8.1, and 46.0 and 53.6 in the two calibration-temperature runs.

The pump bench's lock-window runs (two runs of 164.5 ns at a 5 ps step, the full PFD and pump)
are its largest part. A copy of the deck with only the run at 0 °C, on the bench's tt netlist,
took 209.7 s (user and system) for 33 991 time points and 74 821 iterations, 186.5 s of it in
loading the devices.

The decks of the pump, divider and mismatch benches kept every node's vector of every run in
memory, several hundred vectors where the judgement reads at most ten. A ``.save`` line now keeps
only the vectors that are written out. ngspice then computes exactly the same points, so every
figure is the same to the last digit, and each wrdata file of the runs below is the same byte
for byte. Each pair of runs is schematic, at tt and wire = 1, with the command
``signoff sim signoff/pll.toml BENCH --corner tt -j 1``, one after the other on a shared machine
(load averages given).

.. list-table::
   :header-rows: 1

   * - Bench
     - Before (commit, load)
     - After (commit, load)
     - Figures
   * - pump
     - 664.65 s (ee1b732, 10.7 to 10.2)
     - 620.30 s (3225382, 8.0 to 9.1)
     - all 30 the same, for example window_min_ps 12.6736, window_max_ps 15.4862
   * - divider
     - 133.21 and 130.27 s at 0 and 105 °C (a9e3d87, 9.1 to 9.8)
     - 128.08 and 133.62 s (2ea147d, 8.2 to 7.3)
     - all the same, for example divider_errors 0, divider_periods 55, top_ghz 9.1 and 9.2
   * - mismatch
     - 168.25 s, and 101.47 and 98.18 s at 0 and 105 °C (2ea147d, 7.1 to 5.0)
     - 184.29, 104.29 and 106.71 s (e2a0497, 3.6 to 4.1)
     - all the same, for example static_phase_error_ps 6.8168, window_low_seeds 0

The saving is small. The pump bench's one ngspice process keeps the plots of all its runs, and
its drop of 44 s lies within the spread of a shared machine. On the copy of the window run at
0 °C the ``.save`` line took memory from 394 MB to 23 MB and the time outside device loading,
matrix solution and truncation from 4.8 s to 2.2 s, about 1% of the run; the rest of the
difference between the two copies (209.7 and 195.6 s) lay in loading the devices, the same work
in both, so it is spread. The divider and mismatch runs are short and one to a process, and they
show no saving beyond that spread.

A larger step in the window runs was tried and not kept. The copy of the pump bench's window run at 0 °C stopped on a too-small step at node refa 97 ns
into the run at a 10 ps step (trap), and at the first reference edge at a 20 ps step with gear.
At the bench's own 5 ps step the copy read the window edges at 13.19 and 15.59 ps against the
bench's 12.67 and 14.66 ps, one and two steps of the skew schedule apart. The copy differs from
the bench's deck only in the parameters that the earlier runs leave set, among them the timing of
the idle divider source and so its breakpoints. The window figures therefore move with the time
grid alone, and no change of the window runs' stepping can be shown to read the same figure.

The loop's closed loops run at the 4 ps step that R-4 sets. The level-0 run ends half a cycle
after the 30 compared edges. The level-10 run ends 84 ns and 22.5 reference cycles after its
first divider edge, which covers the slowest lock seen (83.7 to 83.9 ns at ff on the stacked
pump, Measured performance), 5 cycles of margin, the 16 held cycles and the read of inwin after
them. Neither run has a stretch that its rows do not read. An end set by the model's predicted lock
was tried and not kept (below).

Three further cuts were tried and not kept, each shown on one corner before and after. Ending the
level-10 closed loop at the model's own predicted lock plus the margin and hold (commit 5e8e806)
moved static_phase_error at tt from 1.9564 to 2.4131 ps, because the error is still settling
through the filter's zero at the run's end, and would have lengthened the ff run (Measured
performance). Lock-window runs on a 3 ns cycle in place of the loop's 4 ns reference
read the same window figures at tt, ff and ss (about 80 CPU-s less a corner, commit 717560c), but
the window is judged at the loop's own reference period, so the change was not taken. A ring bench
that stepped each band at its own rate, with runs started from the operating point, stopped at
0 °C and moved the figures at 105 °C (design failures, Ring bench runs). The divider bench
simulates only periods that its rows judge, at 50 steps a cycle.

With these cuts every line is still over. The loop bench alone took 76.1 and 74.3 CPU-minutes in
the two analog runs at commit 71618c2 (its line is 40), 150 of the 200 for all of CI. The model
(31.8 against 15, with its fault rerun another 25), the pump bench (29.4 against the 8 that it
shares with preset, regulator, prescaler and drift), the mismatch bench (16.5 against 5), the
supply bench and the divider follow. Under R-4's step, the 30 compared cycles, the 16 held cycles
and a static phase error read at a fixed end, no shortening of runs brings CI to 200 CPU-minutes.

Controller layout
-----------------

The controller is taken through the stock OpenROAD flow for asap7 by flow/run.sh, from
rtl/pll_ctrl.sv to a routed and filled layout. Every build starts from an empty folder, build/flow
for ``make flow`` and the bench's own folder for the bench flow, and reads nothing that an earlier
build made. Synthesis maps onto the slow (SS) Liberty, and placement, clock-tree and routing
repairs see the slow and fast (FF) Liberty together, with hold repaired 10 ps past zero. The core
is 25% utilised with padded cells and routed on M2 to M5 (Controller, Layout). The flow's
constraints (flow/pll_ctrl.sdc) declare the two clocks below with a 5% derate and 20 ps of
uncertainty. Inputs arrive, and outputs are taken, 20% of a period after their clock edge. Every
path between the clocks is held to a data-path limit (Controller, Clock domain crossings).

.. list-table::
   :header-rows: 1

   * - Clock
     - Period
     - High time
     - Reason
   * - ref_clk
     - 4000 ps
     - 2000 ps
     - the 250 MHz reference
   * - div_clk
     - 934.6 ps
     - 280.4 ps
     - the fastest rate of the band search, band 7 at 10.7 GHz divided by 10, high for three ring periods

The bench flow builds its own layout with flow/run.sh in its own folder on every run, and times
the routed netlist with OpenROAD's extraction (6_final.spef) in OpenSTA, one corner loaded at a
time. It takes its clocks, crossing limits and 5% derate from its own constraints
(benches/flow_signoff.sdc), not from the flow's, so that a clock or crossing that the flow never
saw is still timed. The setup, hold and crossing rows take the worst of the two corners. The bench
fails when a crossing limit constrains no path, or when a path between the clocks is timed at the
clocks' phase. The route violations are the detailed router's count after its last iteration. The
bench also runs the logic bench's reset test on the routed netlist in Icarus with the platform's
cell models. Its figures, the cell count, area and the flow's power estimate (default switching
activity at the corners it loaded) are in the table "Controller layout, bench flow" under Measured
performance. They come from the routed layout, not from the schematic or the model. Since the bench
builds the layout, its CPU time includes the build (Controller, Layout).

.. image:: plots/pll_ctrl_layout.png
   :width: 60%

The routed controller, metal 1 to metal 7, drawn by scripts/layout_plot.py with KLayout from the
GDS that flow/run.sh made (``make layout-plot``); the run is named under the drawing.

Planted faults
--------------

Four slips that a designer could make are kept as patches in tests/faults. Each patch says in its
first lines that it is a deliberate test bug, and the sign-off applies it to a copy of the project
and reruns the one row named, which must then fail. The figures below are from signoff sim on a
patched copy at commit 9337d37 (circuit faults), and from the logic bench on a patched copy at
commit 5571aa2. For the layout fault, the clean figure is from ``signoff sim signoff/pll_ctrl.toml
flow --corner tt`` at commit 906bceb, and the faulted one from flow/run.sh and the flow bench's
timing step on a patched copy of the same commit.

.. list-table::
   :header-rows: 1
   :widths: 18 34 14 34

   * - Fault
     - Slip
     - Row
     - Clean and faulted
   * - loop_filter_c2_decimal
     - C2 entered as 4.5 pF instead of 0.45 pF, which moves the filter's second pole from about
       90 MHz onto the loop's crossover
     - phase_margin
     - 59.4 to 60.9° clean, 29.6 to 30.9° faulted, at tt, ss and ff and both wire settings (model)
   * - prescaler_missing_pullup
     - the second flip-flop's NAND of q1 and s drawn without the PMOS on s, so the divide-by-3
       mode passes through the state it should skip
     - prescaler_div
     - 0 wrong periods clean, 25 of 59 faulted (each divide-by-3 period counts 4), at ss, 0 and
       105 °C, both wire settings (schematic)
   * - ps_on_reference_clock
     - the P and S register clocked by ref_clk instead of div_clk's falling edge, so a new code
       can land in the divider's load pulse
     - logic_bench
     - 0 failed checks clean, 28 faulted in 10 of the 15 cases, short div_clk periods and loads
       while P or S move among them (RTL in Icarus)
   * - ref_clock_on_wrong_port
     - ref_clk declared in the flow's constraints on the port ref, the analog core's name, so the
       flow builds no reference clock tree and repairs no hold on it
     - flow_hold_slack
     - +0.0295 ns clean, −0.137 ns faulted (setup −0.027 ns as well), routed layout

With the lock detector of commit d85c16c both controller faults were run again on patched copies.
``signoff sim signoff/pll_ctrl.toml logic -j 1`` on ps_on_reference_clock gave 16 failed checks in
8 of 25 cases (0 clean), loads while P or S move, illegal codes and short div_clk periods among
them. ``signoff sim signoff/pll_ctrl.toml flow -j 1`` on ref_clock_on_wrong_port (patched copy of
commit d85c16c) gave a hold slack of −0.135 ns at the fast corner and −0.088 ns at the slow one in
its timing step (0.0297 ns clean, commit 32cb357). The bench then stopped, because the routed reset
test in Icarus saw no lock within 250 µs on the faulted netlist, in which the reference is buffered
as a signal rather than by a clock tree. The cause inside that simulation was not looked into.
signoff reported flow_hold_slack as not measured, which fails the row.

In ``.ci/run`` at commit 6307d77 the faults check of each run caught the first three (3 of 3
items passed in pll-w1 and in pll-w2). The layout fault rebuilds the whole layout in its copy
(1590.9 CPU-seconds by the flow's logs on the patched copy of commit 906bceb), so it is marked to
run with ``--release`` only, and CI's runs leave it out.
The release run at the same commit caught all four (Sign-off verdict).

Sign-off verdict
----------------

``signoff`` is the project's sign-off, and only a run whose last line reads SIGNOFF PASS is signed
off.

``signoff run signoff/pll.toml --release`` was run once, at commit 6307d77 with wire loads at 1, in
the clean clone of that commit's ``.ci/run``. Its last line was SIGNOFF FAIL, so this release is not
signed off. At a release nothing may stay open, and the two open rows
failed: supply_fast_step (13.37 ps at ss against 10 ps) and regulator_rejection (39.7 dB
at ss against 40 dB). The other 45 of the spec check's 47 items passed, and the faults check caught all four planted
faults, the layout fault among them (4 of 4 items). CI's runs, which list those two rows as
pending, end SIGNOFF OPEN.
