# Decoder flow on ihp-sg13g2

FLOW_FOLDER := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = decoder
export DESIGN_NICKNAME = gibrot_decoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_FOLDER)../rtl/decoder.sv)
export SDC_FILE = $(FLOW_FOLDER)constraint.sdc
export DECODER_SDC = $(SDC_FILE)

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.45

# Repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Clock tree, held to the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree in post_cts.tcl, which reads the constraints again with
# the tree built, so that the ports are timed against the propagated clock.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_FOLDER)post_cts.tcl

# Routing
export MAKE_TRACKS = $(FLOW_FOLDER)tracks.tcl
export FASTROUTE_TCL = $(FLOW_FOLDER)fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
