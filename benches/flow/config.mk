# OpenROAD-flow-scripts setup of the DEM scrambler on ihp-sg13g2
export DESIGN_NAME = dem_scrambler
export PLATFORM    = ihp-sg13g2

export GEOTRIM_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
export FLOW_BENCH   := $(GEOTRIM_ROOT)/benches/flow

export VERILOG_FILES = $(GEOTRIM_ROOT)/rtl/dem_scrambler.sv
export SDC_FILE      = $(FLOW_BENCH)/constraint.sdc

# CTS clears SDC_FILE, so the post-CTS step reads the constraints under this name
export GEOTRIM_SDC   = $(FLOW_BENCH)/constraint.sdc

# Yosys's own reader stops at the RTL's function return statement
export SYNTH_HDL_FRONTEND = slang

# repair at both corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.70

# clock tree: the Liberty fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair once the tree is built, with the clock propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_BENCH)/post_cts.tcl

# routing grid on the cells' pitch
export MAKE_TRACKS   = $(FLOW_BENCH)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_BENCH)/fastroute.tcl

# fillers, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
