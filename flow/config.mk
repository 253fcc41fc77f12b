#------------------------------------------------------------------------------
# config.mk  -  ORFS design configuration of the sequencer kavs_seq
#------------------------------------------------------------------------------
# Read by the stock OpenROAD-flow-scripts Makefile ($FLOW_HOME) through
# DESIGN_CONFIG; flow/run.sh passes KAVS_ROOT (the project's root) and
# KAVS_SEQ_RTL (the RTL to build, rtl/kavs_seq.sv unless told otherwise).

# ---- Design ----
export DESIGN_NAME     = kavs_seq
export DESIGN_NICKNAME = kavs_seq
export PLATFORM        = ihp-sg13g2

KAVS_ROOT    ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
KAVS_SEQ_RTL ?= $(KAVS_ROOT)/rtl/kavs_seq.sv
export VERILOG_FILES      = $(KAVS_SEQ_RTL)
export SDC_FILE           = $(KAVS_ROOT)/flow/constraint.sdc
# the SDC again after the clock tree (post_cts.tcl): ORFS unsets SDC_FILE by then
export KAVS_SDC           = $(KAVS_ROOT)/flow/constraint.sdc
# SystemVerilog (sized casts, $clog2 in localparams): Yosys's built-in slang reader
export SYNTH_HDL_FRONTEND = slang

# ---- Floorplan ----
# About 35 cells (9 reset flip-flops, 590 um2 from synthesis) on a fixed
# 60.48 x 60.48 um core, 16 rows of 126 sites, about 18% full: the stock power
# grid's TopMetal1/TopMetal2 straps (2.2 um wide, 13.6 um offset) stop the flow
# on a core under about 57 um (PDN-0185, doc/failures.md).  The margin around
# it (17.3 um, 18.9 um) holds the stock TopMetal power ring.
export DIE_AREA   = 0 0 95.04 98.28
export CORE_AREA  = 17.28 18.90 77.76 79.38
# global placement packs the cells at 55% locally, so that wires stay short
export PLACE_DENSITY = 0.55
# Routing tracks on the cells' grid (0.48 um across, 0.42 um up, Metal1 to
# Metal5) and a 30% layer adjustment in global routing: the platform's own
# tracks miss the grid and slow the detailed router.
export MAKE_TRACKS   = $(KAVS_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(KAVS_ROOT)/flow/fastroute.tcl

# ---- Corners ----
# Both corners loaded in every OpenROAD step, so that repair sees slow setup
# and fast hold together; the platform's typical view stays for synthesis.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# hold repaired to 50 ps above zero, against the router's and extraction's shifts
export HOLD_SLACK_MARGIN = 0.05

# ---- Clock tree ----
# Liberty's fanout limit of 8 binds the tree too: leaves of at most 8 sinks,
# and a buffer at least every 100 um from the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Timing repaired after the tree by post_cts.tcl, with the SDC sourced again
# so that the port budgets count from the built tree, not by the stock step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KAVS_ROOT)/flow/post_cts.tcl

# ---- Route and fill ----
# Fillers only (no decap cells), placed before detailed routing so that the
# router's count covers them (pre_drt.tcl); the stock fill step then finds
# no gap left.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(KAVS_ROOT)/flow/pre_drt.tcl
# fixed seed of the detailed router
export OR_SEED = 17
