# ganfll: set up, build the phase-generator model, run the main job, run the tests

SHELL := /bin/bash
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python
export SPICE_USERINIT_DIR := $(CURDIR)/build/spiceinit

COSIM := build/cosim/ganfll_phasegen.so
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUT := build/layout/ganfll_frontend.gds
DRIVERS_LAYOUT := build/layout/ganfll_drivers.gds

.PHONY: all setup cosim layout layout-png drivers-png extract lock temperature-curve supply-terms crossings logic flow test clean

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

# front end and drivers drawn from the kit's PCells, sizes from the schematics
layout: $(LAYOUT) $(DRIVERS_LAYOUT)

$(LAYOUT): layout/ganfll_frontend.py layout/sheet.py ip/ganfll_frontend.spice
	mkdir -p build/layout
	$(KLAYOUT) -r layout/ganfll_frontend.py

$(DRIVERS_LAYOUT): layout/ganfll_drivers.py layout/sheet.py ip/ganfll_drivers.spice
	mkdir -p build/layout
	$(KLAYOUT) -r layout/ganfll_drivers.py

layout-png: $(LAYOUT)
	$(KLAYOUT) -rd gds=$(LAYOUT) -rd png=doc/frontend_layout.png \
	  -rd note="ganfll_frontend, make layout-png at $$(git rev-parse --short HEAD)" -r layout/picture.py

drivers-png: $(DRIVERS_LAYOUT)
	$(KLAYOUT) -rd gds=$(DRIVERS_LAYOUT) -rd png=doc/drivers_layout.png -rd height=240 \
	  -rd note="ganfll_drivers, make drivers-png at $$(git rev-parse --short HEAD)" -r layout/picture.py

# the front end's netlist extracted from the layout, for runs outside signoff
extract: $(LAYOUT)
	signoff extract signoff/ganfll_frontend.toml ganfll_frontend

# main job: the whole loop locked and trimmed at the typical corner
lock: setup cosim extract
	$(PYTHON) benches/loop.py --corner typ

# the transistor temperature curve in 5 C steps at three corners, about an hour on eight cores
temperature-curve: setup cosim extract
	$(PYTHON) benches/temperature_curve.py
	$(PYTHON) doc/plots.py temperature doc/temperature_curve_typ.csv doc/temperature_curve_slow.csv \
	    doc/temperature_curve_fast.csv

# the supply terms of the frequency at the typical and slow corners, outside CI
supply-terms: setup cosim extract
	$(PYTHON) benches/supply_terms.py --corner typ
	$(PYTHON) benches/supply_terms.py --corner slow

# block benches at the crossings of the specification's ranges, outside CI
crossings: setup
	$(PYTHON) benches/crossings.py

# the phase generator's self-checking testbench and reset test in Icarus
logic:
	$(PYTHON) benches/logic.py

# the phase generator through the stock OpenROAD flow, in build/flow
flow:
	$(PYTHON) benches/flow.py

# The two sign-off runs share the machine: the front end's short benches fill the cores that the
# whole loop's last long sweeps leave idle. Its log is printed after the whole loop's. Both take their
# ngspice runs from one set of slots, one a core (GANFLL_SLOTS, python/ganfll/spice.py).
test: export GANFLL_SLOTS = $(CURDIR)/build/slots
test: setup cosim layout
	$(PYTHON) -m pytest -q tests
	mkdir -p build
	rm -rf build/signoff_frontend.status build/slots
	{ signoff run signoff/ganfll_frontend.toml > build/signoff_frontend.log 2>&1; echo $$? > build/signoff_frontend.status; } & \
	signoff run signoff/ganfll.toml; loop=$$?; wait; \
	cat build/signoff_frontend.log; frontend=$$(cat build/signoff_frontend.status); \
	test $$loop -eq 0 && test "$$frontend" = 0

clean:
	rm -rf build
