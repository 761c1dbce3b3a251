export DESIGN_NAME = remtap_encoder
export PLATFORM = ihp-sg13g2

# sources, found from this file's folder
project := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export VERILOG_FILES = $(project)/rtl/remtap_encoder.sv
export SDC_FILE = $(project)/flow/remtap_encoder.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# small die
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing tracks on the cells' grid
export MAKE_TRACKS = $(project)/flow/tracks.tcl

# An empty FASTROUTE_TCL makes the flow apply ROUTING_LAYER_ADJUSTMENT in place of the platform's 0.05.
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
