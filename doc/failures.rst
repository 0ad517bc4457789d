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
   at 7 ps. A column that stops ngspice is not run again, and the bench fails with ngspice's
   message.

Duty cycle at ss and 105 °C
   The buffer's last PMOS rose too slowly into 20 fF, giving 44% at 8.8 GHz. The last stage is now
   20:16 fins and the middle one 6:5, giving 48.4 to 50.6% everywhere.

Frequency search in the ring bench
   A first guess of 0.5 GHz was too high for band 0 at 0.20 V and 0 °C, and the failed measurement
   broke the points after it. The bench now takes its bounds from a probe of band 7 at 0.50 V and
   from the column of vctrl above, and reruns any column whose step was too coarse or whose hold
   was short of three periods.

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
   driver capacitance, xmu, abstol and offset source levels did not hold. With the sine clock the
   2.0 GHz run at ff and 0 °C still stopped at a 10 ps step on the driver node clock_mid, 3.77 ns
   in with wire loads at 1 and 1.78 ns in with them doubled, and the bench ran it again at 5 ps,
   which passed
   (``signoff sim signoff/pll.toml divider --corner ff -j 1``, with and without ``-D wire=2``, at
   commit 14f9c32). The bench now steps at most 5 ps at ff and 0 °C and 10 ps elsewhere, and a
   run that stops ngspice is not repeated. Only the 2.0 GHz run is affected, since the step of
   the others is a 50th of a shorter period.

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

Pump codes, enable and the vcal side
------------------------------------

Linear pump codes
   The first pump stepped Icp by 5 µA a code, so neighbouring codes differed by 2x and 1.5x at the
   low end and Icp·K landed up to a third off its design value. Code c now selects 10, 12, 14, 17, 21,
   25, 30 or 36 units of 0.83 µA through a thermometer of seven segments, within 3% of 1.2 a code.

Slow up current after enable
   With en low the first pump turned off its matching amplifier and pulled vbp to vdd, so at ss and
   105 °C the up current took about 70 ns to reach full value after en rose. Only the code now selects
   the current legs. With en low both currents are steered through the dummy switches into the
   follower, the replica loop stays biased, and both currents are within 5% in under 0.2 ns.

Solver stop at the PFD reset in the held runs
   The pump bench's held runs stopped with "timestep too small" at the PFD reset that ends the held
   up phase, with a 20 ps largest step. A 10 ps largest step holds at every corner.

Ringing on the held source's current
   At ff the trapezoidal rule left the current of the ideal vctrl source alternating 7% about its mean
   from one time point to the next once en had risen, and the settling figure read the whole span.
   Settling is now judged on a 50 ps trailing mean of that current.

Preset bench run time
   A third bias cell and filter for vcal below vmid, and the larger pump, took the preset bench from
   26 to 57 CPU-seconds at ss. Its largest time step went from 5 to 10 ps, which moves the residuals
   by about 0.01 mV. A 20 ps step stopped the solver at the preset release at tt.

Operating point of the loop bench's ring decks
   With the new bias cell the loop bench's lock-point deck (ring, regulator and bias at two vctrl
   values) stopped at its first time point at tt. Dynamic gmin stepping had ended on a solution with
   vreg at -426 V. The bias cell of run pll-w1 with one extra inverter added fails the same way, so
   the deck's operating point and not the cell is at fault. With gmin stepping skipped
   (``.options gminsteps=0``), ngspice steps the sources instead and the deck passes with either cell.
   With that option added to the loop bench for one run at tt, outside the committed bench, the loop
   locked in 40.7 ns at K = 3.99 per volt with pump code 3 (schematic, commit 5c3b5b7).

Supply bench
------------

Start-up drift of the ring
   After a start from its operating point the ring's frequency still falls by about 0.05% between
   10 and 30 ns, with vreg already settled to a microvolt, as the bank plates behind open switches
   settle. Against the edges before the step, that drift read as part of a 10 mV step's settled
   shift. Each point now runs three transients from one operating point (no step, +10 mV, −10 mV),
   and every time error is taken against the same edge of the run without the step.

Ring start from a forced node
   Starting the ring with .ic on n1 made the first time step fail at one probe point at ss
   ("timestep too small" at the initial timepoint). The supply decks start the ring with a small
   charge kick on n3, as the ring bench does.

Lock points from a vctrl staircase
   Stepping vctrl by 40 mV within one transient and counting 1.0 ns after each step read band 2 at
   ss 4.5% low, because the regulator and the bank plates were still settling, and a band switch
   within one transient left band 6 reading 5.0 GHz where it runs 4.35 GHz. The bench keeps the
   band survey in one transient, where it only chooses the band, and measures each tuning point in a
   transient of its own.

Fast supply step (R-8)
   A 10 mV step with a 20 ps edge moves clk_out by up to 21 ps at ss, 16 ps at tt and 14 ps at ff,
   against 10 ps. The time error builds up over about 2 ns after the step and stays, so it is the
   integral of vreg's excursion while the regulator recovers. The fix belongs to the regulator
   (more decoupling on vreg or a faster loop) and is open (Regulator compensation and rejection).

Shift fitted before the bias filter settled
   The steps ran to 10.5 ns and fitted the settled shift 5.5 to 8.5 ns after the step, while the
   regulator's bias filter, whose time constant is about 25 ns at ss, was still carrying the bias
   cell's share of the step into vreg with the sign opposite to the pass device's. At ss, band 6 at
   the 5.0 GHz lock point, the ring's shift for +10 mV read +0.0023% there and −0.0170% 145 ns after
   the step. The steps then ran to 81.2 ns and every figure was fitted from 75 ns after the step on,
   and the model's df/f is taken from the ring node n1 rather than from clk_out. Since commit
   dfa69ca the settled figures come from runs held at the other supply from their own operating
   point, which need no settling of the filter (document Supply sensitivity).

Time-out after the longer steps
   The first run with the longer steps (``signoff sim signoff/pll.toml supply --corner tt -j 1`` at
   commit 204e57d, on a machine shared with a clean-clone CI) stopped at the bench's 10-minute
   time-out in the third lock point, after 141 and 191 CPU-seconds for the first two. The supply
   bench's time-out is now 30 minutes and the model bench's 45 (commit 015f959).

Divider bench
-------------

Run time
   Two periods for each pair at 2 and 7 GHz, each pair a run of its own with 5 ps steps, took 26
   CPU-minutes for three corners at both temperatures. Each frequency is now one transient in
   which the codes change six input cycles after each boundary, as the controller applies a new
   level, so one period for each pair is judged with no start-up between pairs. Above 4 GHz the
   time step is set by the truncation error rather than the step cap (halving the steps a cycle at
   11 GHz saved 5% of the CPU time and moved div_clk by 0.9 ps), so a set of eleven periods costs
   about 27 CPU-seconds at any frequency there, and the 44 periods of row divider_judged came from
   2.0, 5.0 and 7.0 GHz and the ring's top frequency. A second round at the top frequency has since
   been added, so that two periods of each pair are judged there (row divider_judged_top, 22
   periods), and row divider_judged counts 55. Dropping the 5.0 GHz run to pay for that round was
   tried and undone, because 5.0 GHz is the divider's input at level 10 and no row may lose what it
   judges.

Time step at 2 GHz
   With 7 or 10 ps steps at 2 GHz ngspice stopped on a too-small step at ff and 0 °C, at different
   times in different runs, also with source edges of five steps and with gear integration. A
   rerun at 5 ps after such a stop was tried, and sign-off counted the logged stop as a failed
   run. The divider bench therefore caps the step at 5 ps at ff and at 10 ps elsewhere, where no stop was
   seen in more than twenty runs at tt and ss, with wire loads at 1 and 2.

First period at high frequency
   With every wire load doubled, at ss and 105 °C and 8.0 GHz, the first judged period counted 11
   for N = 10. The first clock edge came 98 ps after the start, before the forced start state had
   settled, so div_clk rose by itself 0.3 ps ahead of the second clock edge. A leading pair showed
   the same extra count on whatever pair came first. The first clock edge now comes no earlier than
   250 ps, and every pair counts right there.

Regulator and ring, temperature drift and noise
-----------------------------------------------

Temperature offset bounded by the gain rows
   An offset of −0.6 to −0.8 mV/°C in vreg was planned to cancel the first ring's 26 to 36% rise in
   mid-rail frequency from 0 to 105 °C. An offset b moves vreg/vctrl by b/vctrl, which is 5b at
   vctrl = 0.20 V, and the gain rows hold that ratio between 1.0 and 1.2 at 25 °C (tt) and 105 °C
   (ss), so the offset can change by at most 40 mV between the two. The regulator now falls
   about 0.40 mV/°C at fixed vctrl, and its gain was raised from 1.01 to about 1.18 so that the ring
   sits near 0.40 V at mid-rail, where its own rise is about 22% and K about 3.5 per volt. Three
   designs were run on the ring bench at ss (schematic): 0.43 mV/°C with a 1.2 gain gave 9.1%, the
   same with a cascoded offset device and a 1.15 gain gave 10.0%, and the final 0.40 mV/°C with a
   1.18 gain gives 9.9% (bench drift 9.93%). The row is met with little margin at ss.

Bank switches drifting with temperature
   The switched bands drifted 2 to 3% more than band 7, because the on-resistance of the bank
   switches rises with temperature and isolates part of each capacitor when hot. The switches were
   doubled (ron·c near 2 ps), which brought bands 0 to 7 within 1.1% of each other.

Regulator peaking after the amplifier current rose
   The amplifier tail went from 20 µA to 400 µA for noise, and with the old 40 fF Miller capacitor the
   closed loop peaked by 10 to 18 dB. At ss and 0 °C band 1 at vctrl = 0.20 V then rang for several
   nanoseconds and the ring bench's period check failed. A 1 pF Miller capacitor with a 200 Ω zero
   resistor, and a wider upper pass device, remove the peaking. The zero resistor was first 300 Ω,
   which let the loop peak by 15 dB under a 600 Ω load at ff and vctrl = 0.50 V. With 200 Ω an AC
   check of the regulator alone, loaded by 600 Ω to 8 kΩ, peaks by at most 2.9 dB at ff (0 °C) and
   1.5 dB at tt and not at all at ss (105 °C).

Supply rejection of the unequal input pair
   With the offset device alone on fb, rejection fell to 34 dB at ss, because its drain follows the
   supply through the load mirror, and to 28 dB at vctrl = 0.50 V, where the mirror node left it no
   headroom. An slvt cascode above the offset device and 480-fin loads in weak inversion restored
   43 to 48 dB at 1 MHz for vctrl = 0.35 and 0.50 V. At vctrl = 0.20 V and ss the figure is 39.7 dB,
   0.3 dB short of the 40 dB line, and this is open (Regulator compensation and rejection).

Bias filter against supply rejection
   A 1 µs filter on the tail bias cut the bias cell's noise, but the bias cell's supply dependence
   takes the same path and cancels part of the pass device's own, so rejection at 1 MHz fell below
   40 dB. A 5 pF capacitor on the bias diode (about 10 MHz) keeps most of the noise gain and the
   rejection.

Operating point for the regulator's .noise
   ngspice found no operating point with the ring in the regulator deck, nor for the three regulator
   copies with their bias cells in one deck. The regulator bench now runs the sweep with the ring,
   then each loaded copy alone from its operating point, and .noise on the mid-rail copy.

CPU time of plain decks
   ngspice's rusage reports elapsed time, not CPU time, so a plain deck cannot print its CPU
   seconds. The ring and regulator benches are now command benches that run their decks through the
   loop bench's runner, which reads the CPU time of each ngspice run.

Fast supply step through the Miller capacitor
   A 10 mV supply step with a 20 ps edge lifts vreg by about 4.8 mV within 0.3 ns at ss, which
   decays in about 0.5 ns. The pass gate follows the supply through the pass device's gate
   capacitance, and the 1 pF Miller capacitor carries that step into vreg. A check deck of the
   regulator, ring, buffer and prescaler at mid-rail (run twice, with and without the step, clk_out
   edges compared) gives 12.3 ps of clk_out time error at ss (band 6, 4.8 GHz), 6.4 ps at tt and
   3.7 ps at ff, against 15 ps for the first regulator in the same deck and the 10 ps line. Larger
   decoupling on vreg and a capacitor from the gate to vdd did not change the figure, and moving the
   compensation to the gate or to the amplifier's stack node made the loop peak by 5 to 30 dB. This
   check deck was not kept, and its three changes carry no sizes or runs. The attempts since are
   in Regulator compensation and rejection.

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
   The model bench at tt on the pump of run pll-w1 (commit be0345f, schematic) measured the up
   current of the level-10 code reaching 95% of its held value 97.9 ns after en rises, against
   0.7 ns for the down current. This is the fault R-6 of the design review. With the charge pump and
   bias cell of commit ced3f2b, which keep the matching loop biased, both settle within 0.1 ns.

Pump enable run stopped at ff
   The enable runs of the pump, at a 100 ps largest step, stopped with 'timestep too small' on the
   reference driver's edge at ff. They now run 20 ns at a 10 ps step. A pump still short of 95% of
   its current at 20 ns fails the bench.

Band-table staircase stopped at ff and 0 °C
   Band 0's staircase at ff and 0 °C stopped with 'timestep too small' on ibias_ota at an 8 ps
   step, and the same deck passed at 4 ps. On the present blocks no staircase stops at 8 ps. Bench
   model (``signoff sim signoff/pll.toml model --corner C -j 1``) ran at ss and ff with wire loads
   doubled and at ss with them at 1 at commit 14f9c32, where a stalled staircase would still have
   been run again and none was, and at tt, ss and ff with wire loads at 1 and at ss and ff with
   them doubled at commit 07ac358, which runs none again, and every band table passed. The table
   keeps its 8 ps cap at every corner, and a staircase that stops ngspice fails the bench.

