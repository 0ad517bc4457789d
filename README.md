# giatileclock

giatileclock is a per-tile clock PLL for a many-core processor on ASAP7. It is an integer-N
regulated-ring PLL that multiplies a 250 MHz reference by N = 10 to 20 (N = 3P + S) to give 2.5 to
5.0 GHz in 250 MHz levels, from the tile's own 0.7 V ±5% supply over 0 to 105 °C. Its first divider
stage is a TSPC divide-by-3/4 prescaler whose mode select uses transmission gates in the critical
path, with no NOR gates. A controller in SystemVerilog (pll_ctrl) starts the loop, searches the
bands by counting the divider against the reference, and changes level on request. The design is
pre-layout: every figure below comes from the schematic or from the phase-domain model, except
the controller's flow rows, which come from its routed layout.

The IP has two parts: the analog core, the SPICE subcircuit pll_core in circuits/pll_core.sp, and
the controller pll_ctrl in rtl/pll_ctrl.sv, which the tile connects pin for pin. The datasheet is
the reference manual, with every pin, the register map, the start-up and level-change sequences and
their timing, the modes of operation and the measured figures.

```
             +-----+  up/dn  +----------+ vctrl +-----------+ vreg +------------------+  +---------------+
 ref_clk --->| PFD |-------->| CP, 3-bit|--+--->| regulator |----->| ring, 3 stages,  |->| output buffer |--> clk_out
             +-----+         | current  |  |    | OTA +     |      | 3-bit cap bands  |  | level restore |
                ^            +----------+  |    | PMOS pass |      +------------------+  +---------------+
                |                     +--------+  +-----------+                ^ band[2:0]        | clk_div
                |                     | loop   |<- preset, vmid/vcal           |                  v
                |                     | filter |                                |        +---------------------------+
                |                     +--------+                                |        | TSPC 3/4 prescaler (TG)   |
                |      div_clk                                                  |        | program P, swallow S      |
                +---------------------------------------------------------------+--------+---------------------------+
                  pll_ctrl (logic): ref_clk domain (sequencer, band search, registers, lock detector)
                                    div_clk domain (edge counter, P/S update at the boundary)
```

## Results

