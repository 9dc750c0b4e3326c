# ganfll: build the phase-generator model, run the main job, run the tests

SHELL := /bin/bash
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python
export SPICE_USERINIT_DIR := $(CURDIR)/spice

COSIM := build/cosim/ganfll_phasegen.so

.PHONY: all cosim lock crossings test signoff clean

all: cosim

cosim: $(COSIM)

# vlnggen takes Verilog file names only, so the SystemVerilog source is copied to a .v name
$(COSIM): rtl/ganfll_phasegen.sv
	mkdir -p build/cosim
	cp rtl/ganfll_phasegen.sv build/cosim/ganfll_phasegen.v
	cd build/cosim && ngspice vlnggen ganfll_phasegen.v > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f $(COSIM)

# main job: the whole loop locked and trimmed at the typical corner
lock: cosim
	$(PYTHON) benches/loop.py --corner typ

# block benches at the crossings of the specification's ranges, outside CI
crossings:
	$(PYTHON) benches/crossings.py

test: cosim
	$(PYTHON) -m pytest -q tests
	signoff run signoff/ganfll.toml

clean:
	rm -rf build
