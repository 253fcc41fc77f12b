#------------------------------------------------------------------------------
# pre_drt.tcl  -  filler cells placed before detailed routing
#------------------------------------------------------------------------------
# PRE_DETAIL_ROUTE_TCL of flow/config.mk.  The router then routes around the
# fillers and counts their violations too.

filler_placement $::env(FILL_CELLS)
check_placement
