FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# DESIGN
export DESIGN_NAME = trim_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(ROOT_DIR)/rtl/trim_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# The flow clears SDC_FILE before the clock tree step, so the post-tree hook finds the SDC under this name.
export TRIM_CTRL_SDC = $(FLOW_DIR)/constraint.sdc

# run.sh writes the Tcl hooks into the work folder.
HOOK_DIR := $(WORK_HOME)/hooks

# CORNERS
# Timing repair sees only the corners loaded, so both extremes are loaded in every stage.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(HOOK_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty limits every sg13g2 output to a fanout of 8, the tree included.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(HOOK_DIR)/post_cts.tcl

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# ROUTING
export FASTROUTE_TCL = $(HOOK_DIR)/fastroute.tcl

# FINISH
# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
