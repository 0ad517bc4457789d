Design failures
===============

Each note gives what failed, its cause and the fix. They are kept in the order they were met.

Sizing tables
-------------

Negative gds in the stacked-device tables
   pmos_lvt_stack2 at ff gave a negative gds at Vgs = 0 when gds was taken by finite differences.
   The solver's 1 pA current tolerance leaves the middle node of the stack several millivolts
   uncertain at leakage currents, and a tighter abstol made the operating point fail. The stack
   values are now taken from an AC solution at each bias point.

Transient step at ss and 0.2 V
   The inverter-delay sweep set its step from the weaker device, which was too coarse for the faster
   edge. The step now follows the stronger device's current.

Descending PMOS sweeps
   Gate sweeps that ran downwards broke the wrdata reader, which requires a rising first column.
   PMOS sweeps now run upwards.

Measurements
------------

Repeated column names and missing headers in wrdata files
   The reader kept only the last of two columns with one name, as ngspice writes a complex vector
   or a repeated scale, and took a first row of numbers as names when wr_vecnames was not set. Both
   now raise an error.

Bad input to the power and tuning-gain measurements
   average_power gave nan for a current that was not finite and a bare ValueError for unequal
   lengths, and tuning_gain divided by zero for two points at one vctrl. Both now raise a
   measurement error.

Regulator, bias and loop filter
-------------------------------

Filter leakage through a floating vmid
   With preset low, the divider's off switches let vmid drift to about 0.6 V, and the filter's slvt
   switches then fed 500 nA into vctrl at ss, worth hundreds of picoseconds of static phase error.
   The bias cell now parks vmid and vcal at vdd between presets and the filter switches are NMOS
   only, so they sit at negative gate-source voltage and leak a few nanoamperes. A delay chain
   opens the divider's bottom switch only after the filter switches are off.

Divider source resistance
   Switch on-resistance was about 75 Ω per 96 fins, which gave 156 Ω of vmid source resistance at
   ss. A 512-fin lvt top switch and a 640-fin rvt bottom switch bring it to 92 Ω, and the bottom
   resistor was trimmed to centre vmid within about 2 mV.

Regulator peaking at light load
   The ring draws only 0.03 to 0.8 mA, not the 1 to 3 mA first assumed. At light load the pass gate
   sat near vdd, the OTA load left saturation, G reached 1.17 at vctrl = 0.20 V and the response
   peaked by 3 to 4 dB. A 0.4 mA bleeder on vreg, Miller compensation and stacked OTA devices fixed
   it.

Supply rejection at the top of the window at ss
   Rejection was 34 dB at vctrl = 0.50 V, because the single pass device sat at the edge of
   saturation. The pass device is now two stacked slvt devices, G was lowered from 1.03 to 1.01 and
   the OTA loads grew to 16 fins, giving 45.8 dB at 1 MHz.

Operating point of large regulator decks
   A deck holding the ring with several regulator and bias copies failed its operating point with
   NaN on every node, and the failure came and went with unrelated edits. The regulator bench now
   starts its transients from zero with uic and takes rejection and bandwidth from step responses.

Start-up current in the bias cell
   The start-up pull-up drew 7.5 to 11 µA at all times. Its gate now sits on the reference-resistor
   node, so it drops to about 1 µA once the reference runs.

PFD and charge pump
-------------------

Overlap too long in the first PFD
   Reset was taken from the buffered outputs through a chain of rvt inverters, which gave 106 ps of
   up/down overlap at tt and 120 ps at ss. Reset now comes from the latch nodes through one 3-fin rvt
   NAND, which gives 40 to 65 ps over the corners.

Up/down mismatch at the top of the window
   Mismatch reached 9.2% at ss with vctrl = 0.50 V, because the matching amplifier's output cannot go
   below its tail node and the 2-fin up units then lacked headroom. 4-fin up units and 16-fin PMOS
   switches let the bias rest higher, and mismatch fell to 2.1%.

Current into vctrl with the pump disabled
   Turning only the current sources off left 77 nA, carried by the still-toggling switches from the
   dummy node. Pass gates now hold the main switches off and the dummies on while the follower keeps
   the node behind them at vctrl, which leaves 9 to 130 pA.

