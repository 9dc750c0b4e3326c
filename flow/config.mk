# ganfll_phasegen in the stock flow on ihp-sg13g2

GANFLL_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = ganfll_phasegen
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(GANFLL_ROOT)/rtl/ganfll_phasegen.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(GANFLL_ROOT)/flow/ganfll_phasegen.sdc

# Timing is repaired and reported at the slow and fast corners, and at typical
# for the power report.
export CORNERS = slow fast typ
export HOLD_SLACK_MARGIN = 0.1

# The power ring needs a core of 100 um or more and 20 um around it.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.6

# routing grid
export MAKE_TRACKS = $(GANFLL_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(GANFLL_ROOT)/flow/fastroute.tcl

# Decap cells are left out of the fill because they break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

# hooks
export POST_CTS_TCL = $(GANFLL_ROOT)/flow/clock_names.tcl
export POST_FINAL_REPORT_TCL = $(GANFLL_ROOT)/flow/corner_slack.tcl
