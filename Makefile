PYTHON ?= python3
CONFIG := signoff/pll.toml
CONTROL := signoff/pll_ctrl.toml
WIRE ?= 1
RUNS := build/signoff/pll-w1 build/signoff/pll-w2 build/signoff/pll_ctrl
# the commit that the runs were made at, for the datasheet and the plots
COMMIT ?= $(shell git rev-parse --short HEAD)

.PHONY: all signoff signoff-ctrl runs results cpu datasheet plots test pytest pending tables swap requirements noise logic \
	logic-netlist supply-sine acquire-tt acquire-ss-hot mismatch-seeds flow layout-plot

all: runs results

# make and make test install what they import, so a fresh machine needs no set-up of its own
requirements:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# one wire setting
signoff: requirements
	signoff run $(CONFIG) -D wire=$(WIRE)

# the controller alone, once
signoff-ctrl: requirements
	signoff run $(CONTROL)

# both wire settings and the controller side by side, then the CPU that each bench printed
runs: requirements
	bash scripts/signoff_runs.sh $(CONFIG) $(CONTROL)

# worst of the runs, each row over its own configuration's runs
results: requirements
	$(PYTHON) scripts/results.py $(addsuffix /report.json,$(RUNS))

cpu:
	$(PYTHON) scripts/cpu.py $(RUNS)

# the datasheet's measured figures, the runs side by side
datasheet: requirements
	$(PYTHON) scripts/datasheet.py $(COMMIT) $(RUNS) > doc/measured.rst

plots: requirements
	$(PYTHON) scripts/plots.py doc/plots $(COMMIT) $(wordlist 1,2,$(RUNS))

pytest: requirements
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending (what is not met yet):"
	@cat signoff/pending

test: pytest
	@bash scripts/signoff_runs.sh $(CONFIG) $(CONTROL); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

tables: requirements
	$(PYTHON) scripts/tables.py tables

swap: requirements
	$(PYTHON) scripts/swap_loop.py

# device-noise estimate at ss, levels 0 and 10, outside signoff
noise: requirements
	$(PYTHON) benches/noise.py

# controller cases and reset test alone, in a fresh folder under build/
logic: requirements
	rm -rf build/logic && mkdir -p build/logic
	SIGNOFF_DIR=build/logic $(PYTHON) benches/logic/run.py

# the same cases and reset test on Yosys's generic netlist of pll_ctrl, outside CI
logic-netlist: requirements
	rm -rf build/logic-netlist && mkdir -p build/logic-netlist
	SIGNOFF_DIR=build/logic-netlist $(PYTHON) benches/logic/run.py --netlist

# the controller's routed layout in build/flow, as the flow bench makes it; about 13 CPU-minutes
FLOW_THREADS ?= 1

flow:
	bash flow/run.sh build/flow $(FLOW_THREADS)

# the routed controller drawn by KLayout, naming the commit that the layout was made at
layout-plot: flow
	$(PYTHON_EXE) scripts/layout_plot.py doc/plots/pll_ctrl_layout.png "flow/run.sh at commit $(COMMIT)"

# 10 mV 1 MHz supply sine at the 5.0 GHz lock point, slow corner; about 20 CPU-minutes, outside CI
supply-sine: requirements
	signoff sim benches/supply_sine.toml supply_sine --corner ss -D wire=$(WIRE)

# level 10 acquired from the switch-over's preset, on transistors beside the model, outside CI
ACQUIRE_FLAGS ?=

acquire-tt: requirements
	$(PYTHON) benches/acquisition.py tt --plot doc/plots/acquisition_tt.png $(ACQUIRE_FLAGS)

# band and code chosen at 0 C, loop run at 105 C
acquire-ss-hot: requirements
	$(PYTHON) benches/acquisition.py ss-hot --plot doc/plots/acquisition_ss_hot.png $(ACQUIRE_FLAGS)

# more mismatch seeds than CI runs, outside signoff; figures land in build/mismatch-seeds/*/figures.txt, the
# count of seeds whose inwin is low at their own static phase error as window_low_seeds
SEEDS ?= 9-40
TEMPS ?= 0 105
CORNER ?= ss
PART ?= both
MISMATCH_FLAGS ?=

mismatch-seeds: requirements
	for temp in $(TEMPS); do \
		$(PYTHON) benches/mismatch.py --corner $(CORNER) --temp $$temp --wire $(WIRE) --seeds $(SEEDS) --part $(PART) $(MISMATCH_FLAGS) || exit 1; \
	done

# each block's shortest bench at the crossings of the specification's ranges, outside CI; every wire
# load doubled unless WIRE is given, and two ngspice runs at a time
.PHONY: crossings
crossings: WIRE = 2
CROSSINGS_CORES ?= 2

# the tables are written even when a row fails, and the target fails if either step does
crossings: requirements
	signoff run benches/crossings.toml -D wire=$(WIRE) -j $(CROSSINGS_CORES); status=$$?; \
	$(PYTHON) scripts/crossings.py build/signoff/crossings-w$(WIRE) > build/signoff/crossings-w$(WIRE)/tables.rst \
	  || status=$$(( status ? status : 1 )); \
	echo "tables for doc/crossings.rst: build/signoff/crossings-w$(WIRE)/tables.rst"; exit $$status
