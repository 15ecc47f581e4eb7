export DESIGN_NAME = trim_reg
export PLATFORM    = ihp-sg13g2

FLOW_SOURCE := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export VERILOG_FILES = $(abspath $(FLOW_SOURCE)/../rtl/trim_reg.sv)
export SDC_FILE      = $(FLOW_SOURCE)/constraint.sdc
export ROCVGA_SDC    = $(FLOW_SOURCE)/constraint.sdc

# repair and report at both ends of vddd
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
# the core is far larger than the cells need, because the platform's top metal straps
# (75.6 um pitch, 13.6 um offset) do not fit a smaller one
export DIE_AREA      = 0 0 130 130
export CORE_AREA     = 20 20 110 110
export PLACE_DENSITY = 0.6
export MAKE_TRACKS   = $(FLOW_SOURCE)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# the clock tree must keep the liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair after the tree, with its latencies propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_SOURCE)/post_cts.tcl

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
