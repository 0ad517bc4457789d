PYTHON ?= python3
CONFIG := signoff/pll.toml
WIRE ?= 1
REPORT := build/signoff/pll-w$(WIRE)/report.json

.PHONY: all signoff results plots test pytest pending tables swap requirements

all: signoff results

requirements:
	$(PYTHON) -m pip install --quiet -r requirements.txt

signoff:
	signoff run $(CONFIG) -D wire=$(WIRE)

results:
	$(PYTHON) scripts/results.py $(REPORT)

plots:
	$(PYTHON) scripts/plots.py build/signoff/pll-w$(WIRE)/spec doc/plots

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending (what is not met yet):"
	@cat signoff/pending

test: pytest
	signoff run $(CONFIG)
	@$(MAKE) --no-print-directory pending

tables:
	$(PYTHON) scripts/tables.py tables

swap:
	$(PYTHON) scripts/swap_loop.py
