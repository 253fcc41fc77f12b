#------------------------------------------------------------------------------
# mk/seq.mk  -  the sequencer kavs_seq: d_cosim builds and logic bench
#------------------------------------------------------------------------------
# Included by the top Makefile, run from the project root.
#
#   make seq    compile for ngspice's d_cosim: rtl/kavs_seq.sv alone
#               (build/seq/kavs_seq.vvp, tb/seq_cosim.spice) and the wake
#               bench's wrapper tb/kavs_seq4.sv, four kavs_seq behind one input
#               and one output vector (build/seq/kavs_seq4.vvp, tb/wake.spice)
#   make logic  compile and run the self-checking bench tb/kavs_seq_tb.sv
#
# SEQ_N_PRE and SEQ_N_RDY: clock-cycle counts.  Left empty, the RTL defaults
# apply (N_PRE = 2, N_RDY = 5 in rtl/kavs_seq.sv); set, they are passed to
# iverilog with -P, e.g.  make seq logic SEQ_N_PRE=4 SEQ_N_RDY=8

IVERILOG  ?= iverilog
VVP       ?= vvp
SEQ_N_PRE ?=
SEQ_N_RDY ?=

SEQ_DIR := build/seq
SEQ_RTL := rtl/kavs_seq.sv
SEQ_TB  := tb/kavs_seq_tb.sv
SEQ_VVP := $(SEQ_DIR)/kavs_seq.vvp
SEQ4_SV  := tb/kavs_seq4.sv
SEQ4_VVP := $(SEQ_DIR)/kavs_seq4.vvp
SEQ_TB_VVP := $(SEQ_DIR)/tb.vvp

# -P overrides for a root module, only for the counts that are set.
seq_params = $(if $(strip $(SEQ_N_PRE)),-P $(1).N_PRE=$(strip $(SEQ_N_PRE))) \
             $(if $(strip $(SEQ_N_RDY)),-P $(1).N_RDY=$(strip $(SEQ_N_RDY)))

.PHONY: seq logic

seq: $(SEQ_VVP) $(SEQ4_VVP)

# Rebuilt every time: the parameters may change without any file changing.
$(SEQ_VVP): $(SEQ_RTL) FORCE_SEQ
	@mkdir -p $(SEQ_DIR)
	$(IVERILOG) -g2012 -Wall $(call seq_params,kavs_seq) -o $@ $(SEQ_RTL)

# The wrapper passes its N_PRE / N_RDY (0: the RTL default) on to each kavs_seq.
$(SEQ4_VVP): $(SEQ4_SV) $(SEQ_RTL) FORCE_SEQ
	@mkdir -p $(SEQ_DIR)
	$(IVERILOG) -g2012 -Wall -s kavs_seq4 $(call seq_params,kavs_seq4) -o $@ $(SEQ4_SV) $(SEQ_RTL)

# The bench's own N_PRE / N_RDY (0: the RTL default) are passed on to the DUT.
# The bench prints "failures = N" and "unknown_outputs = N" last.  Exit status
# non-zero if the compile fails or the bench does not print both lines (it
# did not run to its end); the numbers themselves are figures that sign-off judges.
logic:
	@mkdir -p $(SEQ_DIR)
	@rm -f $(SEQ_TB_VVP) $(SEQ_DIR)/logic.log
	$(IVERILOG) -g2012 -Wall $(call seq_params,kavs_seq_tb) -o $(SEQ_TB_VVP) $(SEQ_TB) $(SEQ_RTL)
	$(VVP) -n $(SEQ_TB_VVP) | tee $(SEQ_DIR)/logic.log
	@grep -Eq '^failures = [0-9]+$$' $(SEQ_DIR)/logic.log && \
	 grep -Eq '^unknown_outputs = [0-9]+$$' $(SEQ_DIR)/logic.log \
	  || { echo 'logic: the bench did not run to its end' >&2; exit 1; }

.PHONY: FORCE_SEQ
FORCE_SEQ:
