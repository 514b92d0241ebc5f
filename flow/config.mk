# ==============================================================================
# config.mk  ORFS settings for the trim controller
# ==============================================================================

FLOW_DIR    := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME            = trim_search
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $(PROJECT_DIR)/rtl/trim_search.sv
export SDC_FILE               = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND     = slang
export ABC_AREA               = 1
export ABC_CLOCK_PERIOD_IN_PS = 195312.5

# The flow unsets SDC_FILE before clock tree synthesis, and the hook after
# the tree sources the constraints again under this name.
export TRIM_SDC_FILE          = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN      = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION       = 60
export CORE_ASPECT_RATIO      = 1
export PLACE_DENSITY          = 0.70
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0

# The platform's tracks miss the cell grid. Tracks on the cell pitches, with
# 30% of the global routing capacity held back, route in a third of the time.
export MAKE_TRACKS            = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL          = $(FLOW_DIR)/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too. Leaves take 8 sinks at
# most, and a buffer every 50 um keeps the root's own fanout within it.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 50

# Port budgets count from the tree's mean arrival, so timing is repaired
# only after the constraints are read again on the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
# Decap cells are left out of the fill.
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
export NUM_CORES              = 2
