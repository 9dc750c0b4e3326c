# ganfll: set up, build the phase-generator model, run the main job, run the tests

SHELL := /bin/bash
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python
export SPICE_USERINIT_DIR := $(CURDIR)/spice

COSIM := build/cosim/ganfll_phasegen.so

.PHONY: all setup cosim lock temperature-curve crossings test clean

all: cosim

# Python packages the benches and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

cosim: $(COSIM)

# vlnggen takes Verilog file names only, so the SystemVerilog source is copied to a .v name
$(COSIM): rtl/ganfll_phasegen.sv
	mkdir -p build/cosim
	cp rtl/ganfll_phasegen.sv build/cosim/ganfll_phasegen.v
	cd build/cosim && ngspice vlnggen ganfll_phasegen.v > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f $(COSIM)

# main job: the whole loop locked and trimmed at the typical corner
lock: setup cosim
	$(PYTHON) benches/loop.py --corner typ

# the transistor temperature curve in 5 C steps at three corners, about an hour on eight cores
temperature-curve: setup cosim
	$(PYTHON) benches/temperature_curve.py
	$(PYTHON) doc/plots.py temperature doc/temperature_curve.csv

# block benches at the crossings of the specification's ranges, outside CI
crossings: setup
	$(PYTHON) benches/crossings.py

test: setup cosim
	$(PYTHON) -m pytest -q tests
	signoff run signoff/ganfll.toml

clean:
	rm -rf build
