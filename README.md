# giatileclock

giatileclock is a per-tile clock PLL for a many-core processor on ASAP7. It is an integer-N
regulated-ring PLL that multiplies a 250 MHz reference by N = 10 to 20 (N = 3P + S) to give 2.5 to
5.0 GHz in 250 MHz levels, from the tile's own 0.7 V ±5% supply over 0 to 105 °C. Its first divider
stage is a TSPC divide-by-3/4 prescaler whose mode select uses transmission gates in the critical
path, with no NOR gates. The design is pre-layout: every figure below comes from the schematic.

```
             +-----+  up/dn  +----------+ vctrl +-----------+ vreg +------------------+  +---------------+
 ref_clk --->| PFD |-------->| CP, 3-bit|--+--->| regulator |----->| ring, 3 stages,  |->| output buffer |--> clk_out
             +-----+         | current  |  |    | 5T OTA +  |      | 3-bit cap bands  |  | level restore |
                ^            +----------+  |    | PMOS pass |      +------------------+  +---------------+
                |                     +--------+  +-----------+                ^ band[2:0]        | clk_div
                |                     | loop   |<- preset, vmid/vcal           |                  v
                |                     | filter |                                |        +---------------------------+
                |                     +--------+                                |        | TSPC 3/4 prescaler (TG)   |
                |      div_clk                                                  |        | program P, swallow S      |
                +---------------------------------------------------------------+--------+---------------------------+
```

## Results

Every figure below comes from the schematic, in the sign-off run `signoff run signoff/pll.toml` (pll-w1, wire loads at 1) made at commit dd7ed1c, and is the worst over the corners and temperatures that the row names. The table was written by `scripts/results.py` from that run's report. Rows marked pending are on the list in signoff/pending, with their reasons; the phase-domain model, the controller logic and its flow, and the supply and mismatch benches are not built yet, so their rows are not measured.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| range_low | at most 2.5 GHz | 1.891 GHz | ff temp=105 | schematic, bench ring | pass |
| range_high | at least 5 GHz | 7.395 GHz | ss temp=0 | schematic, bench ring | pass |
| band_overlap | at least 10 % | 87.14 % | tt temp=105 | schematic, bench ring | pass |
| supply_step | at most 0.1 % | not measured |  |  | pending |
| prescaler_div | at most 0 periods | 0 periods | ss temp=0 | schematic, bench prescaler | pass |
| prescaler_judged | at least 48 periods | 67 periods | ss temp=105 | schematic, bench prescaler | pass |
| prescaler_mismatch | at most 0 periods | not measured |  |  | pending |
| bandwidth_low | at least 7 MHz | not measured |  |  | pending |
| bandwidth_high | at most 15 MHz | not measured |  |  | pending |
| phase_margin | at least 55 deg | not measured |  |  | pending |
| jitter_2g5 | at most 5 ps | not measured |  |  | pending |
| jitter_5g0 | at most 5 ps | not measured |  |  | pending |
| supply_jitter | at most 30 ps | not measured |  |  | pending |
| relock | at most 600 ns | not measured |  |  | pending |
| calibration_coverage | at most 0 levels | not measured |  |  | pending |
| lock_tt | at least 1 | 1 | tt | schematic, bench loop | pass |
| lock | at least 1 | 1 | tt | schematic, bench loop | pass |
| agreement | at most 20 % | not measured |  |  | pending |
| power | at most 14 mW | 0.7084 mW | tt | schematic, bench loop | pass |
| logic_bench | at most 0 checks | not measured |  |  | pending |
| logic_cases | at least 6 cases | not measured |  |  | pending |
| logic_reset | at most 0 outputs | not measured |  |  | pending |
| flow_setup_slack | at least 0 ns | not measured |  |  | pending |
| flow_hold_slack | at least 0 ns | not measured |  |  | pending |
| flow_violations | at most 0 violations | not measured |  |  | pending |
| static_phase_error | at most 10 ps | 3.743 ps | ss | schematic, bench loop | stretch, met |
| static_phase_error_mismatch | at most 10 ps | not measured |  |  | stretch, not measured |
| jitter_2g5_stretch | at most 4 ps | not measured |  |  | stretch, not measured |
| jitter_5g0_stretch | at most 4 ps | not measured |  |  | stretch, not measured |
| divider_errors | at most 0 periods | 0 periods | tt temp=0 | schematic, bench divider | pass |
| divider_judged | at least 44 periods | 44 periods | tt temp=0 | schematic, bench divider | pass |
| divider_pairs | at least 11 pairs | 11 pairs | tt temp=0 | schematic, bench divider | pass |
| pump_mismatch | at most 5 % | 2.114 % | ss | schematic, bench pump | pass |
| pfd_overlap_low | at least 30 ps | 39.97 ps | ff | schematic, bench pump | pass |
| pfd_overlap_high | at most 80 ps | 65.1 ps | ss | schematic, bench pump | pass |
| preset_residual | at most 5 mV | 1.01 mV | ff | schematic, bench preset | pass |
| regulator_gain_low | at least 1 | 1.013 | tt | schematic, bench regulator | pass |
| regulator_gain_high | at most 1.2 | 1.038 | ss | schematic, bench regulator | pass |
| regulator_saturation | at least 0 mV | 20.5 mV | ss | schematic, bench regulator | pass |

The closed loop on transistors locks at every corner from a 100 ps phase step at level 10 (5.0 GHz). Power is that of the whole locked core at tt, bench drivers excluded.

![lock transient](doc/plots/lock_tt.png)

## Use

| Command | What it does |
|---|---|
| `make` | The sign-off run (`signoff run signoff/pll.toml`) and the results table. |
| `make test` | The project's own tests (pytest), then the whole sign-off run, then the list of what is not met yet (signoff/pending). This is what CI runs. |
| `make tables` | Regenerates the gm/ID and inverter-delay tables in tables/ that the blocks were sized from. |
| `make swap` | Runs the loop with a chosen set of blocks behavioural, for repeating the block-by-block swaps. |

The project needs `signoff`, the sign-off tool installed on this machine, along with ngspice 45 and the
ASAP7 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit a block; divider.sp and pll_core.sp are the parents. |
| benches/ | ngspice decks with their post scripts, and the loop bench. |
| behavioural/ | Behavioural models of each block, used only while closing the loop block by block. |
| signoff/ | The sign-off configuration, the locked limits and the pending list. |
| tables/ | Sizing tables, generated by scripts/tables.py. |
| tests/ | The project's own tests. |
| doc/ | Datasheet, design review table and the record of design failures. |
