# bigstrobe ctrl flow settings

# Paths count from this folder, whose path run.sh passes as DESIGN_CONFIG.
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = bigstrobe_ctrl
export DESIGN_NICKNAME = bigstrobe_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/bigstrobe_ctrl.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# ORFS unsets SDC_FILE before the clock tree stage, so post_cts.tcl reads it under this name.
export CTRL_SDC_FILE = $(SDC_FILE)

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# Tracks on the cells' grid (0.48 um sites, 3.78 um rows of nine 0.42 um steps).
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# timing repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# clock tree
# Liberty limits every net to a fanout of 8, the clock included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Fill without decaps, placed ahead of detailed routing.
export FILL_CELLS = sg13g2_fill_2 sg13g2_fill_1
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/place_fill.tcl