The project makes three sign-off runs side by side. The analog core and the loop (signoff/pll.toml)
run twice, pll-w1 with the estimated wire loads and pll-w2 with every wire load doubled, which stands
in for a drawn layout. The controller (signoff/pll_ctrl.toml), which no corner or wire load bears on,
runs once as pll_ctrl. Every figure below is the worst of the runs of its own configuration, over the
corners and temperatures that its row names; the Where column names the run.
Rows judged on the phase-domain model say so in the Source column; the model takes its parameters
from the block benches of the same run at the same corner, and its random jitter is an estimate
from simulated device noise and sensitivities. The controller's flow rows come from its routed layout, and
every other figure from the schematic. The table was written by `scripts/results.py` from the
three runs' reports. Rows marked pending are on the list in signoff/pending with their reasons.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| range_low | at most 2.5 GHz | 1.871 GHz | pll-w1 ff temp=105 | schematic, bench ring | pass |
| range_high | at least 5 GHz | 7.487 GHz | pll-w2 ss temp=0 | schematic, bench ring | pass |
| band_overlap | at least 10 % | 88.43 % | pll-w1 ss temp=105 | schematic, bench ring | pass |
| supply_step | at most 0.1 % | 0.03461 % | pll-w1 tt | schematic, bench supply | pass |
| prescaler_div | at most 0 periods | 0 periods | pll-w1 ss temp=0 | schematic, bench prescaler | pass |
| prescaler_judged | at least 48 periods | 67 periods | pll-w1 ss temp=105 | schematic, bench prescaler | pass |
| prescaler_mismatch | at most 0 periods | 0 periods | pll-w1 ss temp=0 | schematic, bench mismatch | pass |
| bandwidth_low | at least 7 MHz | 7.179 MHz | pll-w2 tt | model on schematic block benches | pass |
| bandwidth_high | at most 15 MHz | 12.57 MHz | pll-w1 ff | model on schematic block benches | pass |
| phase_margin | at least 55 deg | 59.85 deg | pll-w2 ss | model on schematic block benches | pass |
| jitter_2g5 | at most 5 ps | 2.977 ps | pll-w1 ss | model on schematic block benches | pass |
| jitter_5g0 | at most 5 ps | 2.605 ps | pll-w1 ss | model on schematic block benches | pass |
| supply_jitter | at most 30 ps | 10.56 ps | pll-w2 tt | model on schematic block benches | pass |
| relock | at most 600 ns | 464 ns | pll-w2 ss | model on schematic block benches | pass |
| calibration_coverage | at most 0 levels | 0 levels | pll-w1 tt temp=0 | model on schematic block benches | pass |
| lock_tt | at least 1 | 1 | pll-w1 tt | schematic, bench loop | pass |
| lock | at least 1 | 1 | pll-w1 tt | schematic, bench loop | pass |
| agreement | at most 20 % | 13.33 % | pll-w2 ss | model against schematic, bench loop | pass |
| power | at most 14 mW | 1.143 mW | pll-w2 tt | schematic, bench loop | pass |
| frac_jitter_2g5 | at most 5 ps | not measured |  |  | pending |
| frac_jitter_5g0 | at most 5 ps | not measured |  |  | pending |
| frac_relock | at most 600 ns | not measured |  |  | pending |
| frac_lock_tt | at least 1 | not measured |  |  | pending |
| static_phase_error | at most 10 ps | 3.383 ps | pll-w1 tt | schematic, bench loop | stretch, met |
| static_phase_error_mismatch | at most 10 ps | 9.033 ps | pll-w2 tt | schematic, bench mismatch | stretch, met |
| jitter_2g5_stretch | at most 4 ps | 2.977 ps | pll-w1 ss | model on schematic block benches | stretch, met |
| jitter_5g0_stretch | at most 4 ps | 2.605 ps | pll-w1 ss | model on schematic block benches | stretch, met |
| frac_spur | at most -40 dBc | not measured |  |  | stretch, not measured |
| pump_code_error | at most 5 % | 2.842 % | pll-w1 ss | schematic, bench pump | pass |
| pump_settle | at most 5 ns | 0.11 ns | pll-w2 ss | schematic, bench pump | pass |
| preset_cal_low_residual | at most 5 mV | 1.23 mV | pll-w1 ff | schematic, bench preset | pass |
| preset_cal_low_step | at least -60 mV and at most -40 mV | -46 mV | pll-w1 ss | schematic, bench preset | pass |
| divider_errors | at most 0 periods | 0 periods | pll-w1 tt temp=0 | schematic, bench divider | pass |
| divider_judged | at least 55 periods | 55 periods | pll-w1 tt temp=0 | schematic, bench divider | pass |
| divider_judged_top | at least 22 periods | 22 periods | pll-w1 tt temp=0 | schematic, bench divider | pass |
| divider_pairs | at least 11 pairs | 11 pairs | pll-w1 tt temp=0 | schematic, bench divider | pass |
| supply_fast_step | at most 10 ps | 3.842 ps | pll-w2 ss | schematic, bench supply | pass |
| pump_mismatch | at most 5 % | 2.051 % | pll-w2 ss | schematic, bench pump | pass |
| pfd_overlap_low | at least 30 ps | 32.91 ps | pll-w1 ff | schematic, bench pump | pass |
| pfd_overlap_high | at most 80 ps | 54.8 ps | pll-w2 ss | schematic, bench pump | pass |
| pfd_window_low | at least 10 ps | 12.04 ps | pll-w1 ff | schematic, bench pump | pass |
| pfd_window_high | at most 20 ps | 17.9 ps | pll-w2 ss | schematic, bench pump | pass |
| preset_residual | at most 5 mV | 1.01 mV | pll-w2 ff | schematic, bench preset | pass |
| regulator_gain_low | at least 1 | 1.028 | pll-w1 ss | schematic, bench regulator | pass |
| regulator_gain_high | at most 1.2 | 1.151 | pll-w1 tt | schematic, bench regulator | pass |
| regulator_saturation | at least 0 mV | 8.5 mV | pll-w1 ss | schematic, bench regulator | pass |
| ring_drift | at most 10 % | 9.78 % | pll-w1 ss | schematic, bench drift | pass |
| regulator_noise | at most 3.4 nV/rtHz | 3.347 nV/rtHz | pll-w1 tt | schematic, bench regulator | pass |
| regulator_rejection | at least 40 dB | 42.1 dB | pll-w1 ss | schematic, bench regulator | pass |
| agreement_low | at most 20 % | 17.11 % | pll-w2 ff | model against schematic, bench loop | pass |
| lock_window_held | at most 0 cycles | 0 cycles | pll-w1 tt | schematic, bench loop | pass |
| lock_window_mismatch | at most 0 seeds | 0 seeds | pll-w1 tt | schematic, bench mismatch | pass |
| logic_bench | at most 0 checks | 0 checks | pll_ctrl tt | RTL in Icarus, bench logic | pass |
| logic_cases | at least 6 cases | 25 cases | pll_ctrl tt | RTL in Icarus, bench logic | pass |
| logic_reset | at most 0 outputs | 0 outputs | pll_ctrl tt | RTL in Icarus, bench logic | pass |
| flow_setup_slack | at least 0 ns | 0.0969 ns | pll_ctrl tt | routed layout, OpenROAD extraction, bench flow | pass |
| flow_hold_slack | at least 0 ns | 0.0297 ns | pll_ctrl tt | routed layout, OpenROAD extraction, bench flow | pass |
| flow_violations | at most 0 violations | 0 violations | pll_ctrl tt | routed layout, OpenROAD extraction, bench flow | pass |
| relock_locked | at most 600 ns | 571 ns | pll_ctrl tt | RTL in Icarus, bench logic | pass |
| flow_reset | at most 0 outputs | 0 outputs | pll_ctrl tt | routed netlist in Icarus, bench flow | pass |
| flow_reset_values | at most 0 resets | 0 resets | pll_ctrl tt | routed netlist in Icarus, bench flow | pass |
| flow_crossing_slack | at least 0 ns | 0.7317 ns | pll_ctrl tt | routed layout, OpenROAD extraction, bench flow | pass |

