# ---------------------------------------------------------------------------
# config.mk    ORFS settings for the refresh controller
# ---------------------------------------------------------------------------

export DESIGN_NAME     = andret_refresh
export DESIGN_NICKNAME = andret_refresh
export PLATFORM        = ihp-sg13g2

export ANDRET_FLOW     := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES   = $(ANDRET_FLOW)../rtl/andret_refresh.sv
export SDC_FILE        = $(ANDRET_FLOW)constraint.sdc

# ---------------------------------------------------------------------------
# corners
# ---------------------------------------------------------------------------

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# ---------------------------------------------------------------------------
# floorplan and placement
# ---------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# ---------------------------------------------------------------------------
# clock tree and routing
# ---------------------------------------------------------------------------

# The kit's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cell grid, which slows routing.
export MAKE_TRACKS   = $(ANDRET_FLOW)tracks.tcl
export FASTROUTE_TCL = $(ANDRET_FLOW)fastroute.tcl

# filler cells only, no decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ---------------------------------------------------------------------------
# reports
# ---------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(ANDRET_FLOW)corner_slack.tcl
