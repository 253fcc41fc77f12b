#------------------------------------------------------------------------------
# mk/seq.mk  -  the sequencer kavs_seq: d_cosim builds and logic bench
#------------------------------------------------------------------------------
# Included by the top Makefile, run from the project root.
#
#   make seq    compile for ngspice's d_cosim: rtl/kavs_seq.sv alone
#               (build/seq/kavs_seq.vvp, tb/seq_cosim.spice), the sequencer
#               cases bench's wrapper tb/kavs_seq4.sv, four kavs_seq behind one
#               input and one output vector (build/seq/kavs_seq4.vvp,
#               tb/seqcases.spice), the wake bench's tb/kavs_seq8.sv, eight of
#               them (build/seq/kavs_seq8.vvp, tb/wake.spice), and the model
#               bench's tb/kavs_seqm.sv, thirteen of them
#               (build/seq/kavs_seqm.vvp, tb/seq_model.spice)
#   make logic  the sequencer's two self-checking benches: the Icarus bench
#               tb/kavs_seq_tb.sv, then the model bench tb/seq_model.py (kavs_seq
#               in d_cosim around the Verilog-A model, at each fitted parameter
#               set model/params/*.json; its wrapper tb/kavs_seqm.sv compiled
#               here, from the RTL as it stands, into build/seq/kavs_seqm.vvp)
#
# SEQ_N_PRE and SEQ_N_RDY: clock-cycle counts.  Left empty, the RTL defaults
# apply (N_PRE = 2, N_RDY = 4 in rtl/kavs_seq.sv); set, they are passed to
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
SEQ8_SV  := tb/kavs_seq8.sv
SEQ8_VVP := $(SEQ_DIR)/kavs_seq8.vvp
SEQ_TB_VVP := $(SEQ_DIR)/tb.vvp

# The model bench's sequencers: tb/kavs_seqm.sv, one kavs_seq a case of
# tb/seq_model.spice, with the same counts.  Built by make logic every time
# (a planted fault patches the RTL and builds nothing itself).
SEQM_SV  := tb/kavs_seqm.sv
SEQM_VVP := $(SEQ_DIR)/kavs_seqm.vvp
# the compiled model the model bench loads (make model; mk/model.mk)
SEQ_OSDI := build/model/kavs_amp.osdi
SEQ_MODEL_DIR := $(SEQ_DIR)/model

# -P overrides for a root module, only for the counts that are set.
seq_params = $(if $(strip $(SEQ_N_PRE)),-P $(1).N_PRE=$(strip $(SEQ_N_PRE))) \
             $(if $(strip $(SEQ_N_RDY)),-P $(1).N_RDY=$(strip $(SEQ_N_RDY)))

.PHONY: seq logic

seq: $(SEQ_VVP) $(SEQ4_VVP) $(SEQ8_VVP) $(SEQM_VVP)

# Rebuilt every time: the parameters may change without any file changing.
$(SEQ_VVP): $(SEQ_RTL) FORCE_SEQ
	@mkdir -p $(SEQ_DIR)
	$(IVERILOG) -g2012 -Wall $(call seq_params,kavs_seq) -o $@ $(SEQ_RTL)

# The wrapper passes its N_PRE / N_RDY (0: the RTL default) on to each kavs_seq.
$(SEQ4_VVP): $(SEQ4_SV) $(SEQ_RTL) FORCE_SEQ
	@mkdir -p $(SEQ_DIR)
	$(IVERILOG) -g2012 -Wall -s kavs_seq4 $(call seq_params,kavs_seq4) -o $@ $(SEQ4_SV) $(SEQ_RTL)

$(SEQ8_VVP): $(SEQ8_SV) $(SEQ_RTL) FORCE_SEQ
	@mkdir -p $(SEQ_DIR)
	$(IVERILOG) -g2012 -Wall -s kavs_seq8 $(call seq_params,kavs_seq8) -o $@ $(SEQ8_SV) $(SEQ_RTL)

$(SEQM_VVP): $(SEQM_SV) $(SEQ_RTL) FORCE_SEQ
	@mkdir -p $(SEQ_DIR)
	$(IVERILOG) -g2012 -Wall -s kavs_seqm $(call seq_params,kavs_seqm) -o $@ $(SEQM_SV) $(SEQ_RTL)

# The bench's own N_PRE / N_RDY (0: the RTL default) are passed on to the DUT.
# The Icarus bench's figures are printed as icarus_failures and
# icarus_unknown_outputs, the model bench's as model_cosim_failures; the last
# two lines are the sums that sign-off judges:
#   failures = N          the Icarus bench's failures plus the model bench's
#   unknown_outputs = N   the Icarus bench's
# Exit status non-zero if a compile fails, build/model/kavs_amp.osdi is
# missing or was compiled from another model/kavs_amp.va, or either bench does
# not print its figures (it did not run to its end); the numbers themselves
# are figures that sign-off judges.
logic:
	@mkdir -p $(SEQ_DIR)
	@rm -f $(SEQ_TB_VVP) $(SEQM_VVP) $(SEQ_DIR)/logic.log $(SEQ_DIR)/model.log
	$(IVERILOG) -g2012 -Wall $(call seq_params,kavs_seq_tb) -o $(SEQ_TB_VVP) $(SEQ_TB) $(SEQ_RTL)
	@set -o pipefail; $(VVP) -n $(SEQ_TB_VVP) \
	  | sed -E 's/^(failures|unknown_outputs) = /icarus_\1 = /' | tee $(SEQ_DIR)/logic.log
	@grep -Eq '^icarus_failures = [0-9]+$$' $(SEQ_DIR)/logic.log && \
	 grep -Eq '^icarus_unknown_outputs = [0-9]+$$' $(SEQ_DIR)/logic.log \
	  || { echo 'logic: the Icarus bench did not run to its end' >&2; exit 1; }
	@test -s $(SEQ_OSDI) || { echo 'logic: $(SEQ_OSDI) is missing (make model)' >&2; exit 1; }
	$(IVERILOG) -g2012 -Wall -s kavs_seqm $(call seq_params,kavs_seqm) -o $(SEQM_VVP) $(SEQM_SV) $(SEQ_RTL)
	@set -o pipefail; $(PYTHON) tb/seq_model.py --out $(SEQ_MODEL_DIR) | tee $(SEQ_DIR)/model.log \
	  || { echo 'logic: the model bench could not run' >&2; exit 1; }
	@grep -Eq '^model_cosim_failures = [0-9]+$$' $(SEQ_DIR)/model.log \
	  || { echo 'logic: the model bench did not run to its end' >&2; exit 1; }
	@fi=$$(sed -nE 's/^icarus_failures = ([0-9]+)$$/\1/p' $(SEQ_DIR)/logic.log); \
	 fm=$$(sed -nE 's/^model_cosim_failures = ([0-9]+)$$/\1/p' $(SEQ_DIR)/model.log); \
	 un=$$(sed -nE 's/^icarus_unknown_outputs = ([0-9]+)$$/\1/p' $(SEQ_DIR)/logic.log); \
	 echo "failures = $$((fi + fm))"; \
	 echo "unknown_outputs = $$un"

.PHONY: FORCE_SEQ
FORCE_SEQ:
