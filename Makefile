# ganfll: build the phase-generator model, run the main job, run the tests

SHELL := /bin/bash
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python
export SPICE_USERINIT_DIR := $(CURDIR)/spice

COSIM := build/cosim/ganfll_phasegen.so
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUT := build/layout/ganfll_frontend.gds

.PHONY: all cosim layout layout-png lock test signoff clean

all: cosim

cosim: $(COSIM)

# vlnggen takes Verilog file names only, so the SystemVerilog source is copied to a .v name
$(COSIM): rtl/ganfll_phasegen.sv
	mkdir -p build/cosim
	cp rtl/ganfll_phasegen.sv build/cosim/ganfll_phasegen.v
	cd build/cosim && ngspice vlnggen ganfll_phasegen.v > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f $(COSIM)

# front end drawn from the kit's PCells, sizes from the schematic
layout: $(LAYOUT)

$(LAYOUT): layout/ganfll_frontend.py ip/ganfll_frontend.spice
	mkdir -p build/layout
	$(KLAYOUT) -r layout/ganfll_frontend.py

layout-png: $(LAYOUT)
	$(KLAYOUT) -rd gds=$(LAYOUT) -rd png=doc/frontend_layout.png \
	  -rd note="ganfll_frontend, make layout-png at $$(git rev-parse --short HEAD)" -r layout/picture.py

# main job: the whole loop locked and trimmed at the typical corner
lock: cosim
	$(PYTHON) benches/loop.py --corner typ

test: cosim layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/ganfll.toml
	signoff run signoff/ganfll_frontend.toml

clean:
	rm -rf build
