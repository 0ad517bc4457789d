Controller (pll_ctrl)
=====================

pll_ctrl starts the loop, searches the ring's bands, keeps a register for each frequency level,
closes the loop, watches lock and changes level on request. It is synthesisable SystemVerilog in
rtl/pll_ctrl.sv with an asynchronous active-low reset. Most of it runs on the rising edge of
ref_clk (250 MHz), and the synchroniser of the edge count on its falling edge. A small part runs on
div_clk: an edge counter on its rising edge, and the register that drives p and s on its falling
edge, which ends the divider's load pulse. Nothing else is sampled by div_clk, and ref_clk never
samples div_clk itself.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 8 70

   * - Port
     - Dir
     - Meaning
   * - ref_clk
     - in
     - 250 MHz reference. Every register except the div_clk ones and the edge count's
       synchroniser (falling edge) is clocked on its rising edge.
   * - rst_n
     - in
     - Asynchronous reset, active low. Released into each clock domain through two flops.
   * - level[3:0]
     - in
     - Requested level, 0 to 10 (N = 10 + level in the frequency plan). Must be stable before
       level_req rises and while it is high.
   * - level_req
     - in
     - Level request, a level signal from any clock. Synchronised with three ref_clk flops.
   * - cfg_we, cfg_addr[3:0], cfg_wdata[15:0]
     - in
     - Register write, sampled on the rising edge of ref_clk while cfg_we is high.
   * - div_clk
     - in
     - Divider output, a pulse of three ring periods once every N ring periods.
   * - inwin
     - in
     - From the PFD's window sampler, high when the up XOR dn pulse of the last reference cycle was
       narrower than its reference delay, 13 to 19 ps over the corners (bench pump). It changes once a reference cycle at any
       time relative to ref_clk and is synchronised with two ref_clk flops.
   * - band[2:0]
     - out
     - Ring band.
   * - p[2:0], s[1:0]
     - out
     - Program and swallow counts of the divider. Change only on a falling edge of div_clk.
   * - icp[2:0]
     - out
     - Pump-current code, 1.2 a step.
   * - bias_en, reg_en
     - out
     - Bias cell and regulator enables.
   * - cp_en
     - out
     - Charge pump enable.
   * - preset, sel_cal, cal_side
     - out
     - preset ties vctrl and C1 to vmid, or with sel_cal to vcal, which cal_side puts 50 mV below
       vmid in place of 50 mV above.
   * - locked
     - out
     - The loop is locked (see Lock detector).
   * - cal_error
     - out
     - The last level asked for (by request or at start-up) is not covered and was refused, or the
       loop on it could not be locked (see Lock detector).
   * - cfg_error
     - out
     - The last write was refused. Set by a refused write and cleared by the next legal one.
   * - cfg_rdata[15:0]
     - out
     - The register that cfg_addr named at the last rising edge of ref_clk, 0 for addresses 11 to
       15.
   * - ready
     - out
     - Answer to level_req (see Level requests).

After reset the outputs are: band 0, p 3, s 1 (N = 10), icp 0, every enable low, preset high,
sel_cal and cal_side low, locked, cal_error, cfg_error and ready low, cfg_rdata 0.

Level registers
---------------

Each level 0 to 10 has one 16-bit register, written and read at its level's address. Addresses 11
to 15 hold nothing, read as 0, and every write to them is refused. Every field reads back,
including the band and icp that a search has filled, so that a tile can save its calibration and
write it back later. A legal write fixes N, P and S together, so the controller stores them as one
4-bit index (N − 10) and rebuilds the word on read-back.

.. list-table::
   :header-rows: 1

   * - Bits of cfg_wdata
     - Field
     - Reset value
   * - 15:11
     - N
     - 10 + level
   * - 10:8
     - P
     - from the frequency plan
   * - 7:6
     - S
     - from the frequency plan
   * - 5:3
     - band
     - 0
   * - 2:0
     - icp
     - 0

