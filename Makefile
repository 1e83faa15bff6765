# gatebiasnet
PYTHON ?= python3
VENV := .venv
BIN := $(CURDIR)/$(VENV)/bin

# Yosys's ABC hangs when TMPDIR is long
export TMPDIR := /tmp
export PATH := $(BIN):$(PATH)

.PHONY: all venv models rebuild report check test signoff pending cost island-cost

all: models

venv: $(BIN)/gatebiasnet

$(BIN)/gatebiasnet: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --no-cache-dir -e '.[test]'
	touch $@

# characterise, fit and write models/ and the well-load report, and match the list of unmet
# figures with every fit
models: venv
	$(BIN)/gatebiasnet wells
	$(BIN)/gatebiasnet publish
	$(BIN)/gatebiasnet report
	$(BIN)/gatebiasnet pending --models

# characterise and fit the CI sample again, and hold it to the committed models/
rebuild: venv
	$(BIN)/gatebiasnet wells --sample
	$(BIN)/gatebiasnet compare --sample

# write the sample's part of the report from the rebuild and hold the committed one to it
report: venv
	$(BIN)/gatebiasnet report --sample --out build/reports/wells_report.md --against doc/wells_report.md

# characterisation cost of `make` on this host, in seconds of one core per state and temperature
cost: venv
	$(BIN)/python scripts/cost.py

# own solver's wall time over ngspice's on the 200-load trees of the fixed set
island-cost: venv
	$(BIN)/python scripts/island_cost.py

test: venv
	$(BIN)/python -m pytest tests

signoff: venv
	$(BIN)/gatebiasnet precheck-swap --cell buf_8 --fbb 0.55 --temp 25
	signoff run signoff/wells.toml | tee build/signoff-wells.out
	tail -n 1 build/signoff-wells.out | grep -q '^SIGNOFF PASS'
	signoff run signoff/island.toml | tee build/signoff-island.out
	tail -n 1 build/signoff-island.out | grep -q '^SIGNOFF PASS'

pending: venv
	$(BIN)/gatebiasnet pending --models

check: rebuild report test signoff pending
