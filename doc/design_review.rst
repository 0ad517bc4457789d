Design review
=============

The architecture was reviewed once before any design work, by reviewers who had only the
specification, the locked limits and the plan. They worked concrete cases by hand and by small
phase-domain calculations; no circuit was simulated for the review. Every finding was fixed in the
plan before the blocks were drawn. A second reading of the plan added cases R2-1 to R2-3, which are
kept here with the same columns.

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
       applied by a div_clk register. div_clk declared as a clock of about 700 MHz in the flow.
     - Not built yet (logic). The controller bench will carry div_clk at exactly f_ref with its edge
       0 and ±5 ps from ref_clk, 0.5 ns pulses at 600 MHz and f_div from 0.5 to 2.4 times f_ref,
       counts exact within one. The flow rows time both clocks.
   * - DR-2
     - serious
     - A preset of vctrl alone leaves C1 almost where it was (R1·C1 about 105 ns against a 16 ns
       preset), so vctrl returns to most of its old offset and relock at ss exceeds 600 ns.
     - The loop filter's preset switches tie both vctrl and the R1-C1 node to vmid, or to vcal when
       sel_cal is high. The bias cell's vmid and vcal divider is switched on only during preset.
     - Bench preset: C1 and vctrl 100 mV above vmid, 16 ns preset, residual 20 ns after release,
       row preset_residual (at most 5 mV) at ss and ff. The model's relock row will use the
       measured residual (not built yet).
   * - DR-3
     - serious
     - A binary capacitor bank steps the bands by 21 to 26%, against a ±8% acceptance, so a ring
       5% slow leaves level 10 uncovered while range_high still passes.
     - band[2:0] decoded inside the ring to equal frequency ratios of about 1.16 a step, each band
       tuning at least ±15%.
     - Bench ring prints each band's mid-rail frequency at every corner and both temperature ends,
       with rows range_low, range_high and band_overlap. Row calibration_coverage and the logic
       cases with a shifted band table are not built yet (model, logic).
   * - DR-4
     - serious
     - A regulator gain up to 1.5 asks for vreg above what the pass device can give at 0.665 V, so
       the pass device leaves saturation, vreg follows vdd and the supply step row fails.
     - 1.0 ≤ G ≤ 1.2 set by a feedback divider, OTA input pair chosen for the 0.20 to 0.50 V
       window.
     - Bench regulator: vctrl from 0.20 to 0.50 V at tt and ss, rows regulator_gain_low,
       regulator_gain_high and regulator_saturation. The supply bench at the highest lock vctrl is
       not built yet.
   * - DR-5
     - serious
     - At 15 MHz the plan's own phase budget summed to 54°, and a 100 MHz regulator with slow
       passives took it to 46 to 50°.
     - Regulator closed-loop bandwidth of at least 200 MHz at ss, filter zero near 2 MHz with
       C1/C2 near 45, bandwidth held to 7.6 to 11.4 MHz by the pump-current code.
     - Bench regulator prints the closed-loop bandwidth. Row phase_margin with the regulator's
       measured transfer is not built yet (model).
   * - DR-6
     - serious
     - K varies 1.7 to 2.5 times over lock points and corners, and the bias adds ±10%, so a loop
       centred at 10 MHz reaches 6.4 and 15.8 MHz.
     - A 3-bit pump-current code per level, set from the measured K, holds Icp·K within ±15%.
     - Bench ring prints K at both ends of each band. Bench loop picks the code from the measured
       K. Rows bandwidth_low and bandwidth_high and the logic case for the code are not built yet
       (model, logic).
   * - DR-7
     - serious
     - With the zero where the margin needs it, C1 grows as Icp·K, and holding C1 at 30 pF raises
       R1 until its noise alone breaks the 5 ps jitter rows.
     - K targeted at 2 to 4 per volt, Icp·K at most 95 µA/V, C1 + C2 at most 40 pF, R1 its own
       line of the jitter budget.
     - Bench ring prints K, bench loop prints the K at its lock point. Rows jitter_2g5 and
       jitter_5g0 with R1's share are not built yet (model).
   * - DR-8
     - moderate
     - supply_step allows 0.1% per 10 mV, which through a 7 MHz loop gives 27 to 32 ps
       peak-to-peak at 1 MHz, and more with the pump and buffer lines, against 30 ps.
     - Regulator supply rejection of at least 40 dB from DC to 1 MHz at ss.
     - Bench regulator prints the rejection at 1 MHz. The supply bench with the 1 MHz sine and
       row supply_jitter are not built yet (supply, model).
   * - DR-9
     - moderate
     - Loss of lock stayed armed during a switch-over, so the first short window of a change from
       16 to 20 started a full band search.
     - A switch-over clears locked and disarms loss of lock until four good windows.
     - Not built yet (logic): a controller case changing 16 to 20 expects no search.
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
     - Not built yet (logic): a controller case writes each illegal entry.
   * - DR-12
     - minor
     - level_req as a one-cycle pulse from clk_out is missed by ref_clk about nine times in ten.
     - level_req is a level, synchronised with two flops and answered by ready.
     - Not built yet (logic): a controller case drives level_req from an unrelated fast clock.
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
     - Not built yet (logic, model).
   * - R2-3
     - serious
     - A band chosen at one temperature may not hold at the other, since nothing measures the drift
       across 0 to 105 °C, and each run of calibration_coverage searches afresh.
     - Measure the band table at both temperatures in one run, choose at one, check that the lock
       vctrl at the other stays inside the window, both ways, and count misses as uncovered levels.
     - Not built yet (model).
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
       Schematic runs at the final design: 9.06% at tt, 9.93% at ss and 7.88% at ff, band 0 or 1
       the worst. K at mid-rail (bench ring, 0.30 to 0.40 V) is 3.7 to 3.9 per volt at ss and
       0 °C, 2.9 to 3.2 at ss and 105 °C, and 2.2 to 3.5 at tt and ff.
   * - R-12
     - serious
     - The regulator gave 11 nV/√Hz at vreg (tt, vctrl 0.35 V, ring as its load), against the 1.0 ps
       line of the revised jitter budget that needs about 3.4 nV/√Hz.
     - Amplifier tail from 20 µA to 400 µA in weak inversion, top feedback resistor from 500 Ω to
       150 Ω, and a 5 pF capacitor on the bias diode. The divider replaces the 0.4 mA bleeder.
     - Bench regulator prints vreg_noise_nv, the density that carries the noise power from 100 kHz
       to 100 MHz on the mid-rail copy loaded by the ring's resistance: 3.35 nV/√Hz at tt and
       4.15 nV/√Hz at ss (schematic).
