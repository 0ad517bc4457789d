Design review
=============

The architecture was reviewed before any design work against the specification, the locked limits
and the plan alone. Concrete cases were worked by hand and with small phase-domain calculations, and
no circuit was simulated for the review. Every finding was fixed in the plan before the blocks were
drawn. A second reading of the plan added cases R2-1 to R2-3, which are kept here with the same
columns.

"Not built yet" names the part that will carry the case. Such a case also stands in
signoff/pending under that part's key until the part lands.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - DR-1
     - serious
     - Counting div_clk with ref_clk flops: a 4 ns clock cannot follow 0.5 to 1.2 ns pulses at up
       to 600 MHz, and samples on the edge itself once locked, so calibration picks arbitrary bands
       and locked never rises.
     - Edge counter clocked by div_clk, read into ref_clk in Gray code through two flops. P and S
       applied by a div_clk register. div_clk declared in the flow at the fastest rate of the
       search, 1.07 GHz.
     - Bench logic, cases exact_reference_edges (div_clk at exactly f_ref, edges 0 and ±5 ps from
       ref_clk, every 64-cycle window 64) and highest_rate (band 7 at 10.7 GHz, div_clk 1.07 GHz with
       280 ps pulses); every case compares each band count, div_clk from 0.42 to 4.3 times f_ref,
       with the table to the edge. Rows logic_bench and logic_cases met in run
       ``signoff sim signoff/pll.toml logic --corner tt`` at commit 4509329 (RTL with the
       behavioural loop). Bench flow times the routed controller with div_clk at 934.6 ps and
       280.4 ps high at the slow and fast corners, rows flow_setup_slack, flow_hold_slack and
       flow_violations met (setup 0.0935 ns, hold 0.0281 ns, no violation, routed layout, run
       ``signoff sim signoff/pll.toml flow --corner tt`` at commit 611cd0f).
   * - DR-2
     - serious
     - A preset of vctrl alone leaves C1 almost where it was (R1·C1 about 105 ns against a 16 ns
       preset), so vctrl returns to most of its old offset and relock at ss exceeds 600 ns.
     - The loop filter's preset switches tie both vctrl and the R1-C1 node to vmid, or to vcal when
       sel_cal is high. The bias cell's vmid and vcal divider is switched on only during preset.
     - Bench preset: C1 and vctrl 100 mV above vmid, 16 ns preset, residual 20 ns after release,
       row preset_residual (at most 5 mV) at ss and ff. The model's relock row uses the residual
       that the model bench measures: 452, 444 and 428 ns at tt, ss and ff (model, run pll-w1 at commit e8588a4).
   * - DR-3
     - serious
     - A binary capacitor bank steps the bands by 21 to 26%, against a ±8% acceptance, so a ring
       5% slow leaves level 10 uncovered while range_high still passes.
     - band[2:0] decoded inside the ring to equal frequency ratios of about 1.16 a step, each band
       tuning at least ±15%.
     - Bench ring prints each band's mid-rail frequency at every corner and both temperature ends,
       with rows range_low, range_high and band_overlap. Bench logic, cases table_shifted_down_1pct
       and table_shifted_up_2pct, every level covered and levels 0 and 10 locked, in run logic at
       commit 4509329. Row calibration_coverage: no level uncovered at any corner for a
       calibration at either temperature end, at both wire settings (model, runs pll-w1 and pll-w2
       of the clean-clone CI at commit d812fdb). Level 0 at ff for a calibration at 105 °C was
       uncovered before the second estimate of the lock point (W-2).
   * - DR-4
     - serious
     - A regulator gain up to 1.5 asks for vreg above what the pass device can give at 0.665 V, so
       the pass device leaves saturation, vreg follows vdd and the supply step row fails.
     - 1.0 ≤ G ≤ 1.2 set by a feedback divider, OTA input pair chosen for the 0.20 to 0.50 V
       window.
     - Bench regulator: vctrl from 0.20 to 0.50 V at tt and ss, rows regulator_gain_low,
       regulator_gain_high and regulator_saturation. Bench supply at vmid + 100 mV, the highest lock
       vctrl that the search accepts, and at the 2.5 and 5.0 GHz lock points gives at most 0.018,
       0.017 and 0.015% for 10 mV at tt, ss and ff (schematic, run pll-w1 at commit e8588a4).
   * - DR-5
     - serious
     - At 15 MHz the plan's own phase budget summed to 54°, and a 100 MHz regulator with slow
       passives took it to 46 to 50°.
     - Regulator closed-loop bandwidth of at least 200 MHz at ss, filter zero near 2 MHz with
       C1/C2 near 45, bandwidth held to 7.6 to 11.4 MHz by the pump-current code.
     - Bench regulator prints the closed-loop bandwidth: 382 and 231 MHz at tt and ss (run pll-w1 at commit e8588a4). Row phase_margin with the regulator's measured transfer: at least 59.5,
       59.1 and 60.0° at tt, ss and ff (model, run pll-w1 at commit e8588a4).
   * - DR-6
     - serious
     - K varies 1.7 to 2.5 times over lock points and corners, and the bias adds ±10%, so a loop
       centred at 10 MHz reaches 6.4 and 15.8 MHz.
     - A 3-bit pump-current code per level, set from the measured K, holds Icp·K within ±15%.
     - Bench ring prints K at both ends of each band. Bench loop picks the code from the measured
       K. Bench logic, case pump_code_worst_error: the code for K = 3.80 per volt holds Icp·K within
       15% for every count error of one edge, in run logic at commit 4509329. Rows bandwidth_low and
       bandwidth_high: 7.04 to 11.41, 7.35 to 11.89 and 7.41 to 14.57 MHz at tt, ss and ff (model,
       run pll-w1 at commit e8588a4).
   * - DR-7
     - serious
     - With the zero where the margin needs it, C1 grows as Icp·K, and holding C1 at 30 pF raises
       R1 until its noise alone breaks the 5 ps jitter rows.
     - K targeted at 2 to 4 per volt, Icp·K at most 95 µA/V, C1 + C2 at most 40 pF, R1 its own
       line of the jitter budget.
     - Bench ring prints K, bench loop prints the K at its lock point. Rows jitter_2g5 and
       jitter_5g0 at ss: 3.05 and 2.64 ps, R1's share 2.24 and 1.87 ps (model estimate, run pll-w1 at commit e8588a4).
   * - DR-8
     - moderate
     - supply_step allows 0.1% per 10 mV, which through a 7 MHz loop gives 27 to 32 ps
       peak-to-peak at 1 MHz, and more with the pump and buffer lines, against 30 ps.
     - Regulator supply rejection of at least 40 dB from DC to 1 MHz at ss.
     - Bench regulator prints the rejection at 1 MHz. Bench supply prints the settled shift for
       10 mV steps both ways at the 2.5 and 5.0 GHz lock points and at vmid + 100 mV (row
       supply_step): 0.018, 0.017 and 0.015% at tt, ss and ff (schematic, run pll-w1 at commit e8588a4). Rejection at 1 MHz is 43.6 dB at tt and 39.7 dB at ss at vctrl = 0.20 V, open on
       the pending list. The 1 MHz sine at ss on transistors is ``make supply-sine``, outside CI,
       run once on the first loop's regulator (document Supply sensitivity). Row supply_jitter:
       1.39, 1.64 and 0.06 ps peak-to-peak at tt, ss and ff (model, same runs).
   * - DR-9
     - moderate
     - Loss of lock stayed armed during a switch-over, so the first short window of a change from
       16 to 20 started a full band search.
     - A switch-over clears locked and disarms loss of lock until four good windows.
     - Bench logic, case switch_16_20: no search, settled to 20 ps 240 and 263 ns after the
       request, locked again after 1081 ns, in run logic at commit 4509329 (RTL with the
       behavioural loop).
   * - DR-10
     - moderate
     - A transistor loop started from mid-rail at ss needs about 600 ns and 24 CPU-minutes, and nine
       such runs need two waves on 8 cores.
     - The loop bench starts at the measured lock vctrl with a 100 ps phase step and runs 300 ns.
       Circuit faults aim at short benches.
     - Bench loop prints its own CPU time at every corner. In run pll-w1 at commit dd7ed1c the
       whole bench took 657, 640 and 675 CPU-seconds at tt, ss and ff (schematic).
   * - DR-11
     - minor
     - The register check accepted N = 0, P = 0, S = 0 and N = 8, P = 2, S = 2.
     - Refuse a write unless 3 ≤ P ≤ 6, S ≤ 2, 10 ≤ N ≤ 20 and N = 3P + S.
     - Bench logic, case illegal_writes: ten illegal entries refused, a legal one entered, in run
       logic at commit 4509329.
   * - DR-12
     - minor
     - level_req as a one-cycle pulse from clk_out is missed by ref_clk about nine times in ten.
     - level_req is a level, synchronised with two flops and answered by ready.
     - Bench logic, case fast_clock_request: three four-phase requests from a 3.7 GHz clock, each
       answered and locked, in run logic at commit 4509329.
   * - R2-1
     - serious
     - The transistor divider was checked only at N = 20. A program counter whose bit 0 always
       loads 0 still divides level 10 correctly, while level 5 divides by 12 and locks at 3.0 GHz.
     - Bench divider on transistors: ring cycles per div_clk for all eleven (P, S) pairs at the
       lowest and highest ring frequencies.
     - Bench divider at every corner, 0 and 105 °C, rows divider_errors, divider_judged and
       divider_pairs.
   * - R2-2
     - serious
     - K found from two 64-cycle counts 50 mV apart is wrong by up to 25% at K = 2 per volt, so
       the chosen pump code leaves the bandwidth under 7 MHz.
     - Count over at least 1024 reference cycles at both vmid and vcal when measuring K, and let
       the model select the code with the worst counting error.
     - pll_ctrl counts each band over 1024 reference cycles at vmid and both vcal levels (bench
       logic, every case). The model takes the code with the worst counting error of one edge on
       each count (row calibration_coverage and the bandwidth rows, run pll-w1 at commit e8588a4).
   * - R2-3
     - serious
     - A band chosen at one temperature may not hold at the other, since nothing measures the drift
       across 0 to 105 °C, and each run of calibration_coverage searches afresh.
     - Measure the band table at both temperatures in one run, choose at one, check that the lock
       vctrl at the other stays inside the window, both ways, and count misses as uncovered levels.
     - Bench model measures the band table at 0 and 105 °C in one run, chooses at one end and
       checks the lock point at both, both ways (row calibration_coverage, run pll-w1 at commit e8588a4).