Skew between up and upb
   upb rose 5 ps after up fell, because the inverter ahead of the matching pass gate was weak on its
   rising edge. A 5-fin PMOS there brings every edge pair within 1 ps.

PFD start-up state
   With ref and div both low, the PFD's reset loop has a mid-level operating point besides idle,
   and ngspice can resolve it with dn held high, which would pump from t = 0 and abort some
   transients. The benches start the two state latches low. In the product the preset phase with
   the pump disabled covers power-up. The reset is still ended by the faster of the two latches, so
   a start state with one latch set relies on the next edge to clear it; this is open.

Ring and output buffer
----------------------

Tuning gain too high
   The first ring (stacked slvt devices, no degeneration) gave K of 4.6 to 7.1 per volt at tt and up
   to 8.5 at ss and 0 °C, because at vreg near 0.36 V the devices sit close to threshold. Single slvt
   devices at twice the fins on 180 Ω source resistors bring K at the 5.0 GHz lock point to about 4
   per volt at tt. The cost is a wider spread of the bands with temperature.

Operating point at 0 °C
   The buffer biased clk_div at mid-rail at DC, and the prescaler's dynamic stages then made the
   operating point diverge. clk_div is now biased 25 mV below threshold, so it rests low, and the
   benches give floating nodes a DC path with rshunt = 1 GΩ.

Time step too small on clk_out edges
   Steps of 8 ps or more sometimes stopped ngspice on a clk_out edge. The ring bench caps the step
   at 5 ps.

Duty cycle at ss and 105 °C
   The buffer's last PMOS rose too slowly into 20 fF, giving 44% at 8.8 GHz. The last stage is now
   20:16 fins and the middle one 6:5, giving 48.4 to 50.6% everywhere.

Frequency search in the ring bench
   A first guess of 0.5 GHz was too high for band 0 at 0.20 V and 0 °C, and the failed measurement
   broke the points after it. The bench now starts at 0.12 GHz, carries the last growth into the
   next guess and reruns any point whose step was too coarse.

Divider
-------

div_clk polarity
   The div_clk buffer was fed from the inverted terminal-count node, so div_clk was low during the
   terminal count and rose one prescaler cycle late. Each period still counted N, and only the
   divider bench, which starts from a forced state, showed it. The buffer now takes the true node.

Operating point of the TSPC stages
   The DC operating point failed because the TSPC dynamic nodes have no DC path. The divider benches
   start their transients from 0 V with uic, which also exercises power-up.

Time step too small at ff
   With 10 ps steps ngspice stopped at ff and 0 °C shortly after the clock source's corners. Extra
   driver capacitance, xmu, abstol and offset source levels did not hold. Capping the step at 5 ps
   fixed it at every corner.

Divider bench run time
   Starting every pair from power-up and judging three periods took 6.4 CPU-minutes. Each pair now
   starts one prescaler cycle before a terminal count and judges two periods, about 4.4 minutes.

Closing the loop
----------------

The loop was closed first with every block behavioural (behavioural/), then the blocks were swapped
to transistors one at a time with scripts/swap_loop.py. The bias, loop filter, regulator, ring and
output buffer swapped with no fault.

PFD starting with dn high
   With the PFD and pump on transistors the loop failed to lock: the PFD came up with dn high and
   pumped from t = 0, so the first compared edges were 551 ps apart and the loop slipped cycles. The
   loop bench starts the PFD's two state latches low.

Floating TSPC nodes in the loop decks
   With the divider on transistors the ring measurements of the loop bench failed their operating
   point. Every loop deck now sets rshunt = 1 GΩ, which moves the static phase by about 0.1 ps.

Divider edge at t = 0
   The transistor divider starts with div_clk high, and the PFD took that level as an edge just after
   t = 0. A clearing reference pulse was tried and rejected, because it moved vctrl and shifted the
   first divider edge by 19 ps. The reference now starts at the divider's own level, so the PFD gives
   one joint up and down pulse that nets no charge.