Worst of pll-w1 (verdict OPEN), pll-w2 (verdict OPEN), pll_ctrl (verdict PASS), each row over the runs of its own configuration.

From runs pll-w1, pll-w2 and pll_ctrl of `.ci/run` on a clean clone at commit 71618c2, SIGNOFF OPEN, OPEN and PASS.
The datasheet gives both runs' figures side by side for every bench at every corner.

The closed loop on transistors locks at every corner from a 100 ps phase step at level 10, and the
model follows the transistors' phase error within 13.33% of the step at level 10 and 17.11% at level 0. Power is that
of the whole locked core at tt, bench drivers excluded.

![lock transient](doc/plots/lock_tt.png)

## Use

| Command | What it does |
|---|---|
| `make` | Installs the Python requirements, makes the three sign-off runs side by side (`signoff run signoff/pll.toml -D wire=1` and `-D wire=2`, and `signoff run signoff/pll_ctrl.toml`), prints each bench's CPU time and the results table. |
| `make signoff WIRE=2` | One sign-off run of the analog core, at the wire setting given. |
| `make signoff-ctrl` | One sign-off run of the controller. |
| `make test` | Installs the Python requirements, runs the project's own tests (pytest), then the three whole sign-off runs side by side, the CPU time of each bench in each run against its line of the budget, and the list of what is not met yet (signoff/pending). It fails when any run ends SIGNOFF FAIL. This is what CI runs. |
| `make tables` | Regenerates the gm/ID and inverter-delay tables in tables/ that the blocks were sized from. |
| `make swap` | Runs the loop with a chosen set of blocks behavioural, for repeating the block-by-block swaps. |
| `make logic`, `make logic-netlist` | The controller's cocotb cases and reset test alone, on the RTL or on Yosys's generic netlist. |
| `make noise` | The device-noise estimate at ss, levels 0 and 10, outside the sign-off run. |
| `make acquire-tt`, `make acquire-ss-hot` | The transistor loop from the switch-over's preset at level 10 for 600 ns, beside the model (about 30 CPU-minutes each). |
| `make supply-sine` | A 10 mV, 1 MHz supply sine on transistors at ss, at the 5.0 GHz lock point. |
| `make mismatch-seeds` | More mismatch seeds than CI runs (SEEDS=9-40 by default), at ss, 0 and 105 °C. |
| `make crossings` | Each block's shortest bench at the crossings of the specification's ranges, with wire loads doubled (WIRE=2), outside CI. |
| `make datasheet`, `make plots` | The datasheet's measured tables (doc/measured.rst) from the three runs in build/signoff and the plots from the two runs of the analog core, naming COMMIT. |
| `make flow` | The controller's routed layout in build/flow from flow/run.sh, built afresh as the flow bench builds its own (about 13 CPU-minutes on one thread). |
| `make layout-plot` | doc/plots/pll_ctrl_layout.png, the routed controller drawn by KLayout ($PYTHON_EXE). |

