# gatebiasnet
PYTHON ?= python3
VENV := .venv
BIN := $(CURDIR)/$(VENV)/bin

# Yosys's ABC hangs when TMPDIR is long
export TMPDIR := /tmp
export PATH := $(BIN):$(PATH)

.PHONY: all venv models rebuild report check test signoff pending

all: models

venv: $(BIN)/gatebiasnet

$(BIN)/gatebiasnet: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --no-cache-dir -e '.[test]'
	touch $@

# characterise, fit and write models/ and the well-load report
models: venv
	$(BIN)/gatebiasnet wells
	$(BIN)/gatebiasnet publish
	$(BIN)/gatebiasnet report

# characterise and fit again, and hold the result to the committed models/
rebuild: venv
	$(BIN)/gatebiasnet wells
	$(BIN)/gatebiasnet compare

# write the report from the rebuilt measurements and hold the committed one to it
report: venv
	$(BIN)/gatebiasnet report --out build/reports/wells_report.md --against doc/wells_report.md

test: venv
	$(BIN)/python -m pytest tests

signoff: venv
	$(BIN)/gatebiasnet precheck-swap --cell buf_8 --fbb 0.55 --temp 25
	signoff run signoff/wells.toml | tee build/signoff-wells.out
	tail -n 1 build/signoff-wells.out | grep -q '^SIGNOFF PASS'

pending: venv
	$(BIN)/gatebiasnet pending --models

check: rebuild report test signoff pending
