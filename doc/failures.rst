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
   0.3 dB short of the 40 dB line, and this is open.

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
   is open.