Review of the first transistor loop
-----------------------------------

The first transistor loop (run pll-w1 at commit 1a0ecbb) was reviewed together with its revised
plan. Each case below names the run that covers it. Figures marked model come from the
phase-domain model on the same run's block benches.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - R-1
     - serious
     - The regulator gave 11 nV/√Hz at vreg and R1 8.1 nV/√Hz, worth about 3.1 and 2.3 ps through
       K·f of 19.5 GHz/V behind a 9.5 MHz loop, so the 5 ps rows were at risk and the 4 ps stretch
       rows likely missed.
     - The regulator was made quieter (R-12), R1's line set at its floor, and K at the ss lock
       points held near 3 per volt by the drift repair (R-9).
     - Bench model at ss, rows jitter_2g5 and jitter_5g0 with each source's share: 3.05 and
       2.64 ps in all, ring 1.76 and 1.61, R1 2.24 and 1.87, regulator 0.92 and 0.77, pump 0.59 and
       0.54 ps (model estimate, run pll-w1 at commit e8588a4). Both stretch rows are met.
   * - R-2
     - serious
     - icp[2:0] stepped Icp linearly by 5 µA, so neighbouring codes differed by 2x and 1.5x at
       the low end and Icp·K landed 25 to 33% off 60 µA/V for K of 6.5 to 9 per volt.
     - Geometric codes: code c gives Icp0 × 1.2^c from 10, 12, 14, 17, 21, 25, 30 or 36 units
       chosen by a thermometer decode, with every unit mirrored from the bias cell's current.
     - Bench pump, row pump_code_error (at most 5%): 2.97, 3.12 and 2.96% at tt, ss and ff. Icp0
       is 8.09, 6.62 and 10.21 µA (run pll-w1 at commit e8588a4). Rows bandwidth_low and bandwidth_high: 7.04 to
       14.57 MHz over the corners (model, same run).
   * - R-3
     - serious
     - A ±8% mid-rail acceptance refuses levels that the ring can reach, such as level 10 at ss and
       0 °C and levels 0 to 3 at ff and 105 °C.
     - The search predicts each band's lock vctrl and K from counts at vmid and vcal over 1024
       reference cycles and keeps the band nearest a target of +20 mV, from 130 mV below vmid to 100 mV above it.
     - Bench logic: every case checks pll_ctrl's band, code and coverage for each level against the
       band search model on its own counts, and case uncovered_level refuses the model's uncovered
       levels with cal_error, in run logic at commit 4509329. Row calibration_coverage on the
       measured tables: no level uncovered at tt and ss, level 0 uncovered at ff for a calibration at
       105 °C (run pll-w1 at commit e8588a4), open on the pending list after three
       recorded attempts (design failure notes).
   * - R-4
     - moderate
     - At level 0 (2.5 GHz) a time step of a 50th of a ring period is 8 ps, and a loop run at ff
       stopped with 'timestep too small' on the reference node.
     - The transistor loop's step is at most 4 ps and at most a 50th of a ring period, and the loop
       is compared with the model at level 0 as well as level 10.
     - Benches loop (level 10, 200 ns after the step, row agreement) and loop_low (level 0, 30
       reference cycles, row agreement_low), both at every corner: the model stays within 2.5, 6.9
       and 2.8% of the step of the transistors at level 10 and within 3.8, 5.2 and 3.6% at level 0,
       at tt, ss and ff (run pll-w1 at commit e8588a4). Both levels now run in bench loop, rows
       agreement and agreement_low.
   * - R-5, R-11
     - moderate
     - The transistor loop had only been started from its exact lock vctrl, so acquisition from
       the switch-over's preset (vmid, up to ±8% of frequency error, or more with a band stored at
       the other temperature end) had never run on transistors, and relock rested on the model
       alone.
     - The whole transistor loop is run once from the preset at level 10 for 600 ns, outside CI,
       beside the model started from the same state: at tt with the band chosen at 25 °C, and at ss
       and 105 °C with the band chosen at 0 °C.
     - ``make acquire-tt`` and ``make acquire-ss-hot`` at commit 43e758f (section Results of the
       acquisition document). Settled to 20 ps 310 and 446 ns after the preset rose (schematic),
       against 302 and 458 ns (model), with static phase errors of +2.96 and −4.39 ps (schematic)
       and at most 233 ps between the traces. These runs had the ring and regulator of the first
       loop; they have not been repeated on the present ones.
   * - R-6
     - serious
     - With en low the matching amplifier was off and vbp sat at vdd, so after en rose the up
       current took about 70 ns to reach full value at ss and 105 °C.
     - Only the code selects the current legs. With en low both currents flow through the dummy
       switches into the follower, and the replica loop keeps vbp at its value.
     - Bench pump toggles en at codes 0 and 7, row pump_settle (at most 5 ns): both currents
       within 5% after 0.085, 0.098 and 0.075 ns at tt, ss and ff (run pll-w1 at commit e8588a4). Bench logic: every
       case counts preset releases with the pump off (none), in run logic at commit 4509329. The
       model's relock takes the measured settling: 452, 444 and 428 ns (model, same run).
   * - R-7
     - minor
     - The band search runs every band at vmid and vcal, and band 7 reaches 8.9 GHz at mid-rail and
       10.7 GHz at the top of the window at ff and 105 °C, while the divider bench checked 2 and
       7 GHz only, and no row held the divider to the ring's top frequency as the ring changes.
     - The divider counts correctly up to the ring's top frequency at every corner and temperature.
     - Bench divider measures band 7 at vctrl = 0.50 V at the corner and temperature and runs all
       eleven (P, S) pairs at that frequency plus 2%, rounded up to 0.1 GHz, besides 2.0, 5.0 and
       7.0 GHz, one period for each pair at each frequency (rows divider_errors, divider_judged,
       divider_judged_top, divider_pairs). In run pll-w1 at commit e8588a4 (schematic) band 7
       reaches 8.92 and 8.98 GHz at tt, 7.75 and 7.77 GHz at ss and 10.23 and 10.32 GHz at ff
       (0 and 105 °C), the divider ran at 9.1, 9.2, 8.0, 8.0, 10.5 and 10.6 GHz, and every one of
       the 44 periods counted N at each corner and temperature. The six runs took 762 CPU-seconds.
   * - R-8
     - moderate
     - A 10 mV supply step with a 20 ps edge lifts vreg by 3.6 to 4.6 mV for about a nanosecond,
       because vreg has only 2 pF against a 235 MHz regulator loop, worth 18 to 27 ps of clock time
       error at K of 3 to 4 per volt. No row judged a fast step.
     - At most 10 ps of clk_out time error for a fast 10 mV step (row supply_fast_step).
     - Bench supply applies the step both ways at the 2.5 and 5.0 GHz lock points and at
       vmid + 100 mV and prints the largest time error after the settled shift is removed. Run at
       commit 43cf4dc with the first regulator (schematic): 15.8, 21.2 and 13.8 ps at tt, ss and ff.
       With the present regulator 7.1, 13.5 and 7.5 ps (run pll-w1 at commit e8588a4).
       Open on the pending list; the design failure notes do not yet record three attempts with
       their change, figure and run (R-22).
   * - R-9
     - serious
     - At mid-rail a band of the first ring ran 26 to 36% faster at 105 °C than at 0 °C, because its
       devices sit near threshold. A band stored cold then locks hot where K is nearly twice the
       value the pump code was chosen for, and a mid-rail preset is far from the level.
     - The regulator's input pair is unequal (an slvt stack on vctrl, a wide rvt device on fb), so
       vreg falls about 0.4 mV/°C at fixed vctrl. Its gain is 1.14 to 1.18 at 25 °C, which puts the
       ring near 0.40 V at mid-rail, and the bank switches are twice as wide. The offset is bounded by
       the gain rows (see the design failure notes).
     - Bench drift (each band at mid-rail at 0 and 105 °C in one run), row ring_drift at most 10%.
       9.06% at tt, 9.93% at ss and 7.87% at ff, band 0 to 2 the worst (schematic, run pll-w1 at commit e8588a4). K at mid-rail (bench ring, 0.30 to 0.40 V) is 3.7 to 3.9 per volt at ss and
       0 °C, 2.9 to 3.2 at ss and 105 °C, and 2.2 to 3.5 at tt and ff.
   * - R-10
     - serious
     - K counted from vmid and vmid + 50 mV is a secant far from a lock point below vmid, so at
       level 0, ff and 105 °C Icp·K landed at 2.0 to 2.3 times its design value.
     - The bias cell gives vcal 22 Ω of divider below vmid when cal_side is high, and 22 Ω above
       it otherwise, through lvt transmission gates. The counting side is chosen by the logic.
     - Bench preset, rows preset_cal_low_step (-60 to -40 mV) and preset_cal_low_residual (at most
       5 mV at ss and ff): steps of -49.9, -46.0 and -52.9 mV and residuals of 0.88, 0.73 and
       1.23 mV at tt, ss and ff (run pll-w1 at commit e8588a4). Bench logic, case level0_fast_hot: level 0 locked below
       vmid with its code from the count at vcal below (run logic at commit 4509329). The
       run with doubled wire loads showed that a secant was still too shallow (design failure
       notes): the code now comes from the slope at the predicted lock point, linear in vctrl
       through both secants, and case level0_fast_hot checks that slope on the controller. The
       model's bandwidth rows take the rule's code at every level: 7.71 to 12.37 MHz at wire = 1
       and 7.74 to 12.22 MHz at wire = 2 (model, runs pll-w1 and pll-w2 at commit a7d6c15).
   * - R-12
     - serious
     - The regulator gave 11 nV/√Hz at vreg (tt, vctrl 0.35 V, ring as its load), against the 1.0 ps
       line of the revised jitter budget that needs about 3.4 nV/√Hz.
     - Amplifier tail from 20 µA to 400 µA in weak inversion, top feedback resistor from 500 Ω to
       150 Ω, and a 5 pF capacitor on the bias diode. The divider replaces the 0.4 mA bleeder.
     - Bench regulator prints vreg_noise_nv, the density that carries the noise power from 100 kHz
       to 100 MHz on the mid-rail copy loaded by the ring's resistance: 3.35 nV/√Hz at tt and
       4.15 nV/√Hz at ss (schematic).
   * - R-13
     - serious
     - Two loop transients per corner at 11 CPU-minutes each, block benches run twice and a fault
       on the loop bench exceed 100 CPU-minutes for one wire setting.
     - A CPU budget for each bench. Level 10 runs 200 ns after the step and level 0 for 30
       reference cycles, as the separate benches loop and loop_low, which measure the band table at
       their own temperature only. The model bench's runs added at 0 and 105 °C for
       calibration_coverage measure only the bias levels, the counts and the kept bands' points
       that the coverage judges.
     - Every bench prints its CPU seconds, and make test sums them for each run. The two runs took
       119.7 and 116.5 CPU-minutes, 236.2 together against 200 (runs pll-w1 and pll-w2 at commit
       f5f3760, .ci/run on a clean clone): loop 37 and 36, loop_low 19 and 19, model 18, divider
       12 to 13, ring 8, mismatch 6, against lines of 24, 12, 15, 12, 8 and 8. The budget is
       missed, by the two closed-loop transients.