Start vctrl off at ss
   At ss the ring bench put the lock vctrl 1.3 mV low, because a ring alone runs 0.1 to 0.4% faster
   than the same ring inside the loop. Lock then took 181 ns. The bench now corrects the start vctrl
   and the reference placement by the divider period that its open-loop run measures.

Controller
----------

Search repeated at level 10 took the start-up path
   The first RTL told a search after loss of lock from the start-up search by its last level,
   which is 10 in both when level 10 is in use, so the repeated search would have closed the loop
   on level[3:0] in place of the level in use. Found on reading before any run. A flag now marks
   the search that covers every level.

Part-select of a packed array element in Icarus
   Icarus 13 stopped with an elaboration error, and then an assertion, on level_regs[calc_level][15:11],
   a part-select of an element chosen by a variable. The element is now read into its own signal
   first, which Yosys and Verilator take as well.

Falling edge scheduled in the past
   In case exact_reference_edges the behavioural loop closed while div_clk was high and scheduled
   the end of that pulse before the present time, which stopped the case. The pulse now ends no
   earlier than the present.

Level refused in case highest_rate
   The case switched to level 0, which the fast table leaves uncovered, so the switch-over was
   rightly refused and the case failed. It now switches to the lowest level that the band search
   model covers on the same counts.

Controls read before their own edge
   Handing div_clk to a simulator clock while the loop is open cut the bench from 121 to 16
   CPU-seconds, but its first version counted some bands at the wrong rate (band 1 at vmid gave 851
   edges against 1045). Controls that change on the same edge were read one by one as they changed,
   and controls read on a reference edge could predate that edge's own update, so a later change
   never woke the bench. The bench now reads the controls once the edge has settled, and again when
   it hands over. Every count then matched the table to the edge.

Model and loop benches
----------------------

clk_out period drifting after the start
   Band-table points read on clk_out drifted by 0.8% over the first 10 ns, while the ring node n1
   settled within 0.05% by 3 ns. The output buffer's ac coupling (200 kΩ with 10 fF) was still
   moving its switching point. The band table is now read on n1, whose frequency clk_out follows
   once settled.

Regulator ringing after a vctrl step
   The band table steps vctrl through its points in one run per band. After a 50 mV step the ring
   period undershoots and rings for about 2.5 ns (0.7% low after 1.2 ns, within 0.03% after 3 ns,
   tt). Holding each point 3 ns would have doubled the table's cost, so each point is held 1.2 ns
   before its window. The error is worth about 2 mV of lock vctrl, inside the search's guard.

Time step in the band table
   A 12 ps step cap stopped ngspice with 'timestep too small' on the bias cell's tail node in the
   band-table staircase. The table keeps 8 ps at most and 25 steps to the shortest period.

Pump code steps in one run
   Stepping the pump code every 1.5 ns in one run left the up current up to 1% short of a run with
   the code fixed, since the up legs settle more slowly than the down legs. A 2.5 ns hold agrees
   within 0.2%.

Up current 98 ns after en rises
   The model bench at tt (first run, old pump) measured the up current of the level-10 code
   reaching 95% of its held value 97.9 ns after en rises, against 0.7 ns for the down current. This
   is the fault of R-6 in the design review, which the pump carries.

Acquisition bench
-----------------

Phase-error traces paired across half a period
   Pairing the schematic and model errors by their nearest reference edge gave a difference of
   3.6 ns at ss and 105 °C (first run of acquire-ss-hot, commit 896cfc1). The error passed half a reference period at 72 ns in the schematic and
   at 64 ns in the model, so between those times the two traces named different reference edges
   for nearly the same phase. Each trace is now unwrapped, read at the other's divider edges, and
   the difference taken modulo the period, which gives 233 ps (acquire-ss-hot at commit 43e758f).

vctrl pulled during the preset
   With the pump enabled 8 ns before the release, its down pulses pulled vctrl 6.3 mV below its held
   level through the 1.5 kΩ vctrl preset switch at ss and 105 °C, while C1 moved 0.6 mV (schematic,
   acquire-ss-hot). The model
   was first started from vctrl's level, which put C1's charge 6 mV low. It now starts from C1's
   level, since vctrl returns to C1 within R1·C2 of the release.
