# ==============================================================================
# post_cts.tcl  Timing repair on the built clock tree
# ==============================================================================

# Reading the constraints again puts the port delays at the tree's mean
# arrival. The load estimate is then refreshed, because a load set before it
# is otherwise timed on the old net models.
set ::clock_tree_built 1
source $::env(TRIM_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
