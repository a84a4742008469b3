# ORFS design configuration of escal_ctrl on ihp-sg13g2

export DESIGN_NAME = escal_ctrl
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/escal_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/escal_ctrl.sdc

# POST_CTS_TCL sources the SDC again, and SDC_FILE is unset by then
export ESCAL_SDC = $(SDC_FILE)

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Corners
# The stock flow repairs one corner unless it is given both.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Timing repair
# Repair after the tree waits for POST_CTS_TCL, which first rereads the SDC so
# that the port budgets count from the built tree.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cells' grid, so we lay our own.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Slack at each corner in the final report's metrics
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report.tcl