Noise notes in the parameters
   The noise estimate returns a note in words beside its spectra, which the parameter check refused
   at ss. Notes now go to the bench's log.

Divider rate read while the buffer settled
   At ss the transistor loop's phase error decayed to 10 ps and stayed there for 30 cycles, while the
   model reached zero by the seventh, so agreement read 27% (signoff sim of bench loop at ss,
   commit 56ac438). The loop's ring was started with n1 held at 0 V, which leaves the output
   buffer's coupling capacitors a step that settles with 200 kΩ and 10 fF over about 10 ns.
   clk_div's period was still 0.2% short at 5 ns, the open-loop run read the divider 0.195% slow,
   and the start vctrl was corrected by that much, so the loop began with a frequency error. The
   ring now starts from its mid-level with n3 12 mV off, and clk_div's period settles by 3 ns (the
   same open-loop deck read the divider 0.02% slow). Agreement at ss then read 9.3%, lock came
   27.6 ns after the step and the static phase error fell from 6.9 to 0.65 ps (signoff sim of bench
   loop at ss, commit 8874eaa, with the bias cell and charge pump of commit ced3f2b).

Random jitter at 2.5 GHz at ss
   The model bench at ss gave 5.13 ps at 2.5 GHz against the 5 ps limit, and 4.27 ps at 5.0 GHz
   (model estimate, signoff sim of bench model at ss, commit 8874eaa, with the bias cell and charge
   pump of commit ced3f2b). The regulator's noise on vreg is the largest share at both levels (3.95
   and 3.24 ps), ahead of R1 (2.43 and 1.98 ps), the ring (2.11 and 1.86 ps) and the pump (0.59 and
   0.57 ps). That run had the regulator of run pll-w1, whose noise R-12 has since lowered from 11 to
   3.35 nV/√Hz at tt, so the figure must be taken again on the present regulator.

Supply jitter below zero
   Bench model gave supply_jitter_pp_ps = -16.2 at ss and -4.2 at ff (commit 8874eaa) and -4.6 at
   tt (commit 56ac438), each with the bias cell and charge pump of commit ced3f2b. The
   regulated ring slows as vdd rises (df/f of -0.080% for +10 mV at ss), and the model carries the
   sign of df/f into a peak-to-peak figure, which must take its magnitude. The model now takes
   the size of df/f (test test_supply_jitter_takes_the_size_of_a_falling_sensitivity).

Levels 0 and 1 uncovered at ff for a calibration at 105 °C
   The model bench's run at ff and 105 °C found levels 0 and 1 refused by the search rule: no band
   lies within ±100 mV of vmid for 2.5 or 2.75 GHz when the ring is hot (row calibration_coverage,
   signoff sim of bench model at ff, commit 8874eaa, with the bias cell and charge pump of commit
   ced3f2b). Calibration at 0 °C covers every level there, as it does at tt and ss. The present
   ring refuses the same two levels at ff and 105 °C (run pll-w1 at commit 356a315), where band 0
   runs 3.65 GHz at mid-rail and tunes down to 2.56 GHz at 0.25 V, so both lie inside the window
   but more than 100 mV below vmid. The window reaches about 167 mV below vmid at ff and 130 mV
   below it at ss, so the rule now accepts a predicted lock point from 130 mV below vmid to 100 mV
   above it, in model/search.py and pll_ctrl alike, and the model still refuses any level whose
   lock point leaves the window less its 10 mV guard at either temperature end. Level 1 is covered
   since (signoff sim of bench model at ff, commit cff85d4). Level 0 is not: the secant from
   vmid − 50 mV is far shallower than the curve further down, so its predicted lock point lies
   beyond the acceptance. A slower band 0 would bring level 0 nearer vmid, but the pump code would
   still come from that shallow secant while the lock point's K is steep, which drives the
   bandwidth over 15 MHz, as level 1 already reaches 14.6 MHz there. The row stayed open until the
   fourth attempt below.

PFD set at the start at ff
   At ff the loop failed its check that the PFD is idle before the first compared edges: up rose at
   21 ps and pumped for 3.6 ns, so the divider's first edge came 470 ps early (signoff sim of bench
   loop at ff, commit 8874eaa). Both inputs start high, and only the latches' outputs were held low
   for the operating point, so the ref flop's inner nodes could resolve as if ref had just risen.
   The decks now also hold each flop's inner pair as after a reset with its clock high (u1 and d1
   low, u2 and d2 high) and the latches' complements high. The loop then locked at ff 75.9 ns after
   the step with agreement 3.5% (commit 8b26c79).

PFD set at the start of the acquisition runs
   The acquisition bench holds only the PFD latches' outputs for its operating point. At tt, with
   div_clk starting high, the div flop resolved as if div_clk had just risen, dn rose 24 ps after
   the start, and the first reference edge reset both, so the default start paired each divider
   edge with the next reference edge (run acquire-tt at commit 9800940, schematic). The pump is
   enabled only at 8 ns, so no charge was pumped, and the loop locked. The start with the up latch
   set holds the div flop as after a reset and paired the edges the other way (run
   acquire-tt-pfd-up, same commit). The default start is left as it was run at commit 43e758f,
   and it is described as it behaves in the acquisition document.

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

Whole sign-off run
------------------

Operating point of the ring and regulator decks with the sources stepped
   In the first whole run after the blocks were merged (run pll-w1 at commit 356a315) the ring
   bench at ff and 0 °C and the regulator bench's mid-rail copy at tt and ss found no operating
   point ('Transient op failed, timestep too small'). The loop decks had been moved to source
   stepping (gminsteps=0), because gmin stepping could end on a false solution with the new bias
   cell, and the ring and regulator benches use the same runner, whose decks had been designed with
   gmin stepping. The runner was then made to run a deck once more with gmin stepping when its
   operating point failed with the sources stepped, and to log it. Both benches then passed
   (signoff sim at commit cff85d4), the ring at ff and 0 °C at twice its CPU time.

Rerun with gmin stepping removed
   The rerun overwrote the first log, so ngspice's message was lost and only the bench's own line
   told of the failure. It was taken out. The runner now runs every deck once with the sources
   stepped, unless the bench asks for gmin stepping or another option when it builds the deck, and
   a failed operating point stops the bench with ngspice's message. No deck has needed a setting of
   its own. In the runs listed below, the two cases above among them, every deck found its
   operating point with the sources stepped on its first run (schematic, ``signoff sim
   signoff/pll.toml BENCH --corner C -j 1``, with ``-D wire=2`` for the doubled wire loads, at
   commit 5627213).

   .. list-table::
      :header-rows: 1

      * - Bench
        - Wire loads at 1
        - Wire loads doubled
      * - ring
        - ff (0 and 105 °C)
        - ff (0 and 105 °C)
      * - regulator, supply, drift
        - tt, ss, ff
        - ss
      * - model
        - ss (105 °C, and 0 and 105 °C for calibration_coverage)
        - not run
      * - divider
        - ss (0 and 105 °C)
        - not run
      * - mismatch
        - tt, ss, ff (each also at 0 and 105 °C)
        - not run

Supply bench lock point beyond its probes at ff
   At ff and 0 °C level 0 lies in band 0 near 0.29 V, 80 mV below vmid, while the bench probes
   40 mV either side of vmid. The parabola through the probes put the lock point at 0.276 V, where
   the ring ran 2.353 GHz, 5.9% below its level, and the bench stopped (run pll-w1 at commit
   356a315). K grows fast towards the foot of the window. A lock point predicted beyond the probes is
   now probed itself and the curve fitted again through the nearest three points, and the bench
   found 2.504 GHz at 0.288 V (signoff sim at commit cff85d4).

Prescaler bench without CPU seconds
   The prescaler deck printed no CPU time. It now ends with the same ngspice_cpu line as the pump
   and preset decks, and its post script prints cpu_s: 42 CPU-seconds at each temperature
   (signoff sim at commit a3d6408).

Mismatch
--------

Static phase error of the pump under mismatch
   With 10 mV sigma of delvtrand on every device, the zero-charge skew of the PFD and pump at
   vctrl = 0.36 V and code 5 reaches +24.9 ps at tt, +23.7 ps at ss and +20.7 ps at ff over seeds
   1 to 8 (seed 3), against 10 ps (stretch row static_phase_error_mismatch, schematic,
   ``signoff sim signoff/pll.toml mismatch -j 2`` at commit 5b7e802). Seeds 9 to 40 at ss spread
   wider, with a sigma of 23 ps at 0 °C and 19 ps at 105 °C, and seed 21 reaches +71.5 ps at 0 °C
   (``make mismatch-seeds`` at commit 81dfefd). Without offsets the deck gives about +2 ps. With
   the draws kept on one group of devices (commit fc96eee), the pump's up and down current legs,
   main and replica, give most of it (+49.6 ps for seed 21), while the switches with their gate
   drive and the PFD stay within 7.1 ps. Every leg is one wide instance that takes a single offset,
   so its current is off by gm/ID times that offset, and the static error is that share of Icp
   times the up/down overlap (66 ps at ss). The circuits were not changed here. The repair would
   build each leg from unit instances, so that their offsets average, run the mirrors at a lower
   gm/ID (two stacked devices), and keep the overlap nearer its 30 ps floor.

Charge per cycle with the default charge tolerance
   The mismatch bench's zero-charge skew of one seed at ff moved from −11.9 ps to −16.2 ps between
   runs that differed only in reltol and step, and three or four of eight seeds stopped at ff and
   0 °C on a too-small time step at the reference driver. ngspice's default chgtol of 10 fC is far
   above the charge of a femtofarad node, so the step control all but ignored those nodes. The
   bench's decks now set chgtol = 1e-16, which agrees with a quarter of the step and a tenfold
   tighter tolerance within 0.3 ps, and no seed stalls. The pump bench's offset_ps is taken with the
   default and may carry the same error.

Doubled wire loads
------------------

Bandwidth over its limit at ff with every wire load doubled
   The first run with every wire load doubled (pll-w2 at commit 7a18507, stopped after its model
   bench) gave bandwidth_high = 16.60 MHz at ff against 15 MHz, and a phase margin of 57.4°. The
   case was level 0 calibrated at 105 °C and run at 0 °C with the passives at ×0.85: band 0 locked
   79 mV below vmid, where K is 4.91 per volt, with pump code 5. The doubled wires slow the ring by
   2 to 3.5%, so level 0 passed the search at this calibration, which had refused it at wire = 1.
   Its code came from the secant between vcal below and vmid, whose slope belongs 25 mV below vmid,
   while the ring tunes more steeply further down, so Icp·K landed at 125 µA/V. The pump code now
   comes from the slope at the predicted lock point, taken as linear in vctrl through the two
   secants, in model/search.py and pll_ctrl alike (cocotb case level0_fast_hot checks it on the
   controller). With it the model gave 7.71 to 12.37 MHz at wire = 1 and 7.74 to 12.22 MHz at
   wire = 2 over the three corners (model, runs pll-w1 and pll-w2 at commit a7d6c15), and the
   lowest bandwidth at tt rose from 7.04 to 7.71 MHz.

Level 0 at ff for a calibration at 105 °C, fourth attempt
   The same secant also set the predicted lock point: ln of the target over the count divided by a
   slope that is too shallow for a point 100 mV or more below vmid, so level 0 at ff and 105 °C
   was predicted beyond the acceptance (the three attempts above). The rule now makes a second
   estimate with the slope half-way to the first, which is the mean slope over the span when the
   slope is linear in vctrl. Both estimates use the shared divider of pll_ctrl, and the products
   are bounded so that they fit its 36-bit numerator. calibration_coverage then found no
   uncovered level at any corner or calibration temperature, at either wire setting (model, runs
   pll-w1 and pll-w2 at commit a7d6c15). The start-up takes about 30 µs longer for the extra
   divisions: locked rose 162.4 µs after reset release in the logic bench's start-up case.

Divider at the ring's top frequency at ss and 105 °C with doubled wire loads
   With every wire load doubled, band 7 runs 7.51 GHz at ss and 105 °C, and at the bench's
   7.7 GHz the pair P = 3, S = 1 counted 11 input cycles instead of 10 (run pll-w2 at commit
   a7d6c15, and at commit 69db283). The division itself was right, since every div_clk period held
   N input periods within 0.07 of one, and the swallow counter's mc reached the prescaler in time.
   The bench counts clk edges between div_clk edges, and div_clk lagged its clk edge by 132 ps,
   one input period at 7.6 GHz. The first div_clk edge leaves the forced start state 6 to 8 ps sooner
   than the later ones, so from 7.6 GHz on it fell before its clk edge and the next one after, and
   the first period took one edge too many. Runs of the bench's deck one frequency at a time
   counted right up to 7.5 GHz. The miss at 9.9 GHz with the passives at ×0.85 (Crossings below)
   has the same cause, with a lag of 102 ps at wire = 1. Stage 2 and the pull-up of the program
   counter's ld flop and the first div_clk inverter were enlarged (Divider at the ring's top
   frequency, Delay to div_clk). The lag fell to 99 ps at wire = 2 and 77 ps at wire = 1, and the
   divider counted right up to 10.0 and at least 12.0 GHz. The divider bench then met its rows at
   ss, tt and ff with both wire settings (signoff sim of bench divider at commit a2db583).

Crossings
---------

Supply bench survey window at ss and 0 °C
   With wire loads doubled, bands 0 and 1 run 1.68 and 1.95 GHz at vdd/2 at ss, 0.665 V and
   0 °C, and the supply bench's 1 ns count window held a single clk_out edge, so the bench stopped
   (run crossings-w2 at commit 51f31b3). The survey is now preceded by a 3.5 ns run of band 0
   alone, the slowest band, and the survey's count window is three of its periods, or 1 ns where
   that is longer. Each hold keeps 0.5 ns before its window. At ss_cold with wire loads doubled the
   window is 1.789 ns and the bench ran to its figures (``signoff sim benches/crossings.toml supply
   --corner ss_cold -D wire=2`` at commit f48e615). At tt and ss the longer window moves the lock
   points by 0.2 mV at most, and supply_step and supply_fast_step by less than 1%.