Run with every wire load doubled
--------------------------------

ASAP7 has no analog layout here, so a second sign-off run with every wire load doubled (run
pll-w2, 0.3 fF on every net inside a block and 2 fF on every net between blocks) stands in for a
drawn layout, beside the run with the estimated loads (pll-w1). Its first pass, at commit 7a18507,
was stopped once its model bench had shown the first case below. The cases are kept with the same
columns; figures marked model come from the phase-domain model on the same run's block benches.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - W-1
     - serious
     - bandwidth_high reached 16.60 MHz at ff (limit 15) with a phase margin of 57.4°: level 0
       calibrated at 105 °C and run at 0 °C locked 79 mV below vmid at K = 4.91 per volt with a
       code chosen for the secant 25 mV below vmid (model, run pll-w2 at commit 7a18507).
     - The pump code comes from the slope at the predicted lock point, linear in vctrl through
       the secants on both sides of vmid, in the band search model and pll_ctrl alike.
     - Bench model, rows bandwidth_low, bandwidth_high and phase_margin at both wire settings:
       7.71 to 12.37 MHz and at least 59.5° at wire = 1, 7.74 to 12.22 MHz and at least 59.3° at
       wire = 2 (model, runs pll-w1 and pll-w2 at commit a7d6c15). Bench logic, cases
       level0_fast_hot and seeded_tables.
   * - W-2
     - serious
     - Level 0 at ff for a calibration at 105 °C stayed uncovered at both wire settings, open after
       three attempts on calibration_coverage: the secant put its lock point beyond the acceptance.
     - The lock point is estimated twice, the second time with the slope half-way to the first
       estimate, which is the mean slope over the span for a slope linear in vctrl.
     - Bench model at each corner and at 0 and 105 °C, row calibration_coverage: no level uncovered
       at either wire setting (model, runs pll-w1 and pll-w2 at commit a7d6c15). Bench logic, case
       seeded_tables.
   * - W-3
     - serious
     - Bench divider at ss and 105 °C counted 11 for P = 3, S = 1 at 7.7 GHz, the ring's top
       frequency plus 2% with doubled wire loads (run pll-w2 at commit a7d6c15): div_clk lagged its
       clk edge by one input period, and the first edge out of the start state came sooner.
     - Stage 2 and the pull-up of the program counter's ld flop and the first div_clk inverter
       enlarged: the lag fell from 132 to 99 ps at wire = 2 and from 102 to 77 ps at wire = 1.
     - Bench divider, rows divider_errors, divider_judged, divider_judged_top and divider_pairs at
       every corner and both temperatures, in both runs of the sign-off.


