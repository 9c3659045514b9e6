# ---------------------------------------------------------------------------
# config.mk   ORFS design configuration for wake_seq
# ---------------------------------------------------------------------------

export DESIGN_NAME     = wake_seq
export DESIGN_NICKNAME = wake_seq
export PLATFORM        = ihp-sg13g2

export FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PROJECT  := $(abspath $(FLOW_DIR)/..)

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT)/rtl/wake_seq.sv
export SDC_FILE           = $(FLOW_DIR)/wake_seq.sdc

# Build: flow/run.sh sets LARGE_CAP = 1, with FLOW_VARIANT = large, for the
# large-capacitor variant, whose release count is the RTL's RELEASE_CYCLES_LARGE
export LARGE_CAP          ?= 0
export VERILOG_TOP_PARAMS  = LARGE_CAP $(LARGE_CAP)

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the script finds it here
export WAKE_SEQ_SDC       = $(FLOW_DIR)/wake_seq.sdc

# Library corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan and placement
export CORE_UTILIZATION = 15
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL    = $(FLOW_DIR)/fastroute.tcl

# Pins go on the top and bottom edges. On the left edge the clock's route
# left a Metal3 spacing error against VDD that took the router 19 passes.
export PLACE_PINS_ARGS  = -exclude left:* -exclude right:*

# Clock tree
# The Liberty fanout limit of 8 binds the tree's leaves as well as the data nets.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# Repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# Fill without decap cells (signoff help closing, ihp-sg13g2)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
