# giatileclock

giatileclock is a per-tile clock PLL for a many-core processor on ASAP7. It is an integer-N
regulated-ring PLL that multiplies a 250 MHz reference by N = 10 to 20 (N = 3P + S) to give 2.5 to
5.0 GHz in 250 MHz levels, from the tile's own 0.7 V ±5% supply over 0 to 105 °C. Its first divider
stage is a TSPC divide-by-3/4 prescaler whose mode select uses transmission gates in the critical
path, with no NOR gates. A controller in SystemVerilog (pll_ctrl) starts the loop, searches the
bands by counting the divider against the reference, and changes level on request. The design is
pre-layout: every figure below comes from the schematic or from the phase-domain model.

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
                  pll_ctrl (logic): ref_clk domain (sequencer, band search, registers, lock detector)
                                    div_clk domain (edge counter, P/S update at the boundary)
```

## Results

Every figure below is the worst over the corners and temperatures that its row names, in the sign-off run named under the table (wire loads at 1). Rows judged on the phase-domain model say so in the Source column; the model takes its parameters from the block benches of the same run at the same corner, and its random jitter is an estimate from simulated device noise and sensitivities. Every other figure comes from the schematic. The table was written by `scripts/results.py` from that run's report. Rows marked pending are on the list in signoff/pending with their reasons: the mismatch bench, the controller's OpenROAD flow, the run with every wire load doubled and the planted faults are not built yet, and three rows are open after three recorded attempts.

RESULTS_TABLE

The closed loop on transistors locks at every corner from a 100 ps phase step at levels 10 and 0, and the model follows its phase error within 7% of the step. Power is that of the whole locked core at tt, bench drivers excluded. doc/datasheet.rst gives the figures of every bench at every corner.

![lock transient](doc/plots/lock_tt.png)

## Use

| Command | What it does |
|---|---|
| `make` | Installs the Python requirements, makes the sign-off run (`signoff run signoff/pll.toml`) and prints the results table. |
| `make test` | Installs the Python requirements, runs the project's own tests (pytest), then the whole sign-off run, then prints the list of what is not met yet (signoff/pending). This is what CI runs. |
| `make tables` | Regenerates the gm/ID and inverter-delay tables in tables/ that the blocks were sized from. |
| `make swap` | Runs the loop with a chosen set of blocks behavioural, for repeating the block-by-block swaps. |
| `make logic`, `make logic-netlist` | The controller's cocotb cases and reset test alone, on the RTL or on Yosys's generic netlist. |
| `make noise` | The device-noise estimate at ss, levels 0 and 10, outside the sign-off run. |
| `make acquire-tt`, `make acquire-ss-hot` | The transistor loop from the switch-over's preset at level 10 for 600 ns, beside the model (about 30 CPU-minutes each). |
| `make supply-sine` | A 10 mV, 1 MHz supply sine on transistors at ss, at the 5.0 GHz lock point. |

The project needs `signoff`, the sign-off tool installed on this machine, along with ngspice 45, the
ASAP7 kit under `$PDK_ROOT`, Icarus Verilog 13 and Yosys. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit a block; divider.sp and pll_core.sp are the parents. |
| rtl/ | The controller pll_ctrl in SystemVerilog. |
| model/ | The phase-domain model, and the sequencer's band and pump-code rule that the controller shares. |
| benches/ | ngspice decks and command benches with their measurement scripts; benches/logic/ holds the controller's cocotb bench. |
| behavioural/ | Behavioural models of each block, used only while closing the loop block by block. |
| signoff/ | The sign-off configuration, the locked limits and the pending list. |
| tables/ | Sizing tables, generated by scripts/tables.py. |
| tests/ | The project's own tests. |
| doc/ | Datasheet, documents of the controller, the model, the supply and divider benches and the acquisition runs, the design review table and the record of design failures. |