Review of the integer design as built
-------------------------------------

The integer design as built (a clean clone of commit 00d1d06, both runs SIGNOFF OPEN) was reviewed
together with the plan of its fractional mode. The first table holds the cases found in the design,
the second those found in the fractional plan. "To be covered by" names the work that will carry a
case that no run covers yet.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - R-14
     - serious
     - The lock detector judged each 64-cycle window alone, so a steady frequency error below 1/64
       was never seen: with the ring held 1.2% and 1.5% fast and vctrl unable to pull it back,
       locked stayed high for 5 µs while the PFD error grew past 1.6 ns.
     - The count error is accumulated from the end of the preset, and loss of lock is declared
       at two edges either way, which clears locked and starts the search for that level.
     - Bench logic, cases railed_off_0_2pct and railed_off_1_5pct, both signs: locked fell 2020
       and 4016 ns after the ring was held 0.2% fast and slow, and 284 and 552 ns after 1.5%, and
       the search started each time (``signoff sim signoff/pll_ctrl.toml logic --corner tt`` at
       commit 86059bb, RTL with the behavioural loop).
   * - R-15
     - serious
     - locked needed four good 64-cycle windows, so it rose at least 1.08 µs after a level
       change, against the 600 ns in which the phase had settled.
     - locked rises after 16 consecutive reference cycles with the PFD's window sampler high and
       the accumulated count error within one edge.
     - Row relock_locked (at most 600 ns): 483 ns for 16 to 20 and 459 ns for 20 to 16 with stored
       bands, the loop carrying the slow corner's parameters and the PFD window at 14.9 ps (same
       run). Levels 6 to 10 and back at tt lock 329 and 369 ns after the request.
   * - R-16
     - moderate
     - The supply-jitter figure left out the output buffer's delay change and took the ring's
       df/f at one lock point, near a sign change.
     - The model bench measures both itself, at the 2.5 and 5.0 GHz lock points and at vmid +
       100 mV, and takes each at its worst; it fails when either is missing.
     - Row supply_jitter: 7.19 ps at ss (3.24 ps through the loop, 3.95 ps in the buffer) and
       6.21 ps at tt (model, ``signoff sim -j 1 signoff/pll.toml model`` at commit 3c3caf8).
       Tests in tests/test_model_bench.py refuse parameters without either term.
   * - R-17
     - moderate
     - Only set_clock_groups related ref_clk and div_clk, so the Gray-coded count, the P and S bus
       and the handshakes were not timed at all.
     - Each crossing has a maximum delay counted from its launching clock: 934.6 ps on the Gray
       bits, 4000 ps on each handshake and on P and S. The clock groups are gone.
     - Row flow_crossing_slack: 0.771 ns on 21 constrained endpoints (routed layout,
       ``signoff sim signoff/pll_ctrl.toml flow --corner tt`` at commit 906bceb). The bench fails
       when a crossing constrains no path.
   * - R-18
     - serious
     - The mismatch bench drew one offset for every instance whatever its width, so building a
       leg from unit instances would lower its figure with no change in the real matching.
     - One draw a device, parallel instances sharing it; pump legs at lower gm/ID and an overlap
       nearer its floor.
     - The mismatch bench gives one draw to each device, and parallel units named after their
       device (suffix _u1, _u2 and so on) share it; tests in tests/test_mismatch.py. Stacked pump
       legs and a faster PFD reset gave static_phase_error_mismatch 6.86 ps at tt, worst of eight
       seeds (schematic, ``signoff sim signoff/pll.toml mismatch --corner tt``), but failed the
       model and loop benches' pump measurement at ff in CI at commit fe4a3b2 and found no
       operating point at ss_cold, and were withdrawn (Design failures, Stacked pump withdrawn).
       The stretch row stands at about 24 ps with the single-leg pump.
   * - R-19
     - serious
     - A fast supply step moves clk_out 13.4 ps at ss (13.9 ps with doubled wire loads), through
       the 1 pF Miller capacitor on vreg; rejection at vctrl = 0.20 V is 39.7 dB.
     - Compensation off vreg, a capacitor from the pass gate to vdd and the zero re-tuned, judged
       together; the temperature slope moved out of the input pair.
     - Rows supply_fast_step and regulator_rejection on the supply and regulator benches. Four
       attempts on each are recorded (Design failures, Regulator compensation and rejection). The
       compensation at pass_mid met the fast-step row (3.84 ps at ss) and a bleed met the rejection
       row (47.9 dB), but each left the ring bench unsettled or a gain row missed. Both rows are
       now met by the cascode compensation beside a 120-fin bleed (eleventh fast-step attempt,
       under R-34).
   * - R-20
     - rule
     - flow/run.sh kept the routed layout between runs and benches, so one run timed the layout
       that the other had built.
     - The flow bench builds its own layout in its own folder every run and reads nothing made
       before.
     - Bench flow in signoff/pll_ctrl.toml, run once in CI. The build's CPU time stays above
       its line (Design failures, Controller layout).
   * - R-21
     - budget
     - CI took 46 minutes and 260 to 304 CPU-minutes, against 30 minutes and 200.
     - The controller's rows run once, in pll_ctrl. Bench loop takes its block measurements once
       for levels 10 and 0 and runs level 10 for 174 ns after the step; the model bench's band
       tables settle 1.0 ns; the divider is clocked by a sine; the supply bench's runs are 1 ns
       shorter. The CPU table counts the planted faults' reruns as well.
     - CPU table printed by CI, each run against its line and all of CI against 200 CPU-minutes.
   * - R-22
     - moderate
     - The two open rows were labelled unmet after three attempts that the records did not carry.
     - Each attempt is recorded with its change, its figure and its run; until three are, a row
       stands as open.
     - Design failures (Regulator compensation and rejection) holds four tries on each row, and
       one on each has its change, its figure and a committed run: for supply_fast_step the
       third (regulator of commit 3b1e342, 4.38 ps at ss, the ring bench stopped at every corner
       at commit 8ee9b67), for regulator_rejection the fourth (the same regulator, 45.5 dB at ss,
       bench regulator at commit 8ee9b67). The other tries ran on uncommitted trees, the fourth
       fast-step try (commit 3565414) has no supply_fast_step figure, and the design that met
       supply_fast_step (3.84 ps at ss, the second try) was never run on the ring bench. Both rows
       stand as open in signoff/pending, which says the same. The crossings rows of the regulator
       have no attempt run at the crossings and stand as open.
   * - R-23
     - moderate
     - Row divider_judged_top had been lowered from 22 to 11 periods when the bench went to one
       judged period a pair.
     - Two rounds of the eleven pairs at the ring's top frequency, the second in reverse order.
       The 2.0, 5.0 and 7.0 GHz runs stay, so row divider_judged counts 55.
     - Rows divider_judged_top (at least 22) and divider_judged (at least 55): 22 and 55 periods,
       0 wrong, at tt at 0 and 105 °C (schematic, ``signoff sim -j 1 signoff/pll.toml divider
       --corner tt`` at commit 05efa08).
   * - R-24
     - minor
     - Stale sentences, machine paths in three files, a sentence naming reviewers as people,
       citations of the plan without a section, a two-sided worst picked one way only, and the PFD's
       start with one latch set never run.
     - Corrected; the results table takes a two-sided row's worst as the value nearest or furthest
       past either limit.
     - Read again in doc/ and the README; tests/test_results.py picks the worst of a two-sided row
       in both orders. make acquire-tt with the PFD's up latch set locked in 242 ns with a static
       phase error of 2.96 ps (schematic, commit 9800940, Acquisition).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - R-25
     - serious
     - A cycle whose add leaves residue r ends r·T early, but the plan delayed ref_clk by +r·T and
       set the code on the same edge as P and S. At F = 256 that gives 229 ps rms of PFD error; at
       F = ½ the two slips cancel.
     - Delay (1 − r)·T, with one more div_clk register on the code than on P and S.
     - To be covered by the fractional mode: logic and model cases at F = 256 and a third
       fraction, and bench loop_frac on transistors.
   * - R-26
     - serious
     - The loop tracks the residue at low fractions, so the LMS update on early goes the wrong way
       and G drifts; at mid fractions the BBPD reads the pump's offset.
     - Correlate against the residue filtered by a replica of 1 − H, and trim the BBPD's threshold
       with an integrator of its sign.
     - To be covered by the fractional mode: logic cases at F = 256, 65280 and a third fraction with
       an offset; rows frac_jitter_2g5 and frac_jitter_5g0.
   * - R-27
     - serious
     - G had no first value, and a G fixed at tt is 26% low at ff and 43% high at ss.
     - G measured at start-up in a fractional pass, seeded by the ratio of N + F/65536, readable
       and writable through the cfg port.
     - To be covered by the fractional mode: a logic case from start-up into a fractional level,
       row frac_relock.
   * - R-28
     - serious
     - A BBPD bit has no size and its sign is constant in lock, so it cannot qualify locked; up and
       dn are each wider than a 20 ps window.
     - A window sampler in the PFD on up XOR dn against a delay chain, held from one reference
       cycle to the next (port inwin); 16 cycles in the window.
     - Rows pfd_window_low and pfd_window_high (10 to 20 ps): 13.2 to 15.3 ps at tt, ss and ff and
       at 0 and 105 °C for both signs with wire loads at 1, and 17.0 to 19.1 ps at ss with them
       doubled (schematic, ``signoff sim signoff/pll.toml pump`` at commit 634272b). Row
       relock_locked as for R-15.
   * - R-29
     - budget
     - The plan's per-bench lines lay below the measured CPU, the layout took 39 CPU-minutes
       against "near 10", and each run building its own layout brought CI to about 370.
     - The controller's rows in their own configuration, run once with one layout; the flow's
       routing settings; a line per bench from measurement.
     - CPU table printed by CI, with the planted faults' reruns in a row of their own. The layout
       build runs on one thread and stays above its line (Design failures, Controller layout). The
       clean-clone CI at commit fe4a3b2 printed no table, because the loop bench crashed at ff and
       printed no CPU seconds (Design failures, Stacked pump withdrawn).