Regulator .noise operating point at ss and 0 °C
   The regulator bench's mid-rail copy found its transient operating point but not the one of
   the .noise that follows, by any stepping method (run crossings-w2 at commit 51f31b3). The
   .noise now runs in a deck of its own, with every node of the copy's transient operating point,
   read from that run's log, given as a .nodeset. At ss_cold the bench then ran at both wire
   settings (``signoff sim benches/crossings.toml regulator --corner ss_cold`` with ``-D wire=2``
   and ``-D wire=1`` at commit f48e615), and its figures at tt and ss did not change.

Divider at the ring's top frequency at ss, 105 °C and low passives
   With rscale and cscale at 0.85, band 7 runs 9.64 GHz at vctrl = 0.50 V at ss, 0.665 V and
   105 °C, and at the bench's 9.9 GHz the pair P = 3, S = 1 counted 11 input cycles instead of 10
   (run crossings-w1 at commit 51f31b3). The divider counted right up to 9.8 GHz. The cause was
   the delay from clk to div_clk, as at doubled wire loads above, and not the swallow counter's
   path to mc. With the program counter's faster output, the divider bench met every row there:
   0 wrong periods of 44, 11 pairs right at 9.9 GHz (signoff sim of bench divider on
   benches/crossings.toml at ss_passives_low, wire = 1, commit f5f3760).

Ring drift and regulator headroom at the crossings
   The ring's mid-rail drift from 0 to 105 °C is 10.41% at ff and 0.665 V, the regulator's
   pass stack is 7 mV short of saturation at vctrl = 0.50 V at ss and 0 °C, and vreg/vctrl
   reaches 1.216 at 0 °C (run crossings-w2 at commit 51f31b3). The causes and the proposed mends
   are in Crossings, Misses. None is applied yet.

Lock detector on the PFD window
-------------------------------

False loss of lock from the count's origin at the end of the preset
   The first version of the present lock detector took the count error from the end of the
   preset until loss of lock. In case exact_reference_edges the loop's jump onto the reference
   moved the divider's phase by a whole cycle after that origin, and the count error read −1
   with the loop locked. A later read that missed the div_clk edge beside the sampling ref_clk
   edge gave −2, so locked fell and a search started. The counts read 56 to 58 edges in 64 cycles
   and the case failed three checks (``python3 benches/logic/run.py`` with cases railed_off_0_2pct,
   railed_off_1_5pct and exact_reference_edges, on the working copy before commit e763caa). The
   count's origin now moves to the present read when locked rises, where the phase is known to lie
   in the window, and the case passed.

Search start looked for too soon in the railed cases
   The railed cases waited 2 µs for sel_cal after locked fell, but sel_cal first rises after band
   0's count at vmid, about 4.2 µs into the search, so the check failed although the search had
   started and the level locked again (same run). The check now waits 8 µs.

Lock window sampler
-------------------

The first sampler trials ran in a scratch transient outside sign-off, at tt and 25 °C, with the PFD,
the pump and the bias cell of bench pump and a skew that climbed 2 ps a cycle from -28 to +28 ps.
That deck was not kept, and its figures were superseded by bench pump.

Hysteresis in a NAND sampling flop
   The first sampler used the PFD's own six-NAND flop, with dn sampled at the delayed up edge and
   the reverse. Data that arrived after the clock could still set the flop, and whether it did
   depended on the state that the flop held from the cycle before. The window ran from -2 to
   +16 ps, 7 ps off centre though both sides are built alike. The samplers are now master-slave
   transmission-gate flops. Their master always starts a cycle from the low data level, so their
   decision does not depend on the previous result.

Slave charge kicking the master
   In the transmission-gate flop the slave's held node was switched straight onto the master's
   output, and the charge shared at the clock edge pushed a slow master towards the slave's old
   state. The window edge on the side that changed from out to in lay about 5 ps further in than
   on the side that changed from in to out. An inverter between master and slave removed it.

Window off centre
   With equal delay chains the window ran from -11 to +17 ps at tt, because up rises about 2 ps
   before dn for in-phase inputs and the sampler added about 1 ps more. The ref-early chain was given
   three 2-fin stages at its end and the ref-late chain three lvt stages, which centred it to within
   about 2 ps at tt, ss and ff with wire loads at 1 (``signoff sim signoff/pll.toml pump`` at each
   corner, commit 96c359a).

Window wider with wire loads doubled
   With every wire load doubled, the ref-late window at ss grew from 16.9 ps to about 25 ps at 0 °C
   and beyond the 26 ps that the bench steps to at 105 °C, so the bench stopped, while the ref-early
   side grew by 2 to 3 ps (``signoff sim signoff/pll.toml pump --corner ss -D wire=2`` at commit
   4bf166e). The window is the delay of a long chain less that of a short data path and the flop's
   setup, so the chain's extra wire load is not cancelled, and the ref-late chain's 1-fin lvt stages
   felt it most. That chain is now nine 2-fin slvt stages after a 1-fin first stage, which carry
   their wire load with twice the current. The window at ss is then 17.0 to 19.1 ps with wire
   loads doubled and 14.9 to 15.1 ps with them at 1 (the same commands at commit 634272b), so the
   doubled wire load still costs most of the margin to 20 ps.

Too-small step in the overlap deck at ff
   In the clean clone's CI run of commit 42364e1 the model and loop benches' overlap deck at ff
   with wire loads at 1 stopped 0.425 ns in with "Timestep too small" (run pll-w1), so every model
   and loop row at ff gave no value there, while the same deck passed at tt and ss and at ff with
   wire loads doubled. Run by hand on that run's deck, the stop recurs with a 10 ps step cap and
   goes with a 5 ps cap, with gear integration or with a 1 ps first step and a 4 ps cap. The deck
   now caps the step at 5 ps.

Controller layout
-----------------

Layout build far above its CPU line
   The controller's layout took 39 CPU-minutes at commit 00d1d06 against a line of about 8, and
   no routing setting tried brings it there. Each build below ran flow/run.sh's make command on 2
   threads, and each reached zero routing violations where it ran to the end. Two full passes of
   the detailed router over every net cost about 10 CPU-minutes each, whatever the density,
   padding or top layer, and the router leaves about 2 400 violations after the first pass, so
   the second is always run. The cost follows the netlist (about 11 100 cells and 38 000 pins),
   not the floorplan.

   .. list-table::
      :header-rows: 1

      * - Build
        - Settings
        - CPU-minutes
        - Detailed routing
        - Result
      * - commit 2215634 (RTL before inwin)
        - CORE_UTILIZATION 25, PLACE_DENSITY 0.35, otherwise as at 00d1d06
        - 32.1 (logs), 32.5 (time)
        - 24.3, of which pin access 2.2 and the first two passes 9.8 and 9.4
        - 0 violations, setup +92.6 ps (slow), hold +27.0 ps (fast)
      * - commit b83cc91
        - as above with PLACE_DENSITY 0.40, padding 2 and 1 sites, global placement without
          its timing and routability passes, pin access reused by the router
        - stopped in the second routing pass
        - first pass 10.1, 2 435 violations after it
        - synthesis to global routing took 4.8 CPU-minutes against 6.6
      * - commit b83cc91 with ABC_AREA 1 and MAX_ROUTING_LAYER M5
        - as above
        - 29.4 (logs), 29.7 (time)
        - 22.0, first two passes 9.3 and 10.3
        - 0 violations, setup +74.5 ps (slow), hold +29.9 ps (fast). Synthesis gave 11 471
          cells against 11 130 without ABC_AREA, which was dropped for that reason.
      * - commit 906bceb, ``signoff sim signoff/pll_ctrl.toml flow --corner tt``
        - as above without ABC_AREA
        - 29.9 (logs), bench 36.3 with the routed reset test
        - 23.3, first two passes 10.0 and 10.7
        - 0 violations, setup +78.9 ps (slow), hold +29.5 ps (fast), crossings +771.4 ps

   Padding cut pin access from 2.1 CPU-minutes to 14 s, and the router now reuses that pin access
   instead of repeating it. Turning off the placer's timing and routability passes saved about
   40 CPU-seconds. The slack figures are from benches/flow_sta.tcl on each build's 6_final.v and
   6_final.spef with benches/flow_signoff.sdc and the platform's RVT Liberty at SS or FF (routed
   layout). Bringing the build near 8 CPU-minutes needs a smaller netlist or a router that ends
   clean after one pass.

   Flops without reset were tried next. The stock mapping puts every flop with an asynchronous
   reset on DFFASRHQNx1, whose set pin takes a tie cell of its own, so 1 284 tie cells stood
   beside 1 282 such flops. The band counts, slopes, division operands and lock-point terms were
   taken out of the reset (they are written before they are read), which left 418 set-reset flops
   and 420 tie cells, with the logic bench still passing every case and the reset test clean
   (``python3 benches/logic/run.py`` on a working copy of commit 8f241ba with that change, not kept). The detailed router's first
   pass took 11.3 CPU-minutes and left 2 537 violations, against 11.1 CPU-minutes and 2 370 for
   the RTL with every reset (``FLOW_THREADS=3 signoff sim signoff/pll_ctrl.toml flow --corner tt``,
   on that working copy and on commit 8f241ba, 3 threads each; the working copy's build was stopped
   in the router's third pass). The tie cells do not set
   the router's cost, so the change was not kept. On 3 threads the whole detailed route of commit
   8f241ba took 26.4 CPU-minutes, against 23.3 on 2, so the bench stays on 2.

Layout build settings on the smaller netlist
   The RTL of commit 04fe874 was built four times with flow/run.sh's make command on one thread
   each, four builds side by side, to see whether any setting still moves the build. The figures
   are CPU-minutes from the flow's step logs (routed layout); every build ended with 0 violations
   and positive setup and hold slack at the flow's own report.

   .. list-table::
      :header-rows: 1

      * - Settings
        - Cells after synthesis
        - Build
        - Detailed routing
        - First pass, violations after it
      * - as in flow/config.mk
        - 5 042
        - 13.0
        - 10.4
        - 4.3, 919
      * - CORE_UTILIZATION 50, PLACE_DENSITY 0.60
        - 5 042
        - 13.2
        - 10.6
        - 3.9, 1 142
      * - as above with ABC_AREA 1
        - 4 842
        - 13.2
        - 10.7
        - 3.8, 1 226
      * - as above without ABC_AREA, ROUTING_LAYER_ADJUSTMENT 0.7
        - 5 042
        - 13.7
        - 11.1
        - 4.0, 1 142

   A denser floorplan makes each pass cheaper but leaves more violations, so the router works
   longer on them, and the two balance. The same build on 2 threads took 14.8 CPU-minutes (the
   flow bench at commit 04fe874), so the bench and flow/run.sh now build on one thread. The
   controller's run is on its own core beside the two analog runs, so one thread costs no wall time
   in CI.

Controller netlist halved for the layout build
   Since no routing setting moved the build, the netlist was made smaller. pll_ctrl now counts one
   band's three points, divides its two secants as their windows end and judges that band for
   every level before counting the next, so no band's counts are kept. Each level keeps its nearest
   band, that band's pump code and its distance from the target, saturated just past the
   acceptance. One serial unit multiplies by shift and add and then divides in the same register,
   in place of the combinational 20 by 17 bit multiplier and the 36-bit divider with its operand
   registers. The level registers hold N as a 4-bit index, and the search's storage and the
   sampled synchronisers carry no reset. The logic bench passed every case on the new RTL (0 of
   737 checks failed, ``signoff sim signoff/pll_ctrl.toml logic --corner tt`` at commit 04fe874).

   .. list-table::
      :header-rows: 1

      * - Figure
        - Commit 8dcaf9b
        - Commit 04fe874
      * - cells after the stock flow's synthesis (``make ... synth`` on flow/config.mk)
        - 11 378
        - 5 042
      * - flops, of which with reset
        - 1 282, 1 282
        - 712, 281
      * - cells after placement, fill excluded
        - 13 719 (commit 906bceb)
        - 6 101
      * - build, CPU-minutes from the flow's logs
        - 29.9 (commit 906bceb)
        - 14.8
      * - detailed routing (5_2_route), CPU-minutes
        - 23.3 (commit 906bceb)
        - 11.4, first two passes 5.2 and 5.1
      * - violations after the router's first pass
        - about 2 400
        - 919

   The build at commit 04fe874 is ``signoff sim signoff/pll_ctrl.toml flow --corner tt`` on 2
   threads (routed layout). It ended with 0 violations, setup slack +60.3 ps (slow), hold +29.8 ps
   (fast) and crossing slack +784.5 ps, and the bench took 983.8 CPU-seconds with the routed reset
   test. With the logic bench's 84.5 s the controller's run comes to about 17.8 CPU-minutes, still
   above its line of 10 in the architecture (Budgets), and detailed routing is still most of it.
   The synthesis figures are from the stock flow's synthesis alone on each commit's RTL (25 to 35 s
   each). Three further changes were weighed the same way and not kept, because each gave more
   cells: one read port shared by the search and the closing (5 077), the pump-code thresholds
   compared on 15 bits (5 080), and the binary count taken combinationally from the Gray
   synchroniser (5 157). ABC_AREA gave 4 842 cells on the same RTL, but was left out of the flow's
   settings, which have been timed and routed without it.

Controller netlist cut again
   The halved controller still took about 17.8 CPU-minutes in its run, against the line of 10, so
   its storage and datapath were cut further with the search left as it was. The per-level best
   now lies in a ring that moves on every reference cycle, and the sequencer waits up to 10 cycles
   for a level's entry to reach position 0, so only that entry has a multiplexer. One adder forms
   the place of a slope product, the distance from the target and the slope sum, with a negative
   quotient entering as its complement and a carry in, and an offset below the target taken from
   the target, so the distance comes out positive. The serial unit negates a negative place bit by
   bit as it shifts it out and adds a negative span as its complement with a carry. The low count
   enters the secant below vmid as the first term, with the sign of the result turned. Each step
   was kept only when the stock flow's synthesis gave fewer cells and the logic bench passed every
   case (``signoff sim signoff/pll_ctrl.toml logic --corner tt``, 0 of 758 checks failed at each
   kept commit, start-up to lock 171.0 µs against 168.6 µs before the ring).

   .. list-table::
      :header-rows: 1

      * - Commit
        - Step
        - Cells, stock synthesis
        - Cells, ABC_AREA=1
      * - e8ea722
        - before
        - 5 056
        - 4 899
      * - 9d4f3db
        - best entries in a ring turned every cycle
        - 4 555
        - 4 367
      * - a9c5b98
        - low count as the first term, place negated serially
        - 4 472
        - 4 284
      * - cd6a6e1
        - one adder for place, offset and slope sum
        - 4 395
        - 4 335
      * - dd80335
        - distance formed positive in that adder
        - 4 347
        - 4 309
      * - e7169be
        - negative span added as its complement
        - 4 298
        - 4 239

   The flops went from 712 (281 with reset) to 720 (287). ``FLOW_THREADS=1 signoff sim signoff/pll_ctrl.toml flow --corner tt`` at
   commit e7169be (routed layout) ended with 0 violations, setup slack +54.7 ps (slow), hold
   +29.4 ps (fast) and crossing slack +784.4 ps, on 5 287 placed cells. The build took 715.3
   CPU-seconds and the bench 806.2. The detailed router (5_2_route) took 569.6 CPU-seconds, in
   passes of 3 min 57 s (749 violations left), 4 min 23 s (78), 47 s (35) and 8 s (0). The same
   bench at commit a9c5b98 on 5 473 placed cells gave 0 violations, setup +77.3 ps, hold +28.6 ps
   and crossing +782.2 ps, a build of 702.2 and a bench of 805.2 CPU-seconds, and 561.1 in the
   detailed router, in passes of 3 min 44 s (838), 4 min 27 s (78), 47 s (16) and 6 s (0). The
   build of commit 04fe874 above, on 2 threads, had taken 14.8 CPU-minutes, 11.4 of them in
   detailed routing, for 6 101 placed cells. The router's second pass took about 4.4 minutes in
   both new builds and did not follow the 3% fewer cells of commit e7169be. With the logic bench's
   80.1 CPU-seconds the controller's run is about 14.8 CPU-minutes, still above its line of 10 in
   the architecture (Budgets).

   Several changes were tried the same way and not kept. A serial unit that forms every dividend
   by its multiply and negates a negative quotient in 20 more cycles gave 4 500 cells on top of
   commit 9d4f3db, but start-up to lock rose from 171.0 to 207.7 µs and the logic bench printed
   88 CPU-seconds against 66.4. The serial negation of the place alone (4 568) and the low count
   as the first term alone (4 632), each on top of commit 9d4f3db, gave more cells, though
   together they gave fewer. On top of commit e7169be, one read port for the search and the
   closing gave 4 326, and cfg_rdata rebuilt from the stored fields after its register 4 430. The
   cell counts of the stock mapping move by up to 100 for a small change of RTL, so each step was
   judged on its own count.

Regulator compensation and rejection
------------------------------------

These are the attempts on rows supply_fast_step and regulator_rejection, in the order they were
run, each with its change, its figures and its run. Every figure is schematic, and every run is
``signoff sim signoff/pll.toml`` with the bench and corner named, wire loads at 1 unless stated.
A run on a tree that was not committed names the commit it started from and the change. Values
were chosen between runs with a check deck of one regulator copy under its ring load (a supply
step, a load step, .ac and .noise), which is not kept. Its figures are given only where they show
a cause, and are marked as such.

At commit 602183a the supply bench at ss printed supply_fast_step = 13.37 ps (the 2.5 GHz point,
band 2 at 0.331 V), and the regulator bench at ss printed 39.7 dB at 1 MHz at vctrl = 0.20 V
(40.4 dB at DC). The bench's closed-loop peaking, taken later from the waveforms of those runs by
the post script of commit 8ee9b67, was 0.16 dB at tt, 0 at ss and 3.30 dB at ff.

Fast supply step, first attempt: gate capacitor alone
   A 1 pF capacitor (Cgate) was added from the pass gate to vdd, with the Miller capacitor (1 pF
   and 200 Ω to vreg) left in place. supply_fast_step grew from 13.37 to 13.67 ps at ss (bench
   supply, tree of commit 602183a with Cgate added). The gate follows the supply more closely,
   and the Miller capacitor carries that larger gate step into vreg, so the two effects cancel.

Fast supply step, second attempt: compensation moved to pass_mid
   The Miller capacitor and its resistor (1 pF, 200 Ω) were moved from vreg to pass_mid, the node
   between the two halves of the pass stack, and Cgate (1 pF) was kept. supply_fast_step fell to
   3.84 ps at ss (bench supply, tree of commit 602183a with that change). At ff the regulator bench
   stopped with 'the step response has not settled by the end of the run', because the loop rang
   (bench regulator at ff, tree of commit 8ee9b67 with this regulator). pass_mid follows vdd
   within the upper device's triode drop, so the capacitor no longer splits the poles and only
   loads the gate, and 1 pF left the gate pole too high at ff.

Fast supply step, third attempt: a larger gate capacitor
   The capacitor to pass_mid was raised to 6 pF and its resistor lowered to 50 Ω, which puts the
   zero near 530 MHz, and Cgate stayed at 1 pF, of the order of the pass gate's own 0.65 pF. In
   the check deck (not kept) this pair gave the least peaking at ff among 2 to 8 pF and 25 to
   200 Ω. The upper pass device grew from 14 400 to 19 200 fins, the amplifier tail from 1 280 to
   1 440 fins and a 480-fin bleed was added, for the rejection attempts below (commit 3b1e342).
   supply_fast_step was 4.38 ps at ss (4.55 ps with wire loads doubled), 2.95 ps at tt and
   2.91 ps at ff (bench supply at each corner), and the closed-loop peaking 1.89, 0.58 and
   2.58 dB (bench regulator, commit 8ee9b67, whose regulator differs from 3b1e342 in comments
   only). The ring bench then stopped at every corner, first at 0 °C in band 0 with 'period still
   moving by 1.11% after settling' at tt, 1.02% at ss and 0.80% at ff (bench ring, commit
   8ee9b67). The Miller capacitor had also been a fast local loop: a falling vreg pulled the gate
   down at once, and the pass device answered a ring load step within a fraction of a
   nanosecond. With 7 pF from the gate to vdd the pass device waits for the amplifier. In the check
   deck (not kept) a 0.1 mA load step at vctrl = 0.20 V at tt took vreg 11.4 mV down, and 8.7 mV
   down after 1 ns, against 4.6 and 0.1 mV for the regulator of commit 602183a.