A write is refused unless N = 3P + S, 3 ≤ P ≤ 6, S ≤ 2 and 10 ≤ N ≤ 20. A refused write changes
no register and sets cfg_error, which the next legal write clears. cfg_we is sampled on every
rising edge of ref_clk, so a write held for several cycles is taken once a cycle. cfg_rdata is
registered on ref_clk. It shows a new cfg_addr, or a register that a write has just changed, one
cycle after the edge that took it.

A level is covered when the band search has accepted it or a legal write has filled it, since such
a write carries its own band and code. Coverage is cleared by reset. A write takes effect at the
next switch-over to its level. The search targets the N held in the level's register.

A legal write wins over the search. The search does not touch the register or the coverage of a
level that has been written since it began, and for the start-up search since reset, so a tile can
restore a saved calibration at any time after reset without losing it. Each search after loss of
lock starts a new record of written levels, so it recomputes the level in use unless that level is
written again while it runs.

Start-up
--------

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Step
     - Outputs
     - Duration (reference cycles)
   * - bias
     - bias_en high, preset high
     - 64
   * - regulator
     - reg_en high, waiting for vreg to settle
     - 256
   * - divider at N_cal = 10
     - P = 3, S = 1 staged and taken by the divider
     - until taken, at most 256
   * - band counts
     - each band at vmid, at vcal above (sel_cal) and at vcal below (sel_cal and cal_side), pump off
     - 32 to settle and 1024 counted, 24 times (25 344)
   * - arithmetic
     - after each band's counts, sel_cal low and band already on the next band
     - about 17 000 in all (the bench's start-up case below, 171.0 µs to lock, less the other steps)
   * - close
     - the level's P and S taken, then band and icp set, preset at vmid with cp_en high
     - 32
   * - run
     - preset low, lock detector running
     -

The band counts and the choice of band and code follow the band search model (model.search) bit for
bit: the integer approximation ln(a/b) ≈ 2(a − b)/(a + b) with 16 fraction bits, divisions
truncated toward zero, the target of +20 mV with ties to the lower band, acceptance from 130 mV below vmid to 100 mV above it,
and the pump code from the slope at the kept band's predicted lock point, taken as linear in vctrl
through the two secants (at 25 mV either side of vmid). A band with a zero count (a ring that
did not run) is skipped; the model refuses such counts outright. The controller closes the loop
on the level that level[3:0] names when the arithmetic ends. Each band's predicted offset takes
two estimates: the first divides by the secant on its side of vmid, and the second by the slope
half-way to the first, which is the mean slope over the span when the slope is linear in vctrl.
In the bench's start-up case locked rose 171.0 µs after reset release, on the behavioural plant at
tt with +9.03 ps of static phase error (``signoff sim signoff/pll_ctrl.toml logic`` at commit f3715e6).

The search runs band by band. The count at vmid is kept, the secant above vmid is divided while
the ring settles for the count below, and the secant below once that count ends. The band is
then judged for every level searched, in level order, before the next band is counted. Each level
keeps only its nearest band so far, that band's pump code and its distance from the target. The
distance saturates at 38 401 (in the model's fixed point of 1/256 mV), one more than the farthest
accepted offset lies from the target, so every choice that can end in an accepted band is made
exactly, and a level whose nearest band lies farther is left uncovered whichever band is kept.
When the last band has been judged, each level searched and not written since the search began
takes its kept band and code if the offset was accepted.

The kept entries of the eleven levels lie in a ring that moves one place on every reference
cycle, so only the entry leaving position 0 passes through a multiplexer. The sequencer reads and
writes a level's entry as it passes position 0, and waits up to 10 cycles for it to come round:
when the first band clears the entry, when a band is judged, when a pump code is stored, and once
at the end of the search, where the ring is back in level order and every level is read at once.

One serial unit makes every product and quotient. It multiplies by shift and add over 20 cycles
and then divides in the same 39-bit register over 20 more, signs kept apart, so (a × b)/c is
truncated toward zero as the model's divisions are. A negative place (the multiplier of the two
slope products) is negated bit by bit as it is shifted out, and a negative span is added as its
complement with a carry in, so neither has a negator of its own. A secant or the first term of a
prediction (ln of N·1024 over 10 times the count at vmid) needs the division only. The secant
below vmid is taken as the low count against mid with the sign of the result turned, so both
secants read the same two registers. Counted from the state machine, a level takes 172 cycles of
one band's arithmetic and 1 to 11 more for its judgement, and another 43 to 53 when the band
becomes its nearest accepted one and the pump code is worked out.

Around the unit, one adder forms the place of a slope product as the operation starts, the
distance from the target while a band is judged, the secant as it is kept and the slope sum
otherwise. A negative quotient enters it as its complement with a carry in, and an offset below
the target is taken from the target, so the distance comes out positive.

.. list-table::
   :header-rows: 1

   * - Operation
     - Product
     - Divisor
   * - secant above or below vmid
     - 2^17 × (count difference)
     - sum of the two counts
   * - ln of the level's target over the count at vmid (toward)
     - 2^17 × (N·1024 − 10·count)
     - N·1024 + 10·count
   * - first estimate
     - 12 800 × toward
     - secant on toward's side
   * - mean slope
     - (secant above − secant below) × (first estimate / 2 + 6 400)
     - 12 800
   * - toward again, then the offset
     - 12 800 × toward
     - mean slope, at most 2^19 − 1
   * - slope at the lock point
     - (secant above − secant below) × (offset + 6 400)
     - 12 800

toward is made twice because keeping it would cost a register, and its division takes only 22
cycles. A quotient of 2^20 or more sets an overflow flag, which bounds the first estimate at
±65 536 and marks the offset as far, as the model's bounds do.

The pump is enabled at the start of the closing preset, 128 ns before preset falls, so that its
currents have settled when the loop closes.

Level requests
--------------

A request is a four-phase handshake. The tile sets level, raises level_req and holds both until ready
rises, then drops level_req, and ready falls once that is seen. A request that arrives during the
start-up or a search is served when the loop is next closed. If the level is covered, ready rises
when the switch-over has closed the loop on it. If it is not covered (or is above 10), cal_error is
set, ready rises at once and the loop stays where it was. The next accepted request clears
cal_error.

A switch-over clears locked and runs:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Step
     - Duration
   * - level_req through three flops
     - 2 to 3 reference cycles
   * - new P and S staged, taken on the falling edge of div_clk after two div_clk synchronising
       edges, acknowledged through two ref_clk flops
     - about three div_clk periods and two reference cycles
   * - band and icp switched, preset of vctrl and C1 at vmid
     - 4 reference cycles (16 ns)
   * - preset released, ready high
     -

Between levels 6 and 10 the preset starts 43 to 44 ns after level_req rises (testbench, see
Verification), against the 12 ns of switch-over in the relock budget of the architecture (section
Budgets). The pump stays enabled through a switch-over, so it is on before preset falls. P and S
change on a falling edge of div_clk, at the end of the load pulse, and then hold through a whole
count, so the divider never loads a code that is moving.

Lock detector
-------------

Lock is judged on two things together: the PFD's window sampler (inwin) and the count error. The
count error is the number of div_clk edges read into the ref_clk domain less the number of
reference cycles, accumulated every cycle from the end of the preset. The Gray-coded count is read
on the falling edge of ref_clk. In lock the rising edge of div_clk, which advances the count, lies
within the window of the rising edge of ref_clk and about 2 ns from the read, so every read of a
locked loop is exact and its count error stays at zero.

locked rises after 16 consecutive reference cycles with the synchronised inwin high and the count
error within one edge, provided that inwin has been low at least once since the preset began.
After a switch-over with a stored band this happens within 600 ns of the request (Verification).
Once locked is high, either of these is loss of lock:

* a count error of one edge in either direction, which a ring reaches after half a reference period
  (2 ns) of phase drift, since the read lies half a period from the edge;
* inwin low for 16 consecutive cycles.

Before lock, a count error of two edges moves the count's origin to the present read and restarts
the 16 cycles, because the acquisition slips cycles when the preset leaves the ring far off
frequency. Lock moves the origin to the present read again.

Loss of lock clears locked and starts the band search again for the level in use: every band is
counted anew, only that level's band and code are recomputed, and the loop is closed on it again.
A loop that has not locked 2048 reference cycles (8.2 µs) after the preset ends is searched again
in the same way. A switch-over clears locked, so loss of lock is disarmed until the new level has
locked.

Two faults cannot be mended by a search, and raise cal_error in place of locked:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Condition
     - Controller
   * - A repeated search (after loss of lock or the time-out) returns the band already in use,
       and the level has not been written since the search began.
     - cal_error high, locked low, the loop left open (preset at vmid, pump off).
   * - inwin has not fallen from the start of the preset to the 16th cycle in the window (a
       sampler stuck high).
     - cal_error high, locked low, the loop left closed on the level.

The controller then waits for a level request. A request for a covered level, the level in use
included, clears cal_error and runs the switch-over. The window is watched from the start of the
preset rather than from its release, because a loop can be released with its phase already in the
window.

The same-band rule also bounds the case in which the loop settles outside the window, as it does
when the pump's static phase error exceeds the window on a chip. inwin then never rises, the level
is searched once more after the time-out, the search finds the same band and cal_error rises. The
plan asks for that error to lie well inside the window on every chip, so such a chip is reported
as failed rather than searched without end. In the bench with a static error of +24.9 ps
(case offset_outside_window) cal_error rose 288.8 µs after reset release, after two searches,
and no third search followed.

Clock domain crossings
----------------------

.. list-table::
   :header-rows: 1

   * - From
     - To
     - Crossing
   * - edge counter, Gray code (div_clk rise)
     - ref_clk
     - two flops on the falling edge; a Gray word moves one bit at a time
   * - staged P and S with a toggle (ref_clk)
     - p, s (div_clk fall)
     - toggle through two div_clk flops; the staged word is held until acknowledged
   * - acknowledge toggle (div_clk fall)
     - ref_clk
     - two flops
   * - level_req, level (any clock)
     - ref_clk
     - three and two flops
   * - inwin (the PFD's window sampler)
     - ref_clk
     - two flops
   * - rst_n
     - both domains
     - asserted at once, released through two flops of each clock

The divider's register and counter are timed on div_clk, whose fastest rate in the search is
1.07 GHz (band 7 at 10.7 GHz, divided by 10). Each path from one clock to the other is held to a
maximum delay from the launching register's clock pin to the first flop of its synchroniser, with
clock latency ignored (set_max_delay -ignore_clock_latency), so that only the data path counts:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Launched by
     - Captured by
     - Limit
   * - Gray count
     - edge_gray (div_clk rise)
     - gray_meta (ref_clk fall)
     - 934.6 ps
   * - P/S request
     - ps_request (ref_clk)
     - ps_request_sync[0] (div_clk fall)
     - 4000 ps
   * - acknowledge
     - ps_ack (div_clk fall)
     - ps_ack_sync[0] (ref_clk)
     - 4000 ps
   * - staged codes
     - stage_p, stage_s (ref_clk)
     - p, s (div_clk fall)
     - 934.6 ps

The Gray word's limit is one div_clk period at its fastest rate, so that no two of its bits are in
flight at once. The handshakes get one reference period. p and s take the staged codes on the third
falling edge of div_clk after the request toggles, which can come two div_clk periods (1.87 ns) after
the request arrives, so the staged codes are held to one div_clk period too. The limits start from the launching clock
rather than from named registers, because synthesis merges the top bit of edge_gray with the top
bit of edge_count. No hold check is made between the clocks. No clock group or clock-to-clock false
path is declared either, because in OpenSTA a false path overrides a maximum delay whatever the
false path names. rst_n is not timed to div_clk, since the div_clk reset synchroniser takes it at
any phase, and inwin is not timed at all. The same limits are in the flow's constraints
(flow/pll_ctrl.sdc) and in the flow bench's own (benches/flow_signoff.sdc).

Verification
------------

The testbench in benches/logic runs pll_ctrl in Icarus Verilog 13 under cocotb 2.1, closed around a
behavioural loop written in Python. The loop has a band table shaped like the measured one
(bands 1.16 apart, K = 2 + 15.5·exp(−(v − 0.20 V)/65 mV) per volt at tt), presets at vmid and
vmid ± 50 mV, a charge pump of 8.3 µA × 1.2^icp into R1 = 3.98 kΩ and C1 + C2 = 20.4 pF, updated at every edge,
and a divider that counts N = 3P + S ring periods and gives a pulse of three. A code that changes
while div_clk is high is loaded bit by bit as the shortest count, so the bench sees the short
period that such a change would give. The loop drives inwin from its own PFD error, once a
reference cycle when the later of the two edges ends the up or dn pulse: high when the error is
under a window of 14.04 ps in magnitude. That is the narrowest window that bench pump gives over
the corners of run pll-w2 (clean-clone CI at commit ee1b732, schematic), since a narrower window
makes locked rise later. While the loop is open and the pump off, div_clk comes
from a simulator clock at the divided rate, so the search runs quickly.

The loop can carry the pump's static phase error, positive when div lags ref. The plant's loop
still settles at zero error, and the window judges the error plus this offset, as the sampler sees
the skew at which the real loop rests. The cases that stand for the product (startup_every_level,
relock_16_20 and relock_20_16) run with +9.03 ps, the worst of run pll-w2's seeds 1 to 8 at tt, ss
and ff on the stacked pump (at tt, clean-clone CI at commit ee1b732, schematic). Of the two wire
settings this pair leaves the least margin to the window's edge, 5.0 ps, where run pll-w1 leaves
5.2 ps (window 12.04 ps, offset +6.82 ps), and it takes the window and the offset each at its own
worst corner. With run pll-w1's pair relock_16_20 took 567 ns (working copy of commit ee1b732 with
those two figures). Seeds 9 to 40
rest up to +12.61 ps from zero at ss and 105 °C, and with that offset relock_16_20 takes 631 ns,
which stands on the pending list (Design failures, Relock too slow at the worst of seeds 9 to 40).
Case
offset_outside_window runs with +24.9 ps, seed 3 at tt of the single-leg pump (Mismatch, Single
legs), which lies outside the window.

The relock cases run the loop with the slow corner's parameters, from run pll-w2 at commit 6307d77
(ss, 105 °C, every wire load doubled, schematic block benches as the datasheet's measured tables
give them):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - band 0 and band 7 at mid-rail
     - 1.84 and 5.37 GHz
     - bench ring
   * - K at mid-rail, band 6
     - 2.99 per volt
     - bench ring
   * - K at level 10's lock point (0.364 V, band 6)
     - 2.58 per volt
     - bench loop
   * - pump code 0, 1.2 a step
     - 6.62 µA
     - bench pump
   * - R1, C1, C2
     - 4.6 kΩ, 23 pF, 0.5175 pF
     - the design values times the corner's rscale and cscale of 1.15
   * - loop delay, on the pump's current
     - 0.788 ns
     - the regulator as one pole at its 231 MHz bandwidth (bench regulator), 0.689 ns, and the
       divider's 99 ps from clk to div_clk (benches prescaler and divider)

Its band table has the shape of the tt one, K = floor + steep·exp(−(v − 0.20 V)/65 mV), with floor
and steep fitted to the two measured values of K. The PFD's own delay was not printed by any run and
is left out. The PFD's sampling needs no delay of its own, since the loop's pump acts on the edges
themselves. tests/cases/loop_ss.json holds an ss parameter set written by the project for the
model's tests, not measured, so no value is taken from it. Every case checks the controller's
counts against the table to the edge and its band, code and coverage for each level against the band
search model on those counts. The controller keeps only the band in hand, so the bench reads each
count on the edge that ends its window (mid for the count at vmid, window_start for the others).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Case
     - Checks
   * - startup_every_level
     - the pump's static offset of +9.03 ps: start-up at level 5, then every level entered and
       locked with its register's codes, no search after start-up
   * - uncovered_level
     - a ring 41% slow: level 10, which the model leaves uncovered, is refused with cal_error while
       the loop stays locked, and a covered level still works and clears cal_error
   * - switch_16_20
     - N from 16 to 20 and back: settled to 20 ps within 600 ns, no period under 16 ring cycles,
       every period N old or N new, no search
   * - illegal_writes
     - ten illegal writes refused, a legal write entered at the next switch-over
   * - fast_clock_request
     - three requests from a 3.7 GHz clock with its own two-flop synchroniser
   * - exact_reference_edges
     - div_clk exactly at f_ref, its edges 0, +5 and −5 ps from ref_clk: 64 edges read in every
       64 reference cycles, locked throughout
   * - highest_rate
     - band 7 at 10.7 GHz when counted (div_clk 1.07 GHz, 280 ps pulses), every count exact
   * - table_shifted_down_1pct, table_shifted_up_2pct
     - band table −1% and +2%: every level covered, levels 0 and 10 lock
   * - level0_fast_hot
     - ff and 105 °C table: level 0 predicted and locked below vmid, its code from the slope at the
       predicted lock point, steeper than the secant below vmid
   * - seeded_tables
     - four band tables drawn from a fixed seed (base, band ratio and the shape of K): the counts,
       and every level's band, code and coverage equal the band search model's
   * - pump_code_worst_error
     - K of 3.80 per volt, on the edge between codes 3 and 4: Icp·K within 15% of its design value
       for every count error of one edge at vmid and both vcal levels
   * - loss_of_lock
     - the ring drops 35% while locked: locked falls, the bands are counted again, only the level
       in use is recomputed, and it locks again in its new band
   * - reset_mid_switch
     - reset during a switch-over's preset: reset values at once, then a clean start-up and lock
   * - stuck_band_decode
     - every band at one rate: where two bands count alike the lower is kept, as in the model, and
       such a tie is met at least once
   * - railed_off_0_2pct, railed_off_1_5pct
     - after lock at level 5 the ring is pinned 0.2% (or 1.5%) fast and then as far slow, with no
       vctrl able to pull it back: locked falls within 10 µs (2 µs at 1.5%) and the search starts.
       The ring is released as it starts, the search finds the band in use, cal_error rises, and no
       lock and no further search follow for 10 µs. A request for level 5 then locks on its own
       codes and clears cal_error.
   * - railed_off_0_04pct, railed_off_0_01pct
     - the ring pinned 0.04% (or 0.01%) fast after lock, a slip every 10 µs (40 µs): locked falls
       before the first slip, and again with inwin stuck high from the rail on, when only the count
       can see the drift and locked must fall after half a slip and before a whole one. Each time
       the same band is held with cal_error and a request locks it again.
   * - relock_16_20, relock_20_16
     - the slow corner's loop with the pump's static offset of +9.03 ps: start-up at level 6 (or
       10), then a switch-over to level 10 (or 6)
       with its stored band. locked rises within 600 ns of level_req, the PFD error stays within
       20 ps for 64 cycles after it, and no search starts. The worse time of the two is the figure
       locked_after_switch_ns.
   * - register_port
     - a write before the start-up search (level 8) and one during it (level 7) both kept, the
       other levels as the model gives them. Every address 0 to 15 read back after the search, with
       each searched level's band and code and 0 above 10. A refused write sets cfg_error and
       changes nothing, a legal write clears it, and a write-then-read round trip. Levels 7 and 3
       entered as written.
   * - window_never_opens
     - inwin held low after the start-up search: locked never rises, the level is searched again
       2048 reference cycles after the preset falls, that search finds the same band and cal_error
       rises with no further search, and a request locks once inwin works again
   * - offset_outside_window
     - the pump's static offset of +24.9 ps, outside the window: locked never rises, the level is
       searched once more after the time-out, cal_error rises, and no third search follows in
       40 µs
   * - window_stuck_high
     - inwin stuck high with the ring pinned 0.2% fast after lock: locked falls by the count after
       half a slip and before a whole one, the search finds the same band and cal_error rises with
       no relock. A switch-over with inwin still stuck is refused as a PFD fault (cal_error, no
       lock, no search, the loop left closed), and with inwin working again a request locks

Every case also checks that every preset lasts at least 16 ns and ends with the pump on, and that
no divider load happened while P or S moved.

The reset test (benches/logic/reset_tb.sv) holds every input at a known value and asserts rst_n
at six points: at power-up, during the start-up wait, in a band count, in the search arithmetic, in
a switch-over's preset and while locked. The reset in the search arithmetic falls 1 µs into the
first band's arithmetic, and after the last reset the test runs on until 1 µs into the first
band's arithmetic again. It samples every output bit in the middle of every reference cycle and
0.1 ns after each reset edge, and counts the bits ever seen as X or Z.

Results of the logic bench at commit f3715e6 (``signoff sim signoff/pll_ctrl.toml logic``, RTL
simulation with the behavioural loop):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - failed checks
     - 0 of 859
   * - cases run
     - 25
   * - output bits unknown during or after reset
     - 0 of 37
   * - locked_after_switch_ns, slow corner's loop with +9.03 ps of static offset, 16 to 20 and 20 to
       16
     - 571.0 ns (571.0 and 539.0)
   * - preset after level_req, levels 6 to 10 and back, tt
     - from 44 to 60 ns and from 43 to 59 ns
   * - level 6 to 10 at tt, settled to within 20 ps and locked
     - 236 ns and 329 ns
   * - level 10 to 6 at tt, settled to within 20 ps and locked
     - 275 ns and 369 ns
   * - locked falling after the ring is railed +0.2% and −0.2%
     - 88 ns and 80 ns
   * - locked falling after the ring is railed +1.5% and −1.5%
     - 80 ns and 76 ns
   * - locked falling after the ring is railed +0.04% and +0.01%
     - 120 ns and 244 ns
   * - the same with inwin stuck high from the rail, +0.2%, +0.04% and +0.01%
     - 1016 ns, 5020 ns and 20 040 ns
   * - start-up with +9.03 ps of static offset, reset release to locked, tt
     - 171.0 µs
   * - static offset of +24.9 ps, reset release to cal_error
     - 288.8 µs
   * - fastest count, band 7 at vcal above
     - 4383 edges in 1024 reference cycles
   * - search started again with the window shut, after the preset fell
     - 8192 ns
   * - CPU time of the bench
     - 102 s

With a working window, locked fell 19 to 63 reference cycles after the rail: the cycles the phase
takes to leave the window, 16 cycles with inwin low, and the two-flop synchroniser. With inwin stuck
high the count alone took 254, 1255 and 5010 cycles, half a slip at each rate, when the div_clk edge
reached the read on the falling edge of ref_clk. The relock time rose from 483.0 ns without the
static offset (commit e7169be) to 531.0 ns with +6.82 ps under a window of 14.96 ps (commit
ee1b732), and to 571.0 ns with +9.03 ps under 14.04 ps (commit f3715e6). With +9.03 ps the window
spans −23.07 to +5.01 ps of the loop's own error, in place of ±14.04 ps, so the loop must settle
further on its late side before locked rises.

At level 0 on the ff and 105 °C table the loop locks at 0.307 V, 67 mV below vmid, where K is 4.3
per volt, while the secant over the 50 mV below vmid gives 3.0 per volt. The slope at the predicted
lock point takes code 4, and Icp·K lands at 1.24 times its design value (1.49 with the secant
below vmid alone, the rule before). The remaining error comes from a table whose K rises faster
than linearly toward 0.2 V, and the model rows bandwidth_low and bandwidth_high are where it must
be judged.

The design synthesises with `yosys -p "read_slang rtl/pll_ctrl.sv; synth -top pll_ctrl"` into
4 178 generic cells at commit d85c16c, against 4 018 at commit e7169be, before the lock detector
of this section, and 9 826 at commit 8dcaf9b, before the band-outer search and the serial
multiply-divide unit. The stock flow's synthesis (Layout) gives 4 409 cells with 724 flops, against
4 298 with 720 at commit e7169be and 11 378 with 1 282 at commit 8dcaf9b. Of the 724 flops, 433
carry no reset: the search's storage and arithmetic, which are always written before they are
read, and the Gray count's and level's synchronisers, which sample on every edge, reset included.
The Gray count's 28 synchroniser flops are clocked on the falling edge of ref_clk.
`make logic-netlist` runs the same cases and the reset test on that generic netlist, outside CI.
At commit d85c16c (``python3 benches/logic/run.py --netlist``, the command that target runs) it
gave 0 failed checks in 25 cases (859 checks), locked_after_switch_ns of 531.0 ns as in RTL, and
0 unknown output bits, in 704.2 CPU-seconds on a machine shared with other runs. The bench reads the level registers as their stored fields (the index N − 10,
band and icp), whose names the generic netlist keeps. The routed
netlist from the OpenROAD flow runs the reset test in bench flow (Layout).

Layout
------

flow/run.sh builds pll_ctrl with the stock OpenROAD flow for asap7 (``make finish``) into an empty
folder on one thread, with the settings of flow/config.mk below. Synthesis maps onto the slow
Liberty, and the repairs after placement, clock-tree synthesis and global routing see the slow and
fast Liberty together.

.. list-table::
   :header-rows: 1
   :widths: 36 16 48

   * - Setting
     - Value
     - Reason
   * - CORE_UTILIZATION
     - 25%
     - room for the router
   * - PLACE_DENSITY
     - 0.40
     - above the padded cells' own density
   * - CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, CELL_PAD_IN_SITES_DETAIL_PLACEMENT
     - 2 and 1 sites
     - pins free of their neighbours, which cut pin access from 2.1 CPU-minutes to 14 s
   * - GPL_TIMING_DRIVEN, GPL_ROUTABILITY_DRIVEN
     - 0
     - saves about 40 CPU-seconds, and the timing repair after placement meets setup without them
   * - MAX_ROUTING_LAYER
     - M5
     - no signal was routed above M5 when M7 was allowed
   * - DETAILED_ROUTE_ARGS
     - -no_pin_access -droute_end_iter 64 -verbose 1
     - the detailed router reuses the access points stored by global routing
   * - HOLD_SLACK_MARGIN
     - 10 ps
     - the flow times both corners in one session, the bench one at a time

In the run below, on one thread, the detailed router (5_2_route) took 12.3 of the build's 15.3
CPU-minutes, on a machine shared with other runs (load average 6 to 8 on 8 cores), against 9.5 of
11.9 at commit e7169be. The build therefore still misses its line of about 8 CPU-minutes (Design
failures, Controller layout). The bench's own CPU time includes the build.

Results of ``signoff sim signoff/pll_ctrl.toml flow -j 1`` at commit 32cb357 (routed layout, timed
at the slow and fast corners with benches/flow_signoff.sdc, the staged P and S held to 934.6 ps):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - worst setup slack, 5% derate
     - 0.0969 ns (slow 0.0969, fast 0.1970)
   * - worst hold slack, 5% derate
     - 0.0297 ns (slow 0.0599, fast 0.0297)
   * - worst crossing slack
     - 0.7317 ns (slow 0.7317, fast 0.8405)
   * - crossing slack at the slow corner: Gray count, request, acknowledge, staged P and S
     - 0.7938, 3.8339, 3.8405 and 0.7317 ns
   * - crossing endpoints constrained
     - 21 (14 Gray bits, 1 request, 1 acknowledge, 5 P and S bits)
   * - routing violations
     - 0
   * - cells, fill excluded
     - 5 410
   * - cell area
     - 677.6 µm²
   * - die area
     - 2847.9 µm²
   * - power, the flow's estimate
     - 0.745 mW
   * - unknown output bits and wrong resets in the routed reset test
     - 0 and 0, in 6 resets
   * - CPU time of the build, from the flow's logs
     - 919.7 s (15.3 minutes)
   * - CPU time of the bench, build included
     - 1028.4 s