Review of the trusted lock and the margins work
-----------------------------------------------

The controller's own sign-off (run pll_ctrl, SIGNOFF PASS) and the regulator and pump margins work,
on a clean clone of commit 14f9c32, were reviewed against the specification, the locked limits and
the plan. "To be covered by" names the work that will carry a case that no run covers yet.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - R-30
     - serious
     - The lock window is ±13 to ±15 ps, but the single-leg pump's static phase error under
       mismatch reached +24.1 ps for seed 3 at tt, with a sigma of 19 to 23 ps over seeds 9 to 40
       at ss. Such a chip never asserts locked, and the logic bench's plant had no offset.
     - Stacked current legs, each segment switched at its output-side device only, with a zero in
       the replica loop and 200 kΩ from r to vdum (Design failures, Stacked pump, second try). The
       mismatch bench mismatches the window sampler too and reads inwin at each seed's own
       zero-charge skew. The loop bench counts held cycles with inwin low.
     - Rows lock_window_mismatch (seeds with inwin low, at most 0, at tt, ss at 105 °C and ff at
       0 and 105 °C) and lock_window_held (at most 0 cycles) at every corner; stretch row
       static_phase_error_mismatch; ``make mismatch-seeds`` (Mismatch, Lock window); logic cases
       startup_every_level, relock_16_20 and relock_20_16 with the pump's static offset and
       offset_outside_window.
   * - R-31
     - serious
     - With inwin stuck high a loop railed 0.2% fast stayed locked 3.0 µs, was searched, found the
       same band and locked again, without end.
     - inwin low for 16 cycles in a row while locked is a loss of lock; an inwin that never falls
       from the preset to lock raises cal_error; a search that returns the band in use raises
       cal_error and holds the level.
     - Logic cases window_stuck_high, window_never_opens, railed_off_0_2pct and railed_off_1_5pct.
   * - R-32
     - serious
     - A loop 0.04% fast with a working inwin stayed locked 20 µs while it slipped two cycles.
     - The Gray count is read on ref_clk's falling edge, and one edge of count error is a loss of
       lock.
     - Logic cases railed_off_0_04pct and railed_off_0_01pct (locked falls 120 ns and 252 ns after
       the first slip, RTL with the behavioural loop, ``signoff sim signoff/pll_ctrl.toml logic``
       at commit d85c16c).
   * - R-33
     - serious (latent)
     - The P and S data crossing was held to one reference period, though the data path may be as
       short as two div_clk periods.
     - The crossing held to one div_clk period at its fastest rate (934.6 ps) in both SDC files.
     - Row flow_crossing_slack: 0.7317 ns (routed layout, ``signoff sim signoff/pll_ctrl.toml
       flow`` at commit 32cb357); tests of both SDC files' limits.
   * - R-34
     - serious
     - supply_fast_step stays 13.55 ps at ss. The compensation was never tried on the amplifier's
       cascode node in_ctrl.
     - Cascode compensation from vreg to in_ctrl with a capacitor from the pass gate to vdd.
     - Design failures, Regulator compensation and rejection, fifth to tenth fast-step attempts:
       the tenth (commit ba3742b, with the bleed of R-35 and the ring bench's band settle at
       0.8 ns) met supply_fast_step at tt, ss and ff and passed the ring, regulator, drift and loop
       (tt) benches, then stopped the model bench at ff in the clean-clone CI at commit c67b3a4
       and was withdrawn. The eleventh put it back with band curves at ff and 0 °C stepped at
       4 ps (commit fbdcd0f): the model bench met every row at ff and supply_fast_step read
       3.67 ps at ss (``signoff sim signoff/pll.toml BENCH --corner C -j 1``, schematic). In the
       clean-clone CI at commit 71618c2 rows supply_fast_step (3.84 ps at worst, pll-w2 at ss) and
       regulator_rejection (42.1 dB at worst, pll-w1 at ss) are met in both runs, with every other
       row of the locked corners but the fractional mode's.
   * - R-35
     - moderate
     - The 480-fin bleed was only tried on a compensation that fails the ring bench.
     - The bleed with rtop re-centred, on the regulator as it stands or on R-34's.
     - Design failures, Regulator compensation and rejection, fifth to seventh rejection
       attempts: a 120-fin bleed (commit 881e7f3) met regulator_rejection at ss (41.1 dB) with the
       Miller capacitor, and 42.1 dB beside the cascode compensation (commit ba3742b). The eighth
       put the 240-fin bleed with rtop 152 Ω back on the Miller regulator once the ring bench was
       mended (commit 3bd96af): 42.4 dB at ss and 40.9 dB or more at every crossing, but
       supply_fast_step 14.62 ps at ss, so the cascode regulator with the 120-fin bleed is kept
       (eleventh fast-step attempt) and meets regulator_rejection at ss.
   * - R-36
     - minor
     - The supply bench fits its sensitivities before the buffer's ac coupling and the bias filter
       have settled.
     - df/f from the ring node, fitted after the slowest time constant.
     - Bench supply takes every settled figure from runs held 10 mV above and below vdd from
       their own operating point, against the reference run from 8 ns on, so the regulator's
       bias filter (about 25 ns at ss) needs no settling, and takes df/f from ring node n1, with
       tests test_settled_shift_is_counted_after_the_start and
       test_steps_give_the_rows_from_clk_out_and_the_ring_shift_from_n1; rows supply_step and
       supply_fast_step (bench supply at tt, ss and ff at commit dfa69ca) and supply_jitter (bench
       model at tt at commit dfa69ca).
   * - R-37
     - minor
     - The supply-jitter model leaves out the divider's delay change, which the loop passes to
       clk_out with the opposite sign.
     - The divider's delay term through the loop's transfer, with its sign.
     - The model adds the divider's delay change (n1 to div_clk, from bench supply) through the
       closed-loop transfer with its sign, beside the buffer's; tests
       test_supply_jitter_terms_by_hand and test_evaluate_takes_the_divider_through_the_closed_loop;
       row supply_jitter and the printed figure supply_jitter_divider_pp_ps.
   * - R-38
     - minor
     - The window bench ran a 1 ns reference in 2 ps skew steps with vctrl on an ideal source.
     - The window at the 4 ns reference, 0.5 ps steps across each edge. vctrl stays on the held
       source, since a series resistor to the loop filter stopped a skew run at ff and moved the
       leakage figure (Design failures, Lock window).
     - Rows pfd_window_low and pfd_window_high, bench pump at every corner.
   * - R-39
     - rule
     - The ring, divider, band-table and mismatch benches caught "timestep too small" and ran again
       at half the step, and the runner ran a deck again with gmin stepping after a failed
       operating point, overwriting its log.
     - Every deck runs once with the step and operating-point method chosen up front (the divider
       steps 5 ps at ff and 0 °C). The divider's failure note is corrected.
     - Design failures (Divider bench; Whole sign-off run, Rerun with gmin stepping removed); the CI
       log of the clean-clone run named in the README.
   * - R-40
     - rule
     - Published records no longer matched the runs or the tree.
     - The pending lines, R-22's row and the datasheet say what the records hold, the CPU miss is
       listed, and the README and measured tables come from a clean-clone CI at the head.
     - Reading; the clean-clone CI named in the README.
