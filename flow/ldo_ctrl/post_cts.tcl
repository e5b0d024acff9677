# ==============================================================================
# post_cts.tcl : timing repair against the built clock tree
# ==============================================================================
# The port budgets count from the mean clock arrival, which the SDC can only
# find once the tree exists, so it is read again before the repair.
set ::clock_tree_built 1
source $::env(LDO_CTRL_SDC)
repair_timing_helper
detailed_placement