Fast supply step, fourth attempt: the bleed as a fast shunt
   The bleed's gate was taken from the bias through 200 kΩ and tied to vreg through 2 pF, so that
   above about 0.4 MHz the bleed follows vreg as a shunt referred to vss (commit 3565414). The
   regulator bench's sweep then read vreg/vctrl 0.9906 to 1.0503 and a saturation margin of
   −32 mV at ss (−9.6 mV at tt), because each 50 mV vctrl step of the sweep lifts the bleed's gate
   for far longer than the 6 ns hold. With 4 kΩ and 0.25 pF (about 1 ns) the bench at ss read
   1.0142 to 1.0703, 12.4 mV, 45.5 dB and a bandwidth of 158.9 MHz, and the ring bench at tt still
   stopped at 0 °C ('period still moving by 0.52% after settling', tree of commit 3565414 with
   those values). No design here met the ring bench and supply_fast_step together, so the
   regulator of commit 602183a was restored, and both rows stay open.

Rejection at the foot of the window, first attempt: equal input pair
   The offset device on fb (30 720-fin rvt under a 4 096-fin slvt cascode) was replaced by the
   same 384-fin slvt stack as on vctrl, on the compensation of the third attempt above and without
   a bleed. Rejection at 1 MHz was 37.9 dB at vctrl = 0.20 V at ss, and vreg/vctrl rose to 1.18 to
   1.26 with the temperature offset gone, which took the pass stack out of saturation at 0.50 V
   (−44.5 mV, 33.1 dB there). With rtop lowered from 150 to 21 Ω, so that vreg/vctrl at 0.20 V
   came back near its old value (1.036 to 1.111), rejection was 37.7 dB at 0.20 V and 39.2 dB at
   0.35 V (bench regulator at ss, tree of commit 8ee9b67 with each change). The pair's gm is
   therefore not what limits the loop there. At vctrl = 0.20 V and ss the regulator delivers
   0.45 mA, for which the 21 600-fin pass stack needs a source-gate voltage of only about 65 mV
   (check deck, not kept). The gate-side load stack of the amplifier has no more than that across
   it, works in triode, and sets the amplifier's gain. The temperature slope was left in the pair.

Rejection at the foot of the window, second attempt: a bleed on vreg
   A 960-fin lvt device mirrored from the tail bias (about 0.25 mA at ss) was placed from vreg to
   vss, so that the pass gate sits lower at light load, with the compensation of the third
   fast-step attempt and the upper pass device at 19 200 fins to keep the headroom at 0.50 V.
   Rejection rose to 47.9 dB at 1 MHz at ss (51.8 dB at vctrl = 0.20 V), but vreg/vctrl at
   0.20 V fell to 0.9979 against 1.0 (bench regulator at ss and at tt, tree of commit 602183a with
   these changes, the junction areas of the resized devices not yet scaled). With the loop's gain
   restored, the systematic offset that the starved load had added at the foot of the window
   (vreg 0.2079 V at commit 602183a) is gone (0.1996 V), and only the pair's designed offset of
   about 30 mV at 105 °C is left. The noise at tt was 3.41 nV/√Hz against 3.4, and 3.411 with the
   compensation alone and no bleed (bench regulator at tt, tree of commit 602183a with the
   compensation only), so the compensation and not the bleed raised it from 3.352.

Rejection at the foot of the window, third attempt: gain raised
   On top of the second attempt rtop went from 150 to 156 Ω (G from 1.175 to 1.182) and the tail
   from 1 280 to 1 440 fins. vreg/vctrl was 1.0025 to 1.077 at ss and the rejection 45.6 dB, with
   noise 3.381 nV/√Hz at tt (``signoff sim signoff/pll.toml regulator --corner ss,tt``, same tree
   and caveat). The gain row at ss kept 0.25% of margin, and the crossings, where vreg/vctrl
   already reached 1.216, would have lost more, so this was not kept.

Rejection at the foot of the window, fourth attempt: a smaller bleed
   The bleed was halved to 480 fins (about 0.12 mA at ss) with rtop back at 150 Ω and the tail at
   1 440 fins (commit 3b1e342). At ss the rejection was 45.5 dB at 1 MHz (45.5 dB at vctrl =
   0.20 V), 46.0 dB at DC, vreg/vctrl 1.0163 to 1.0719, saturation margin 12.1 mV, and at tt
   vreg/vctrl 1.1348 to 1.1481 and noise 3.345 nV/√Hz (bench regulator at ss and tt, commit
   8ee9b67). This regulator carries the compensation of the third fast-step attempt, so it fails
   the ring bench as described there, and it was not kept.

Fast supply step, fifth attempt: cascode compensation
   The compensation was taken off the pass gate and placed from vreg to in_ctrl, the source of the
   upper vctrl-side input device, at about 1/gm: Ccomp 6 pF and Rzero 1 Ω from vreg to in_ctrl,
   and a new capacitor Cgate of 2.6 pF from the pass gate to vdd (commit 452385f). The values
   came from the check deck (not kept). With 1 pF and 200 Ω and 0.65 pF on the gate, the
   closed-loop response from vctrl peaked by 16 dB near 1.5 GHz at tt. The cascode node turns the
   capacitor's current into a charge on the gate, so the gate capacitance to vdd now integrates
   in the fast local loop, and the series resistance adds a pole with Ccomp. Peaking fell with a
   smaller resistor and a larger Ccomp and Cgate, and the pair was chosen where band 0 at vctrl =
   0.20 V and 0 °C settled in a copy of the ring bench's first column. With ``signoff sim
   signoff/pll.toml BENCH --corner C -j 1`` at commit 452385f, supply_fast_step was 3.70 ps at ss
   (bench supply, the 2.5 GHz point, band 2 at 0.331 V) against 13.55 ps before, and supply_step
   0.019%. The regulator bench gave vreg/vctrl 1.1389 to 1.1518, a saturation margin of 34.3 mV,
   44.1 dB, a bandwidth of 615 MHz, 0.73 dB of peaking and 3.305 nV/√Hz at tt, 1.0278 to 1.0736,
   9.1 mV, 40.4 dB at 1 MHz and no peaking at ss, and 1.73 dB of peaking at ff. The ring bench passed at
   tt and ff but stopped at ss and 105 °C with 'ring_c6_0 band 1: period still moving by 0.50%
   after settling' (vctrl = 0.50 V, the band step from 0 to 1). The supply bench at tt and ff and
   with wire loads doubled was not run. That column sits at the bench's limit with any supply. On
   the same deck, with the windows of that run, bands 1 to 3 moved by 0.48, 0.50 and 0.51% with the
   regulator of commit ee1b732, by 0.50, 0.53 and 0.51% with this one, and by 0.49, 0.49 and 0.50%
   with an ideal 0.537 V source in place of the regulator (check deck, not kept), while vreg moved
   by less than 0.5 mV across the window. The same bands read 0.478, 0.494 and 0.500% in the
   waveforms of the clean-clone CI at commit ee1b732 (run pll-w1, by the bench's rule in a scratch
   script), so the ring's own settling after a band step, not the regulator, holds the row there.

