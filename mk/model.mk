#------------------------------------------------------------------------------
# mk/model.mk  -  the Verilog-A model: compile, fitted parameters
#------------------------------------------------------------------------------
# Included by the top Makefile, run from the project root.
#
#   make model         build/model/kavs_amp.osdi from model/kavs_amp.va (OpenVAF);
#                      the sign-off bench `model` (model/bench.py) loads it and
#                      fails when it is missing or was compiled from another
#                      source (the SHA-256 that make model keeps beside it)
#   make model-params  model/params/CORNER.json from the last sign-off run's
#                      model bench (tools/model_params.py), for the benches
#                      that run the model, each file naming its run and commit
#   make model-cases   tests/cases/model_*.json, the fit's synthetic test inputs
#
# OpenVAF is continuous time only: the model uses ddt and state equations.

OPENVAF     ?= openvaf
PYTHON      ?= python3
MODEL_VA    := model/kavs_amp.va
MODEL_OSDI  := build/model/kavs_amp.osdi
MODEL_RUN   ?= build/signoff/kavsleepamp

.PHONY: model model-params

model: $(MODEL_OSDI)

# The log is kept beside the result; a failed compile leaves no .osdi.  The
# source's SHA-256 goes beside it (.src): the bench refuses a model compiled
# from another source, whatever the files' times after a copy.
$(MODEL_OSDI): $(MODEL_VA)
	@mkdir -p $(dir $@)
	@rm -f $@ $@.src
	$(OPENVAF) $(MODEL_VA) -o $@ > $(dir $@)openvaf.log 2>&1 \
	  || { cat $(dir $@)openvaf.log >&2; rm -f $@; exit 1; }
	@test -s $@ || { echo 'model: openvaf wrote no $@' >&2; exit 1; }
	@sha256sum $(MODEL_VA) > $@.src

model-params:
	$(PYTHON) tools/model_params.py $(MODEL_RUN)

# the fit's synthetic test inputs, tests/cases/model_*.json
.PHONY: model-cases
model-cases:
	cd tests/cases && $(PYTHON) make_model_cases.py
