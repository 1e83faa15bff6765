# gatebiasnet
PYTHON ?= python3
VENV := .venv
BIN := $(CURDIR)/$(VENV)/bin

# Yosys's ABC hangs when TMPDIR is long
export TMPDIR := /tmp
export PATH := $(BIN):$(PATH)

.PHONY: all venv models rebuild check test signoff pending

all: models

venv: $(BIN)/gatebiasnet

$(BIN)/gatebiasnet: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --no-cache-dir -e '.[test]'
	touch $@

# characterise, fit and write models/
models: venv
	$(BIN)/gatebiasnet wells
	$(BIN)/gatebiasnet publish

# characterise and fit again, and hold the result to the committed models/
rebuild: venv
	$(BIN)/gatebiasnet wells
	$(BIN)/gatebiasnet compare

test: venv
	$(BIN)/python -m pytest tests

signoff: venv
	$(BIN)/gatebiasnet precheck-swap --cell buf_8 --fbb 0.55 --temp 25
	signoff run signoff/wells.toml | tee build/signoff-wells.out
	tail -n 1 build/signoff-wells.out | grep -q '^SIGNOFF PASS'

pending: venv
	$(BIN)/gatebiasnet pending --models

check: rebuild test signoff pending