## Requirements

The project needs these tools on the machine. None of them is part of this repository.

| Tool | Use |
|---|---|
| `signoff` | The sign-off tool, installed separately (`signoff help` documents it). It runs the benches of signoff/pll.toml at every corner and those of signoff/pll_ctrl.toml once, and judges each row against the specification's limits. The last line of a run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending, which CI prints, and SIGNOFF FAIL fails `make test`. |
| ngspice 45 and the ASAP7 kit under `$PDK_ROOT` | Every transistor bench. |
| Icarus Verilog 13 and Yosys | The controller's bench, reset test and generic netlist. |
| OpenROAD with its stock flow scripts | The controller's flow (flow/run.sh). |

`make` and `make test` install the Python packages of requirements.txt themselves.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit a block; divider.sp and pll_core.sp are the parents. |
| rtl/ | The controller pll_ctrl in SystemVerilog. |
| model/ | The phase-domain model, and the sequencer's band and pump-code rule that the controller shares. |
| benches/ | ngspice decks and command benches with their measurement scripts; benches/logic/ holds the controller's cocotb bench. |
| behavioural/ | Behavioural models of each block, used only while closing the loop block by block. |
| signoff/ | The two sign-off configurations (pll.toml for the analog core and the loop, pll_ctrl.toml for the controller), their locked limits and the pending list. |
| tables/ | Sizing tables, generated by scripts/tables.py. |
| flow/ | The controller's OpenROAD flow: flow/config.mk (the design's settings for the stock asap7 flow), flow/pll_ctrl.sdc (the constraints on ref_clk and div_clk) and flow/run.sh, which runs it. |
| scripts/ | The side-by-side sign-off runs, the results table, the datasheet's measured figures, the plots, the CPU and crossings tables, the sizing tables and the block-by-block loop swaps. |
| tests/ | The project's own tests (pytest), with the inputs it writes itself in tests/cases/. |
| tests/faults/ | Planted faults: patches that the sign-off applies to a copy of the project, each a deliberate test bug that one of its checks must catch. |
| doc/ | Datasheet (the reference manual), documents of the controller, the model, the supply and divider benches and the acquisition runs, the design review table and the record of design failures. |
