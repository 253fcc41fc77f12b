#------------------------------------------------------------------------------
# post_cts.tcl  -  timing repair after the clock tree, SDC read again
#------------------------------------------------------------------------------
# POST_CTS_TCL of flow/config.mk (with SKIP_CTS_REPAIR_TIMING = 1).  The SDC
# is sourced again with ::clock_tree_built set, so that it propagates the
# clock and counts the port budgets from the built tree; then the stock
# repair (setup and hold at both corners) and a legal placement.

set ::clock_tree_built 1
source $::env(KAVS_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
