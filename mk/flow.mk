#------------------------------------------------------------------------------
# mk/flow.mk  -  the sequencer through the kit's stock OpenROAD flow
#------------------------------------------------------------------------------
# Included by the top Makefile, run from the project root.
#
#   make flow   flow/run.sh: ORFS on kavs_seq (build/flow/), OpenSTA at the
#               slow and fast corners on the routed block, the reset test
#               tb/kavs_seq_reset_tb.sv on the RTL and the routed netlist;
#               prints reset_unknown_outputs, reset_failures, route_violations,
#               setup_slack_ns and hold_slack_ns last
#
# FLOW_RTL names the RTL to build (default rtl/kavs_seq.sv); FLOW_CORES the
# cores OpenROAD may use (default 2).  Exit status non-zero when a step fails
# or a figure is not read; the figures themselves are for sign-off to judge.

FLOW_RTL   ?= rtl/kavs_seq.sv
FLOW_CORES ?= 2

.PHONY: flow

flow:
	@KAVS_SEQ_RTL="$(abspath $(FLOW_RTL))" FLOW_CORES="$(FLOW_CORES)" bash flow/run.sh
