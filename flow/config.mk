GAITO_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = band_search
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(GAITO_FLOW)/../rtl/band_search.sv
export SDC_FILE = $(GAITO_FLOW)/band_search.sdc
# the post-cts script sources the sdc again, when SDC_FILE is no longer set
export BAND_SEARCH_SDC = $(GAITO_FLOW)/band_search.sdc
export ABC_CLOCK_PERIOD_IN_PS = 4000

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.65
# the rings' via stacks to the rails fill the left and right margins on Metal2 to Metal5
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(GAITO_FLOW)/post_cts.tcl

export MAKE_TRACKS = $(GAITO_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(GAITO_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES ?= 2