Fast supply step, sixth attempt: smaller cascode pair
   Ccomp went to 4 pF and Cgate to 2 pF, with Rzero at 1 Ω (commit b29abd2). supply_fast_step was
   3.60 ps at ss (3.76 ps with wire loads doubled), 2.64 ps at tt and 2.53 ps at ff, and
   supply_step at most 0.023% (bench supply at each corner, and at ss with ``-D wire=2``). The
   regulator bench gave vreg/vctrl 1.1393 to 1.1518, 34.3 mV, 44.1 dB, 689.8 MHz, 1.53 dB of peaking
   and 3.346 nV/√Hz at tt, 1.0325 to 1.0744, 8.7 mV, 40.4 dB at 1 MHz and no peaking at ss, and
   2.52 dB of peaking at ff. The ring bench passed at tt and ff and stopped at ss and 105 °C with
   'ring_c6_0 band 2: period still moving by 0.52% after settling' (bands 1 to 3 at 0.481, 0.525
   and 0.508% in that run's waveforms). Every run was ``signoff sim signoff/pll.toml BENCH --corner
   C -j 1`` at commit b29abd2. In the ideal-source run of the fifth attempt the first period after
   the 0.3 ns band settle was still about 1.3 ps (0.5%) short of the next ones, so the row depends
   on where the ring's first rising edge falls after the window opens.

Fast supply step, seventh attempt: larger gate capacitor
   Cgate went to 2.6 pF with Ccomp at 4 pF and Rzero at 1 Ω (commit 67d39d5), which in the check
   deck (not kept) gave the least peaking at ff of the pairs whose band 0 settled at 0 °C. The ring
   bench at ss (``signoff sim signoff/pll.toml ring --corner ss -j 1`` at commit 67d39d5) stopped at
   both temperatures: at 105 °C with 'ring_c6_0 band 1: period still moving by 0.50% after
   settling', and at 0 °C with 'ring_c2_0 band 0: period still moving by 0.52% after settling'
   (vctrl = 0.30 V, periods of 689, 684 and 688 ps in the window). No other bench was run on it.

Fast supply step, eighth attempt: both capacitors larger
   Ccomp went to 8 pF and Cgate to 3.3 pF, with Rzero at 1 Ω (commit 94589e3), which in the check
   deck (not kept) left no peaking at ss and 0 °C and 0.5 dB at ff. The ring bench at ss
   (``signoff sim signoff/pll.toml ring --corner ss -j 1`` at commit 94589e3) stopped at 0 °C with
   'ring_c2_0 band 0: period still moving by 0.51% after settling' and at 105 °C with 'ring_c6_0
   band 1: period still moving by 0.52% after settling'. No other bench was run on it.

   The four cascode designs fail the ring bench at ss in two ways. At 0 °C the start of the ring
   at vctrl = 0.30 V in band 0 leaves periods of about 700, 690, 685 and 688 ps (seventh and
   eighth attempts), where the regulator of commit ee1b732 gives 686.9 and 686.8 ps in the window
   (clean-clone CI at commit ee1b732, run pll-w1), so the cascode loop settles from the ring's
   start more slowly than the Miller loop at the cold slow corner. The fifth attempt passed there,
   but without margin. In the check deck (not kept), twelve pairs from 5 to 8 pF for Ccomp and 1.6
   to 2.3 pF for Cgate left band 0 moving by 0.30 to 0.46% after the ring's start in the worst of
   four cases (0 °C at vctrl = 0.20 V at tt, ss and ff, and at 0.30 V at ss), and six pairs of 6
   or 10 pF with 0.65 to 1.3 pF left 0.21 to 0.57%, against at most 0.044% for the regulator of
   commit ee1b732. At 105 °C and vctrl = 0.50 V the bench leaves
   0.3 ns after each band step, and the ring's first period after that is about 0.5% short with
   any supply (fifth attempt), so a design that moves the ring's phase there passes or fails that
   column by chance. The two designs that ran the supply bench met supply_fast_step with about
   6 ps to spare, but none met the ring bench, so the regulator of commit ee1b732 was restored.
   A longer band settle in the ring bench would let the 105 °C column judge the regulator. The
   band settle was then raised from 0.3 to 0.8 ns (Ring bench read the band switch at ss and
   105 °C, below).

Rejection at the foot of the window, fifth attempt: a bleed on the regulator as it stands
   A 240-fin lvt device mirrored from the tail bias was placed from vreg to vss on the regulator as
   it stands (1 pF Miller capacitor and 200 Ω to vreg, tail 1 280 fins, pass stack 14 400 over
   7 200 fins), and rtop went from 150 to 152 Ω to win back, for the gain rows, the offset that the
   starved load had added at vctrl = 0.20 V when hot (commit f091bab). The size was chosen in a
   check deck (not kept) of one regulator copy loaded by the ring's current as the regulator bench
   measured it at each corner, which gave the bench's vreg/vctrl to within 0.0005 and its
   rejection to within 0.5 dB. There the bleed carries 62 µA at ss and 76 µA at tt, and with rtop
   at 150 Ω bleeds of 160, 240, 320 and 480 fins raised the rejection at 1 MHz at ff_hot_low from
   38.0 to 40.0, 41.0, 41.9 and 43.8 dB, and lowered vreg/vctrl at vctrl = 0.20 V at
   ss_passives_low from 1.018 to 1.007, 1.002, 0.998 and 0.991. 240 fins keeps that ratio above
   1.0 with a decibel of rejection to spare at ff_hot_low.

   The bench regulator gave these schematic figures at commit f091bab, wire loads at 1, with
   ``signoff sim signoff/pll.toml regulator --corner C -j 1`` at tt, ss and ff and ``signoff sim
   benches/crossings.toml regulator --corner C -j 1`` at the crossings (each with ``--out
   build/signoff/NAME`` of its own):

   .. list-table::
      :header-rows: 1

      * - Corner
        - vreg/vctrl
        - Saturation margin (mV)
        - Rejection at 1 MHz (dB)
        - Noise (nV/√Hz)
      * - tt
        - 1.1411 to 1.1527
        - 32.6
        - 43.5
        - 3.365
      * - ss
        - 1.0236 to 1.0760
        - 7.1
        - 42.4
        - 4.173
      * - ff
        - 1.1688 to 1.2116
        - 64.6
        - 44.6
        - 3.012
      * - ss_cold
        - 1.1689 to 1.2167
        - −8.8
        - 41.4
        - 3.396
      * - ff_hot_low
        - 1.0279 to 1.0759
        - 11.7
        - 40.9
        - 3.717
      * - ss_passives_low
        - 1.0040 to 1.0675
        - 8.0
        - 42.3
        - 3.824
      * - ff_passives_high
        - 1.1756 to 1.2173
        - 63.3
        - 47.7
        - 3.228

   regulator_rejection is met at ss (42.4 dB against 39.7 dB before) and at every crossing, where
   ff_hot_low had 38.0 dB, and at ss_cold with wire loads doubled (``-D wire=2``) the figures are
   the same to the digits shown. The noise at tt rose from 3.352 to 3.365 nV/√Hz, and
   regulator_gain_high at ss_cold and ff_passives_high and regulator_saturation at ss_cold, missed
   before, are missed by a little more (1.2167, 1.2173 and −8.8 mV against 1.215, 1.216 and
   −7.0 mV). The bench drift gave 8.79, 9.59 and 7.65% at tt, ss and ff and 10.11% at ff_hot_low
   (commit 515913e, whose regulator is that of f091bab). The ring bench at ss then stopped at
   105 °C at vctrl = 0.50 V ('ring_c6_0 band 2: period still moving by 0.50% after settling',
   ``signoff sim signoff/pll.toml ring --corner ss -j 1`` at commit 5be41de, same regulator). The
   regulator as it stands is already at that limit: in its clean-clone CI run at commit ee1b732
   the same point moves by 0.500% in band 3 and 0.494% in band 2 after settling (read from that
   run's waveforms with the ring bench's own windows and measure). The bench's limit is 0.5%, so
   any change that slows the load-step response at the top of the window by a little stops it.
   This regulator was not kept.

Rejection at the foot of the window, sixth attempt: a wider upper pass device
   On top of the fifth attempt the upper pass device went from 14 400 to 16 800 fins, which gives
   back at vctrl = 0.50 V at ss the headroom that the bleed takes (8.7 mV at ss in the check deck of
   the fifth attempt, against 6.9 mV with 14 400 fins and 8.5 mV without the bleed) and costs a
   decibel of rejection at ff_hot_low there (commit 8e24962). The ring bench at ss stopped at the same point ('period still moving by
   0.51% after settling', ``signoff sim signoff/pll.toml ring --corner ss -j 1``, same commit).
   The headroom is therefore not what slows the top of the window. The bench regulator was not run
   on this regulator, which was not kept.

Rejection at the foot of the window, seventh attempt: a smaller bleed
   The bleed of the fifth attempt was halved to 120 fins (31 µA at ss and 38 µA at tt in the
   check deck) on the regulator as it stands, with rtop left at 150 Ω and the pass stack at
   14 400 over 7 200 fins (commit 881e7f3). In the check deck this bleed keeps vreg/vctrl at
   vctrl = 0.20 V at 1.01 or more at 105 °C, so rtop needs no re-centring. The benches gave these
   schematic figures with wire loads at 1, run with the commands of the fifth attempt and the
   bench drift in the same way:

   .. list-table::
      :header-rows: 1

      * - Corner
        - vreg/vctrl
        - Saturation margin (mV)
        - Rejection at 1 MHz (dB)
        - Noise (nV/√Hz)
        - ring_drift (%)
      * - tt
        - 1.1391 to 1.1511
        - 34
        - 43.5
        - 3.353
        - 8.9568
      * - ss
        - 1.0298 to 1.0742
        - 8.4
        - 41.1
        - 4.155
        - 9.7919
      * - ff
        - 1.1666 to 1.2096
        - 66
        - 44.7
        - 3.001
        - 7.7879
      * - ss_cold
        - 1.1667 to 1.2146
        - −7.3
        - 41.5
        - 3.384
        - 9.7919
      * - ff_hot_low
        - 1.0339 to 1.0741
        - 12.9
        - 39.5
        - 3.699
        - no value
      * - ss_passives_low
        - 1.0095 to 1.0658
        - 9.4
        - 42.9
        - 3.804
        - no value
      * - ff_passives_high
        - 1.1733 to 1.2153
        - 64.6
        - 47.7
        - 3.216
        - 9.4085

   regulator_rejection is met at ss, 41.1 dB against 39.7 dB before, and at ff_hot_low it rises
   from 38.0 to 39.5 dB, still short of 40 dB. With wire loads doubled (``-D wire=2``) the bench
   regulator gave the same figures as with wire loads at 1 at ss and at ss_cold.

   The ring bench met its rows at ss (range_low 0.938 GHz, range_high 7.759 GHz, band overlap
   88.43%), at tt (1.337 GHz, 8.932 GHz, 88.55%) and at ff (1.871 GHz, 10.25 GHz, 89.35%), and at
   ss with wire loads doubled (0.932 GHz, 7.493 GHz, 88.98%), with ``signoff sim
   signoff/pll.toml ring --corner C -j 1``. At ss and 105 °C the point at vctrl = 0.50 V moves by
   0.498% after settling in band 3, against 0.500% for the regulator as it stands, so the bench's
   margin there is as thin as before. The supply bench at ss gave supply_step 0.0175% and
   supply_fast_step 13.47 ps, against 13.55 ps before (``signoff sim signoff/pll.toml supply
   --corner ss -j 1``).

   The bench drift at ff_hot_low found no operating point at 0 °C in band 7: source stepping
   ended with every node at nan ('Timestep too small; initial timepoint: trouble with node
   "band2_mid"', ``signoff sim benches/crossings.toml drift --corner ff_hot_low -j 1``), where
   the 240-fin bleed had given 10.11%. The drift figures at the other crossings were taken
   afterwards at commit da3f3d0, whose regulator differs from 881e7f3 in comments only. There the
   same failure came at ss_passives_low (source stepping failed at 0 °C in band 7, and the
   transient's own operating point after it), and again at ff_hot_low with wire loads doubled.
   ss_cold gives the figure of ss, because the bench sets both temperatures itself and the two
   corners are otherwise the same. These operating points were not mended, so ring_drift has no
   value at ff_hot_low and ss_passives_low on this regulator. The divider bench, whose deck also holds
   the regulator, met its rows at tt, ss and ff at commit da3f3d0 (0 wrong periods of 55 and 11
   pairs right at both temperatures, ``signoff sim signoff/pll.toml divider --corner C -j 1``).
   The loop, loop_low, model, acquisition and mismatch benches were not run on this regulator.

   This regulator is kept. Its comments were written in the commit after 881e7f3, whose only
   change to the regulator is in its comments.

Regulator at the crossings
--------------------------

These are the attempts on the crossings' rows regulator_gain_high, regulator_saturation and
ring_drift, each on the regulator of the fifth rejection attempt above (the 240-fin bleed), in the
order they were run. Every figure is schematic with wire loads at 1. The regulator's figures come
from ``signoff sim benches/crossings.toml regulator --corner C -j 1`` at the crossings and
``signoff sim signoff/pll.toml regulator --corner C -j 1`` at tt, ss and ff, and the drift figures
from the same commands with the bench drift, each with ``--out build/signoff/NAME`` of its own.

All three rows turn on vreg/vctrl at vctrl = 0.20 V. At 0 °C there the amplifier's tail is in
triode: in the check deck of the fifth rejection attempt (not kept) it has 16 mV across it at
ss_cold and carries 129 µA of its 300 µA, and fb sits about 6 mV higher against vctrl than at
0.30 V, so that vreg/vctrl is 1.215 at 0.20 V and 1.178 at 0.30 V. Neither a bleed nor the pass
device moves that point (1.214 with a 480-fin bleed, 1.219 with a 28 800 over 14 400 pass stack,
same deck). At 105 °C the same point follows the pass gate: whatever lowers the gate at light load
raises the rejection and lowers the ratio. Between the crossings at 0 °C and those at 105 °C the
ratio at 0.20 V therefore spans a factor of 1.194 without the bleed and 1.212 with it, against
the factor of 1.2 between the gain rows' limits, and a steeper offset slope for the drift widens
it. A lower G meets the 0 °C rows and costs the drift, a higher G does the opposite.

Gain and headroom at 0 °C, first attempt: rtop 137 Ω and a wider upper pass device
   rtop went from 152 to 137 Ω (G from 1.178 to 1.160) and the upper pass device from 14 400 to
   19 200 fins, which both give the lower pass device more headroom at vctrl = 0.50 V (commit
   04c9fce). At the crossings the bench regulator gave vreg/vctrl 1.1518 to 1.1990, saturation
   margin 2.7 mV and rejection 41.6 dB at ss_cold, 1.1583 to 1.1998, 74.6 mV and 47.7 dB at
   ff_passives_high, 0.9973 to 1.0528, 19.4 mV and 43.4 dB at ss_passives_low, and 1.0234 to
   1.0611, 22.7 mV and 39.2 dB at ff_hot_low. At tt, ss and ff it gave 1.1246 to 1.1364, 1.0183 to
   1.0611 and 1.1516 to 1.1941, rejection 41.2 dB at ss and noise 3.278 nV/√Hz at tt. The bench
   drift gave 10.96% at ff_hot_low, and 9.57, 10.48 and 8.33% at tt, ss and ff. Both target rows
   are met at every crossing, but regulator_gain_low is lost at ss_passives_low (0.9973),
   regulator_rejection at ff_hot_low (39.2 dB) and ring_drift at ss, a locked row (10.48%),
   because vreg at mid-rail is 1.3% lower. This regulator was not kept.

Ring drift at 0.665 V, first attempt: a larger offset device and rtop 175 Ω
   The offset device on fb went from 30 720 to 40 320 fins (the pair's density ratio from 160 to
   210) and rtop from 152 to 175 Ω (G 1.205), which keeps vreg/vctrl at ss at 1.0 or more, with the
   pass stack as in the fifth rejection attempt (commit d5b1ee1). The bench drift gave 9.25% at
   ff_hot_low, and 7.92, 8.60 and 6.89% at tt, ss and ff, so the row is met. In the check deck
   of the fifth rejection attempt the offset fell by about 7 mV at 0 °C and 8 mV at 105 °C
   (vctrl = 0.35 V at ss_cold and ss), so its slope gained only about 1 mV over the range against
   the 3.3 mV that the estimate under Misses in the crossings document asked of it, while the
   whole offset moved and G had to rise by 2.3% to hold the gain rows at ss. Most of the drift's
   fall comes from that higher G. The bench regulator gave vreg/vctrl 1.1804 to 1.2070 and a
   saturation margin of −14.8 mV at ss_cold, 1.1874 to 1.2077 at ff_passives_high, 0.9824 to 1.0731 at ss_passives_low and 1.0079 to 1.0818 at
   ff_hot_low, with rejection 40.9 to 47.8 dB at the crossings. At ss it gave 1.0030 to 1.0816,
   4.3 mV and 42.5 dB, and at tt noise of 3.498 nV/√Hz against the 3.4 line of regulator_noise.
   regulator_gain_high, regulator_gain_low and regulator_saturation are missed at the crossings,
   and regulator_noise at tt, so this regulator was not kept.

The regulator of the fifth rejection attempt itself, with rtop at 152 Ω, gave 10.11% at
ff_hot_low (10.42% before the bleed), and 8.79, 9.59 and 7.65% at tt, ss and ff (bench drift,
commit 515913e, whose regulator is that of f091bab).

Ring drift at 0.665 V, second attempt: rtop 157 Ω
   Between the two runs above at rtop 137 and 152 Ω the drift at ff_hot_low falls by about 0.57%
   for each 1% of G, so rtop went from 152 to 157 Ω (G from 1.178 to 1.184) with the offset
   device back at 30 720 fins and the bleed kept (commit f3a0183). The bench drift gave 9.907% at
   ff_hot_low, so the row is met there with 0.09% to spare. The bench regulator gave vreg/vctrl
   1.1467 to 1.1584 and noise 3.394 nV/√Hz at tt, against the 3.4 line of regulator_noise, with
   wire loads at 1 and doubled alike, and 1.0283 to 1.0812, a saturation margin of 4.4 mV and
   42.4 dB at ss. The ring bench at ss stopped at 105 °C at vctrl = 0.50 V ('ring_c6_0 band 2:
   period still moving by 0.50% after settling', ``signoff sim signoff/pll.toml ring --corner ss
   -j 1``, same commit), as for the fifth rejection attempt, while the ring bench at tt met its
   rows (range_low 1.333 GHz, range_high 8.976 GHz, band overlap 88.68%). This regulator was not
   kept.

Gain and headroom at 0 °C, second attempt: the input pair at half its current density
   Both sides of the input pair were doubled (vctrl side 768 fins a device, the rvt offset device
   61 440 fins and its cascode 8192), which keeps the density ratio of 160 and so the offset's
   design, and should lift the tail node by about n·kT/q·ln 2 at vctrl = 0.20 V. The upper pass
   device went from 14 400 to 19 200 fins for headroom at 0.50 V, with rtop at 150 Ω and no bleed
   (the regulator of commit ee1b732 otherwise; commit 5799897). The bench regulator gave vreg/vctrl
   1.1806 to 1.2245, a saturation margin of −11.5 mV and rejection 46.4 dB at ss_cold, 1.1845 to
   1.2285 and 45.9 dB at ff_passives_high, and 1.0619 to 1.0889 with 34.6 dB and noise 3.455 nV/√Hz
   at ff_hot_low (``signoff sim benches/crossings.toml regulator --corner C -D wire=1 -j 1``,
   schematic). Both target rows moved the wrong way: the whole ratio rose by about 1% at 0 °C, so
   vreg at vctrl = 0.50 V rose by 7 mV and took more headroom than the wider pass device gave, and
   rejection and noise at ff_hot_low were lost. The tail's headroom is not what holds the ratio at
   the foot of the window: with the additive offset, vreg/vctrl = G·(1 + Vos/vctrl) spreads by the
   offset over vctrl wherever Vos is not zero, and the drift needs Vos to fall by about 35 mV from
   0 to 105 °C. Not kept.

Headroom at 0 °C, third attempt: the pass stack at twice its width
   Both pass devices were doubled (28 800 fins over 14 400) at the same rtop, input pair and
   compensation as commit ee1b732 (commit 0c9b3d6), since the second attempt showed that a wider
   upper half alone gave about 3 mV. The bench regulator gave a saturation margin of −1.4 mV at
   ss_cold, vreg/vctrl 1.1682 to 1.2177 and rejection 41.4 dB there, and at ff_hot_low rejection
   32.2 dB and noise 3.663 nV/√Hz (same command as the second attempt, schematic). The twice larger
   gate capacitance lowers the loop's gain at 1 MHz where the load is lightest, so rejection at
   ff_hot_low fell by 6 dB while the headroom still missed by 1.4 mV. Not kept.

Ring drift at 0.665 V, third attempt: rtop 160 Ω without the bleed
   The ring bench that stopped the second attempt at ss has since had its band settle mended, but
   the bleed is not in the design, so rtop alone went from 150 to 160 Ω (G from 1.175 to 1.187) on
   the regulator of commit ee1b732 (commit 613e614). By the slope of the second attempt this was to
   take the drift at ff_hot_low from 10.41% to about 9.8%. The bench drift gave 10.004% there
   (``signoff sim benches/crossings.toml drift --corner ff_hot_low -D wire=1 -j 1``), and the bench
   regulator gave noise 3.409 nV/√Hz at tt against the 3.4 line of regulator_noise and 39.8 dB at
   ss (``signoff sim signoff/pll.toml regulator --corner tt -j 1``, and ss; schematic). rtop's own
   noise reaches vreg whole, so every ohm added for the drift comes out of the noise row. Not kept.

Gain at 0 °C, third attempt: a smaller density ratio in the input pair
   With the additive offset the ratio at vctrl = 0.20 V spreads over temperature by
   (1 + Vos(0 °C)/0.2)/(1 + Vos(105 °C)/0.2), which is smaller where both offsets are more
   positive. The offset device went from 30 720 to 17 280 fins (density ratio 160 to 90, about
   19 mV more offset), with the regulator of commit ee1b732 otherwise (commit 4cd0619). The bench
   regulator gave vreg/vctrl 1.1980 to 1.2929 at ss_cold, 1.2045 to 1.2935 at ff_passives_high,
   1.0936 to 1.1087 at ss_passives_low and 1.1071 to 1.1312 at ff_hot_low, with saturation margins
   of −23.2, 49.1, −11.0 and −7.0 mV (``signoff sim benches/crossings.toml regulator --corner C -D
   wire=1 -j 1``, schematic), and the bench drift gave 10.39% at ff_hot_low (same command with
   drift). The spread over the crossings narrowed from 1.19 to 1.18, but G would have to fall by
   about 8% to bring it inside 1.0 to 1.2, and the drift, already over its limit with the flatter
   offset slope, rises as G falls. Not kept.

Meeting the three rows together needs a temperature slope that scales with vctrl (in G itself)
rather than an offset added to it, a different regulator from the one kept. The regulator kept is
that of the eleventh fast-step attempt below (cascode compensation beside a 120-fin bleed), whose
figures at the crossings are in the crossings document.
regulator_gain_high, regulator_saturation and ring_drift have three attempts each, and all three
stay open.

Ring bench read the band switch at ss and 105 °C
   After a band step the ring's period recovers within two periods, but at vctrl = 0.50 V that is
   longer than the bench's 0.3 ns band settle. In the waveforms of ``signoff sim signoff/pll.toml
   ring --corner ss -j 1`` at commit 5acf818 (schematic, column at 0.50 V and 105 °C), the period
   that holds the switch is long (292.7 ps in band 2), the next one starts about 0.3 ns after the
   step and is 0.5% short (317.8, 273.0 and 234.7 ps in bands 1 to 3), and the periods after it are
   within 0.06% of each other. The bench's windows there drifted by 0.478, 0.494 and 0.500%, just
   under the 0.5% limit, where the cascode regulators read 0.50 to 0.52%. A check deck of the same column with each band held
   2.5 ns (not kept) gave a drift by the bench's rule of up to 0.12% for windows opening 0.3 or
   0.5 ns after the step, and at most 0.057% from 0.6 ns on, with the regulator of this commit and
   with the cascode regulator of commit b29abd2 alike. The band settle is now 0.8 ns, and the
   same windows drift by 0.036, 0.034 and 0.026%. The start from the operating point was left as it
   was. With this regulator at 0 °C, the band 0 periods that begin 3.4 ns after the start at
   vctrl = 0.20 V and 1.3 ns after it at 0.30 V are within 0.22 and 0.14% of the final period
   (same check deck, each point held 8 ns), and the bench opens those windows at 3.9 and 1.8 ns.

   The same run with the band settle at 0.8 ns (tree of the commit that carries this note, whose
   bench comment was then worded differently) left band 0 and range_low
   unchanged (0.675685 and 0.952112 against 0.952128 GHz), and moved the bands above it down by
   up to 0.2%, because the short period is no longer in the window. range_high went from 7.7593
   to 7.7533 GHz at 0 °C and from 7.7774 to 7.7653 GHz at 105 °C, band_overlap from 88.196 to
   88.163% (at 105 °C) and from 92.604 to 92.603% (at 0 °C), and k_high of bands 1 to 3, whose
   window at 0.50 V held the short period, fell by 1.4 to 2.0%. The largest drift of any window,
   by the bench's rule on those runs' waveforms, fell from 0.374 and 0.500% to 0.067 and 0.169%
   (0 and 105 °C). The bench's CPU time at ss went from 90.2 and 71.0 s to 127.2 and 100.4 s,
   with three to four other simulations sharing the machine. With the same regulator at commit
   f2af8c6 the bench passed at tt (1.357 GHz, 8.927 GHz, 88.30%) and ff (1.899 GHz, 10.246 GHz,
   89.08%), with no window drifting by more than 0.27%.

Fast supply step, ninth attempt: the sixth attempt's sizing on the longer band settle
   The compensation of the sixth attempt (Ccomp 4 pF from in_ctrl to comp, Rzero 1 Ω from comp to
   vreg, Cgate 2 pF from the pass gate to vdd) was put on the regulator again, with the ring
   bench's band settle at 0.8 ns (commit 288c327). Every run was ``signoff sim signoff/pll.toml
   BENCH --corner C -j 1`` at commit 288c327, and the supply bench at ss also with ``-D wire=2``.
   supply_fast_step was 3.60 ps at ss (3.76 ps with wire loads doubled), 2.64 ps at tt and
   2.53 ps at ff, and supply_step 0.018, 0.023, 0.019 and 0.015% in the same order. The regulator
   bench repeated the sixth attempt's figures: vreg/vctrl 1.1393 to 1.1518, 34.3 mV, 44.1 dB at
   1 MHz, 689.8 MHz, 1.53 dB of peaking and 3.346 nV/√Hz at tt, 1.0325 to 1.0744, 8.7 mV, 40.4 dB
   and no peaking at ss (4.11 nV/√Hz, a corner where regulator_noise is not judged), and 1.1667 to
   1.2101, 66.3 mV, 45.0 dB and 2.52 dB of peaking at ff (regulator_gain_high is judged at tt and
   ss only). The ring bench passed at every corner. range_low, range_high and band_overlap were
   1.357 GHz, 8.927 GHz and 88.31% at tt, 0.952 GHz, 7.752 GHz and 88.17% at ss, and 1.899 GHz,
   10.247 GHz and 89.09% at ff. The largest window drift in those runs' waveforms, by the bench's
   rule, was 0.24 to 0.31%, each time in band 0 after the ring's start (0.288% at ss, 0 °C and
   vctrl = 0.20 V), against 0.067% at ss for the regulator of commit c9a2de7. ring_drift was 9.06%
   at tt and 9.92% at ss. At ff the drift bench stopped at 0 °C in band 1 with 'Transient op
   failed, timestep too small' after source stepping had failed, so ring_drift was not measured
   there.

   The drift deck runs its sixteen band and temperature points in one ngspice session, and each
   operating point starts from the state the previous run left. The same deck, built from that
   run's files with the regulator of commit c9a2de7, ran all sixteen points, and with this
   regulator the failing point alone, started afresh, converged at 3.85 GHz (check decks, not
   kept). The two regulators differ at DC only in Rzero (1 against 200 Ω), so the failure comes
   from the solver's path out of the previous band's end state and not from a missing operating
   point. The row could not be judged at ff, so the regulator of commit c9a2de7 was restored
   (commit efeccb5), and supply_fast_step stays open. With it the drift bench at ff read 7.87% at
   commit f2af8c6. The loop bench was not run. The model bench at ss, run at commit 288c327 before
   the drift result was known, gave supply_jitter 7.07 ps, jitter 2.96 ps at 2.5 GHz and 2.60 ps at
   5.0 GHz (random jitter, an estimate), relock 444 ns, a bandwidth of 8.02 to 10.90 MHz and a
   phase margin of 60.2° (model, from schematic measurements).

Fast supply step, tenth attempt: cascode compensation beside the bleed
   The ninth attempt's compensation (Ccomp 4 pF from in_ctrl to comp, Rzero 1 Ω, Cgate 2 pF from
   the pass gate to vdd) was put on the regulator with the 120-fin bleed of the seventh rejection
   attempt, with the ring bench's band settle at 0.8 ns (commit ba3742b, the supply bench fitting
   its settled shift 75 ns after the step). Every run was ``signoff sim signoff/pll.toml BENCH
   --corner C -j 1`` at commit ba3742b, schematic. supply_fast_step was 3.58, 3.66 and 3.68 ps at
   tt, ss and ff (supply_step 0.035, 0.031 and 0.029%), and 3.84 ps at ss with wire loads doubled
   (supply_step 0.024%). The regulator bench gave
   vreg/vctrl 1.1391 to 1.1511, 34 mV, 44.0 dB at 1 MHz and 3.347 nV/√Hz at tt, 1.0282 to 1.0741,
   8.5 mV and 42.1 dB at ss, and 1.1666 to 1.2096, 66 mV and 44.9 dB at ff (regulator_gain_high is
   judged at tt and ss only). The ring bench passed at every corner (range_low 1.337, 0.938 and
   1.871 GHz, range_high 8.927, 7.752 and 10.247 GHz, band_overlap 88.55, 88.43 and 89.36% at tt,
   ss and ff). The drift bench ran every point at every corner: ring_drift 8.96, 9.78 and 7.78% at
   tt, ss and ff, and 10.30% at the crossing ff_hot_low (``signoff sim benches/crossings.toml drift
   --corner ff_hot_low -j 1``). The loop bench at tt locked with a static phase error of 3.38 ps,
   agreement 4.62% at level 10 and 7.77% at level 0, 1.100 mW and no held cycle with inwin low,
   and the model bench at ss gave supply_jitter 7.34 ps, jitter 2.98 and 2.60 ps (random jitter,
   an estimate) and relock 448 ns (model, from schematic measurements). The drift bench's
   operating point at ff, which stopped the ninth attempt, was found with the bleed in place; the
   bench still starts each point from the previous one's end state, so this is a property of the
   solver's path and not a margin. This regulator is kept, and supply_fast_step and
   regulator_rejection are met at the locked corners. The loop bench at ss and ff and the model
   bench at tt and ff were left to the clean-clone CI.

   That CI (clean clone at commit c67b3a4, the same regulator) met every row of run pll-w1 but
   one bench: the model bench at ff stopped in its band table at 0 °C in band 0 with 'Timestep
   too small' at node xbias.enb, so bandwidth, phase margin, supply jitter, relock and calibration
   coverage had no value at ff. No step for that deck could be tried and run through CI in the time
   left, so the regulator of commit ee1b732 was restored (commit 014d253), and supply_fast_step and
   regulator_rejection are open again.

Rejection at the foot of the window, eighth attempt: the fifth attempt's bleed again
   The regulator of the fifth rejection attempt (a 240-fin bleed, rtop 152 Ω, the Miller
   capacitor) was put back once the ring bench's band settle had been lengthened, since that
   bench's stop at ss was the only reason it was not kept (commit 3bd96af). Runs of ``signoff sim
   signoff/pll.toml BENCH --corner C -j 1`` at that commit, schematic: the ring bench passed at
   tt, ss and ff (range_low 1.324, 0.929 and 1.851 GHz, range_high 8.941, 7.765 and 10.259 GHz) and
   at ss with wire loads doubled; the regulator bench gave 43.5, 42.4 and 44.6 dB at 1 MHz at tt,
   ss and ff, noise 3.365 nV/√Hz at tt, and the drift bench 8.79, 9.59 and 7.65%. At the
   crossings with wire loads doubled the regulator bench gave 41.4, 40.9, 42.3 and 47.7 dB at
   ss_cold, ff_hot_low, ss_passives_low and ff_passives_high (``signoff sim
   benches/crossings.toml regulator --corner C -D wire=2 -j 1``). The loop bench at tt locked
   (static phase error 1.93 ps, agreement 5.66% and 7.90%). The model bench at ff stopped in its
   calibration-coverage run at 105 °C, on the band curve of band 1 at 0 °C, with 'Timestep too
   small' at node xbias.enb 0.12 ns after a vctrl step, as the tenth fast-step attempt had in CI.
   The same deck ran through at a 4 ps step in place of 8 ps, so band curves at ff and 0 °C now
   step at most 4 ps (commit bb0232c), and the model bench then met every row at ff, ss and tt
   (commit 564c846). supply_fast_step stayed at 14.62 ps at ss (held-run method, commit 564c846),
   so this regulator was not kept: the eleventh fast-step attempt below meets both rows.

Fast supply step, eleventh attempt: the tenth attempt's regulator with the finer band-curve step
   The regulator of the tenth attempt (cascode compensation beside the 120-fin bleed) was put back
   on top of the 4 ps band-curve step at ff and 0 °C (commit fbdcd0f). The model bench at ff, the
   run that stopped it in CI, met every row (bandwidth 8.00 to 12.57 MHz, phase margin 61.08°,
   supply_jitter 6.91 ps, relock 424 ns, no uncovered level at 0 or 105 °C), and the supply bench
   at ss gave 3.67 ps with supply_step 0.032% (``signoff sim signoff/pll.toml BENCH --corner C -j
   1`` at that commit, schematic, held-run method). The other benches' figures are those of the
   tenth attempt, whose regulator this is. This regulator is kept, and supply_fast_step and
   regulator_rejection are met at the locked corners. The clean-clone CI at commit 71618c2 ran
   every bench on it, at both wire settings: every row of the locked corners was met but the
   fractional mode's, which is not built, with supply_fast_step at 3.84 ps and regulator_rejection
   at 42.1 dB at worst.

Pump legs at lower gm/ID
------------------------

Static phase error of the pump under mismatch, second pump
   Every current-leg segment, main and replica, is now a stack (six nmos_lvt at 1 fin a unit for
   down, four pmos_lvt at 2 fins a unit for up), the bias diode is a stack of six with 12 fins, and
   the reset nand of the PFD is a 5-fin slvt gate. Sizes tried first, in a scratch operating-point
   deck at ss and 105 °C that was not kept (seeds 1 to 40, code 5, vctrl 0.36 V): the old pump gave
   an up/down sigma of 19.5%; stacks of four and four gave 6.0%; six and six with 1 fin a up unit
   left up 9.8 to 12% below down at vctrl 0.50 V, because the replica amplifier cannot pull vbp
   lower; six and six with 2 fins gave 4.5% but 4.0% at 0.50 V; six and five 4.7% and 2.9%; six
   and four 5.1%, chosen for its margin at the top of the window. The overlap in the same scratch
   way (tt, ss, ff) was 49, 65, 40 ps with the 3-fin rvt nand, 45, 58, 37 ps lvt, 42, 54, 35 ps
   slvt and 39, 51, 33 ps with 5-fin slvt. Bench mismatch then gave 6.33 ps worst of seeds 1 to 8
   at ss and 105 °C (``python3 benches/mismatch.py --corner ss --temp 105 --seeds 1-8 --part pump``)
   and 6.86 ps at tt (``signoff sim signoff/pll.toml mismatch --corner tt``), against 24.0 and
   24.9 ps before, schematic, on the working copy after commit bf71e08.

Pump bench run time and a too-small step in a held run
   The stacked pump took the pump bench from about 154 to 291 CPU-seconds at tt
   (``signoff sim signoff/pll.toml pump --corner tt``, working copy after bf71e08). The held runs
   were cut from 3.3 to 2.1 ns, the settle phases to 5.3 ns (still above the 5 ns row) and the
   window sweep to -22 to +22 ps. With the faster reset the held run at code 0 and 0.20 V then
   stopped at tt with "Timestep too small" at 1.205 ns (node refa) with a 10 ps largest step. A
   5 ps step passed the four window-end held runs at tt in a scratch copy of the deck. The whole
   bench has not yet been run on this step, so its CPU time is not known.

Stacked pump without an operating point at ss_cold
   ``make crossings`` at commit e4457a9 (runs crossings-w2 and crossings-w1, clean clone) stopped
   the pump and preset benches at ss_cold (ss, 0.665 V, 0 °C, passives ×1.15) at both wire
   settings: gmin stepping and source stepping both failed and the transient's operating point
   gave "timestep too small", so none of their rows has a value there. The same deck's operating
   point converged at 105 °C at once and at 25 °C and 0.665 V or 0 °C and 0.70 V only by source
   stepping (check deck cut from the ss_cold run, not kept). The stacked legs add many nodes that
   carry almost no current while their switches are off. In the same check deck the operating
   point at ss_cold converged once the PFD was replaced by sources holding up and dn low, and also
   with the PFD in place and ``.nodeset v(xpfd.uq)=0 v(xpfd.dq)=0 v(xpfd.uqb)=0.665
   v(xpfd.dqb)=0.665``, with ibias at 0.353 V and up and dn near 0 V. rshunt of 1e10 and 1e12 and
   200 gmin and source steps did not help. The preset deck holds no PFD, and its operating point at
   ss_cold (three pumps with en low, each beside its bias cell and filter) also failed in a check
   deck cut from its run, so the PFD is not the only cause: the stacked pump with its switches off
   is hard for the solver there as well. A nodeset on the PFD's latches in the pump deck, and
   nodesets on the pump's stack nodes in both decks, are the next step. Neither is applied, and the
   two benches have not been run with them at ss_cold.

Stacked pump withdrawn
   The clean-clone CI at commit fe4a3b2, the first with the stacked pump, failed: the model and
   loop benches stopped at ff at both wire settings with "pump_up: the current still moves 0.5 ns
   after the code step", so bandwidth, phase margin, supply jitter, relock, lock and agreement had
   no value there and the planted fault loop_filter_c2_decimal could catch nothing. The pump bench
   had met its settling row at ff (0.074 ns from en), but the block measurement holds each code for
   2.5 ns and judges the last 0.5 ns, and the stacked legs' internal nodes settle more slowly after
   a code step. With the operating-point failure at ss_cold above, the stacked pump, its PFD reset
   and its pump-bench trims were withdrawn (the single-leg pump and PFD of commit
   602183a are back). The one-draw rule of the mismatch bench stays, since no circuit has parallel
   units. The next try of the stacked legs must settle within the code hold at ff and find its
   operating point at ss_cold before it is merged.


Lock detector
-------------

Edge dropped by the bench's ideal divider
   With the count read on the falling edge of ref_clk and one edge of count error taken as loss of
   lock, case exact_reference_edges lost lock when the ideal divider's offset moved from +5 to
   −5 ps, and the windows after it counted 56 or 57 edges in 64 cycles during the search that
   followed (``python3 benches/logic/run.py`` with cases startup_every_level, relock_16_20,
   relock_20_16, exact_reference_edges, railed_off_0_2pct and window_never_opens, working copy
   after commit 14f9c32, RTL with the behavioural loop). The plant had planned the edge due 5 ps
   after the reference edge and, once the offset moved, replanned it 5 ps before the next one, so
   one div_clk edge was never given. The old rule allowed one edge of error, which hid it. The
   plant now gives at once an edge that fell due less than half a period ago, and a plant test
   checks that no gap between edges exceeds the offset's step.

Cases that relocked on the band in use
   In the same run railed_off_0_2pct and window_never_opens failed their checks that the level
   locks again after the repeated search, because that search finds the band already in use and
   now raises cal_error. The checks stood for the old rule, under which a stuck sampler could lock
   and lose lock without end. Both cases, and railed_off_1_5pct, now check that cal_error rises,
   that neither a lock nor a further search follows for 10 µs, and that a request for the level
   locks it again on its own codes.

Cancelled drive in cocotb 2.1
   Case offset_outside_window ended with "Task was cancelled, but continued running" although
   every check passed (``python3 benches/logic/run.py offset_outside_window``, working copy after
   commit 14f9c32). The case ends with the loop open, where the bench's driver waits in First on
   the controls beside a simulator clock, and a task cancelled inside First in cocotb 2.1 keeps
   running while First's children are cancelled. The bench now ends such a wait with an event and
   lets the driver return, and cancels only a driver that waits on a timer.

Lock window
-----------

Static phase error outside the lock window on mismatched chips
   With inwin read at each seed's own zero-charge skew, the mismatch bench found inwin low for
   seed 3 (+24.1 ps) and seed 7 (−17.2 ps) at tt, for seed 3 (+24.0 ps) at ss and 105 °C, and for
   seeds 3 and 7 at ff and 0 °C and seed 3 (+15.5 ps) at ff and 105 °C, with wire loads at 1
   (``signoff sim signoff/pll.toml mismatch --corner CORNER -j 1`` at commit b3505f3). Such a chip
   never asserts locked. The cause is the mismatch of the pump's current legs, which sets the
   static error (Static phase error of the pump under mismatch, above). The window is not widened.
   The fix is a pump whose legs bring every seed's error well inside the window. With the stacked
   pump of its second try (Stacked pump, second try) every seed of 1 to 8 held inwin high at tt,
   ss and ff, the worst zero-charge skew +6.82 ps at tt (same command at commit 77181ed), and
   lock_window_mismatch is met.

Window run off its skew far from zero
   In ``make mismatch-seeds`` on the stacked pump, seed 11 at ss and 0 °C rests at +13.18 ps, and
   its window run landed at +13.51 and +13.82 ps, so the bench stopped on its 0.5 ps tolerance
   (``python3 benches/mismatch.py --corner ss --temp 0 --wire 1 --seeds 9-40 --part pump`` at
   commit 77181ed). The drivers' offset in the two-cycle window run differs from that of the
   charge run by more than the tolerance this far from zero. The window run now moves its source by
   the mean miss and runs again, up to three runs, and fails after the third. Seed 11 then landed at
   +12.99 and +13.24 ps on its second run (commit 282d641).

Relock too slow at the worst of seeds 9 to 40
   Seeds 9 to 40 on the stacked pump rest up to +12.61 ps from zero at ss and 105 °C and
   +15.92 ps at 0 °C (seed 29, Mismatch, Runs and budget). In the logic bench's plant, with the
   static offset at +12.61 ps under the 14.96 ps window of bench pump at ss and 105 °C,
   relock_16_20 locked 631 ns after the request, against 600 ns, because the loop must settle
   within 2.35 ps of zero on its late side before the 16 cycles in the window begin (``signoff sim
   signoff/pll_ctrl.toml logic -j 1`` on the working copy of commit fc4a931 with those two values).
   With +13.18 ps (seed 11 at 0 °C) under the 13.40 ps window at ss and 0 °C, two checks failed and
   relock took 823 ns (same way). The plant's window is the bench's window without mismatch, while
   every seed's own sampler held inwin high at its rest point, so these figures take the margin to
   the window edge as smaller than the chips have, by an amount not measured. The sign-off plant
   carried the worst of seeds 1 to 8 of run pll-w1 (+6.82 ps under 14.96 ps, 531 ns, commit
   3c1e59a). The clean-clone CI at commit ee1b732 then gave +9.03 ps in run pll-w2 and narrowest
   windows of 12.04 ps (pll-w1) and 14.04 ps (pll-w2), and the plant now carries pll-w2's pair,
   which leaves the least margin: 571 ns (``signoff sim signoff/pll_ctrl.toml logic`` at commit
   f3715e6), and 567 ns with pll-w1's pair (working copy of commit ee1b732). The worst of seeds 9 to
   40 stands on the pending list. Narrowing the pump's spread further, or a lock qualification that
   reads the window's own margin, are the next steps. Neither has been tried.

Window runs at the 4 ns reference
   The first window runs at the 4 ns reference stopped with "timestep too small" at 1.06 ns (node
   ena) with a 20 ps largest step, with and without the loop filter on vctrl, and a 10 ps step
   placed both edges at tt and 0 °C near 14.7 ps, against 13.9 ps with 5 ps (check decks cut from
   the bench at one temperature, not kept). The runs keep the 5 ps step, at about 1.1 CPU-seconds
   for each nanosecond simulated, so the schedule is fine (0.5 ps) only across 12 to 20 ps.

Window source moved the other pump figures
   The window's divider source first held its knots at every run with its level at 0 V. Its
   breakpoints alone moved the in-phase overlap at tt from 49.5 to 50.2 and 51.0 ps and the static
   offset from 0.68 to 2.52 ps (``signoff sim signoff/pll.toml pump --corner tt -j 1`` at commit
   ae5de2a, against the same command at commit 14f9c32). Outside the window runs the source's
   start now lies 1 s away, and a check deck of the three skew runs gave 0.6776 ps and 49.48 ps
   again. The offset and overlap figures therefore depend on the time points by up to about 2 ps,
   which is left as it is. With the window source in series with the divider's, the
   pump-disabled leakage at tt still reads 12.17 pA against 11.26 pA before (bench pump at commit
   eceec39, against commit 14f9c32), a change near the solver's 1 pA current tolerance, while
   every other figure outside the window runs is unchanged.

Loop filter on vctrl in the window runs
   To rest vctrl on the loop filter in the window runs, the held source was put behind a 1 mΩ
   resistor, raised to 1 TΩ in those runs, and the filter joined vctrl through a resistor that
   was 1 TΩ elsewhere. The series resistor moved the pump-disabled leakage at tt from 11.26 to
   12.90 pA (bench pump at commit 9935fed, against commit 14f9c32), and the first skew run at ff
   stopped with "timestep too small" at 5.10 ns (node refa, ``signoff sim signoff/pll.toml pump
   --corner ff -j 1`` at commit 9935fed), where the skew runs of commit 14f9c32 passed at ff in a
   check deck. The window runs therefore keep vctrl on the held source (commit eceec39).

Stacked pump, second try
------------------------

Code step of the stacked legs at ff
   The block measurement of benches/blocks.py, run alone at ff and vctrl 0.37 V on the circuits
   of commit 97aab5f with the benches of commit 14f9c32 (scratch script calling ``Blocks.pump``,
   not kept), reproduced the miss: the up current at each code rose for 1.5 ns after the step,
   overshot and fell again, and moved 1.7% between the two halves of the judged 0.5 ns. Two
   causes showed in the waveforms. The inner nodes of an off up stack had drifted to 0 V, and had
   to charge to about 0.67 V before the segment carried current. The replica loop rang after each
   step, with r swinging about ±40 mV around vctrl with a period near 2 ns and vbp ±2.5 mV, and
   the main up legs followed vbp.

Inner nodes of the off segments (first mend)
   Only the output-side device of each switched segment now takes the code's gate line, and the
   others sit on ibias (down) or vbp (up), so the inner nodes of an off segment are held near
   their rail by on channels. The stacks are unchanged when on. On commit cedcad5 the scratch
   block measurement at ff passed, with the largest change between the halves 0.73% (code 6, up)
   against the 1% limit. The pump bench found its operating point at ss_cold and met every row
   there (``signoff sim benches/crossings.toml pump --corner ss_cold -j 1``, overlap 46.6 ps,
   mismatch 0.62%, 282 CPU-seconds), and at tt every row was met in 273.9 CPU-seconds (``signoff
   sim signoff/pll.toml pump --corner tt -j 1``). The preset bench still had no operating point at
   ss_cold (``signoff sim benches/crossings.toml preset --corner ss_cold -j 1``, commit cedcad5).

Preset deck at ss_cold and the replica node
   In scratch copies of the preset deck at ss_cold (not kept), each of its three pump copies
   alone found its operating point, while the vmid and vcal-above copies together did not.
   Putting single devices back in the replica's up legs alone (main legs still stacked) gave an
   operating point, and single devices in the main up legs alone did not. Nodesets on ibias and
   on vbp, vdum and r did not help. The replica node r lies between two stacks, so its
   resistance is several megohms and the replica loop's DC gain far above that of the single-leg
   pump, and Newton's iterations ended in NaN.

Replica loop mended (second mend)
   A 200 kΩ resistor from r to vdum (Rrep) and 10 kΩ in series with the 1 pF vbp capacitor
   (Rbpz) were added (commits be17bce and 2dea44d). The preset deck's transient operating point at
   ss_cold then converged with Rrep at 100, 200 and 500 kΩ and failed at 1 MΩ (scratch deck, not
   kept), so 200 kΩ was taken. The scratch block measurement at ff gave a largest change between
   the halves of 0.13% with both resistors, 0.32% with Rrep alone, 0.14% with Rbpz alone and
   0.15% with a 3 pF capacitor in place of the zero. The code hold of the block measurement was
   not changed. Rrep costs a replica imbalance of the voltage between r and vdum over 200 kΩ. In
   lock both currents meet at vdum between pulses and the imbalance is about 0.2%, but while one
   switch is held on vdum carries the other leg's current and moves, so the held up current at ff
   reads about 1% above the down current (0.2% with 1 MΩ).

Skew runs of the pump bench at ff
   With the mended pump the pump bench's third skew run stopped at ff on a too-small step at ref's
   first edge (node refa, 1.077 ns, 10 ps largest step; ``signoff sim signoff/pll.toml pump
   --corner ff -j 1`` at commit 2dea44d). A 5 ps step passed all three skew runs at ff in a
   scratch copy of the deck, and the skew runs now use it (commit b96f930).

Held runs of the pump bench at ff
   In the clean-clone CI at commit 3c1e59a, the first with both the stacked pump and the window
   runs at the 4 ns reference, the pump bench at ff with wire loads at 1 stopped in a held run on a
   too-small step at 1.785 ns (node refa, 10 ps largest step), so its rows had no value and run
   pll-w1 ended SIGNOFF FAIL. The held runs now take the 5 ps step of the skew runs (commit
   d60c5bc), and the whole bench then met its seven rows at tt, ss and ff with wire loads at 1 and
   at ff with them doubled, without a stop (``signoff sim signoff/pll.toml pump --corner C -j 1``
   at commit d60c5bc, schematic, four runs side by side).

Stacked pump, runs of the second try
   On commit b96f930 (schematic, each ``signoff sim signoff/pll.toml pump --corner C -j 1``) the
   pump bench met every row at tt and ff: overlap 39.3 and 32.9 ps, mismatch 0.33 and 0.62%,
   code error 2.76 and 2.78%, settling 0.084 and 0.074 ns, in 276.3 and 285.8 CPU-seconds
   against 206.7 at tt for the single-leg pump (commit 14f9c32). At ss on commit 2dea44d, whose
   skew runs still used the 10 ps step, every row was met (overlap 52.1 ps, mismatch 2.03%, leakage
   71 pA, 213.9 CPU-seconds), and with ``-D wire=2`` on commit b96f930 as well (overlap 54.8 ps,
   mismatch 2.05%, 314.6 CPU-seconds). ``signoff sim benches/crossings.toml pump --corner ss_cold -j 1``
   met every row (overlap 46.3 ps, mismatch 0.37%, 321.1 CPU-seconds), as did the same at
   ff_hot_low and ff_passives_high on commit 232c5ed, whose circuits and benches are those of
   b96f930 (overlap 39.6 and 32.9 ps, mismatch 1.87 and 0.44%, 277.0 and 285.5 CPU-seconds).
   The preset bench met its rows at ss, ff, ss_cold and ff_hot_low (residuals 0.52 to 1.23 mV,
   cal-low step −46.0 to −52.9 mV), all four on commit b96f930 with ``signoff sim`` and ``-j 1``,
   and neither deck needed a nodeset. Bench loop at ff on
   commit 2dea44d (``signoff sim signoff/pll.toml loop --corner ff -j 1``) met lock, lock_tt,
   agreement (7.44% and 11.49% at level 0), power (1.43 mW) and static phase error (0.44 ps), with
   the block measurement's pump currents settled at every code. Its closed-loop transients took
   850.9 and 741.4 CPU-seconds and the bench 1764.8, on a machine shared with other runs, against
   989.7 for the whole bench with the single-leg pump (datasheet, CPU budget). The same bench at
   tt and ss on commit 79e0985 measured settled pump currents at every code (overlap 39.5 and
   51.5 ps, up within 1.3% of down), and its level-10 closed loop ended with phase errors of −0.9
   to −0.4 ps at tt and 1.5 to 1.6 ps at ss (915.8 and 877.5 CPU-seconds). Both runs met lock,
   lock_tt, agreement (5.62 and 10.29%, level 0 7.95 and 9.86%), power (1.08 and 0.87 mW) and
   static phase error (1.96 and 1.17 ps), in 1733.4 and 1665.7 CPU-seconds against 1063.2 and
   913.4 with the single-leg pump (datasheet, CPU budget).

Ring bench runs
---------------

Ring bench split into runs of neighbouring bands
   Each column's single run steps at a 50th of band 7's period, so band 0 gets about 140 steps
   a period. Commit 569396a split each column into runs of neighbouring bands, each started from
   the operating point with the bench's first settle (0.6 ns or two and a half periods) and
   stepped at a 50th of its own fastest band's period, with the split chosen for the fewest
   estimated steps. With ``signoff sim signoff/pll.toml ring --corner tt -j 1`` (schematic) the
   run at 0 °C stopped in band 7 alone at vctrl = 0.20 V (run ring_c0_b7_0), with the period still
   moving by 0.82% in its window. At 105 °C the bench passed with 24 153 time points against
   34 822 at commit e814b6e, but every band that opened a run read fast, by up to 0.64% (band 6
   at vctrl = 0.50 V), because the regulator had not settled from the operating point. f_high_ghz
   moved from 8.9737 to 8.9863 and overlap_min_pct from 88.304 to 88.334. The coarser step alone
   moved the band-0 figures by −0.015 to −0.079%. The bench took 89.3 CPU-seconds against 89.2,
   with the machine busier than in the run before (the probe deck, the same in both, took 4.6
   against 2.9 s). The change was reverted (commit d3ffc21). A run that starts from the operating
   point needs more settling above band 0 than the band settle it saves, and any change of a
   column's step moves its figures, so the bench keeps one run per column.
