#------------------------------------------------------------------------------
# Makefile  -  build, measure and sign off the kavsleepamp macro
#------------------------------------------------------------------------------
#   make          the main job: install what it needs (deps), build, sign-off of every
#                 configuration, the results tables
#   make test     what CI runs: deps, build everything from source, pytest, then
#                 `signoff run` whole on each configuration in signoff/
#   make deps     the Python packages of requirements.txt (pip), once per change of that file
#   make seq      the sequencers for ngspice's d_cosim (build/seq/kavs_seq.vvp, kavs_seq4.vvp, kavs_seq8.vvp, kavs_seqm.vvp)
#   make logic    the sequencer's self-checking benches: Icarus, then d_cosim around the model
#   make flow     the sequencer through the kit's stock OpenROAD flow (flow/run.sh)
#   make model    the Verilog-A model compiled by OpenVAF (build/model/kavs_amp.osdi)
#   make model-params  model/params/CORNER.json from the last sign-off run's model bench
#   make results  README's results tables from the last sign-off runs (tools/results.py)
#   make plots    the datasheet's curves in doc/ from the last sign-off run (tools/plots.py)
#   make cases    regenerate tests/cases/ (tests/cases/make_cases.py)
#   make rz-sweep the nulling resistor swept at five corners, recorded in doc/rz_sweep.md
#   make crossings the shortest benches beyond the locked corners, recorded in doc/crossings.md
#   make pvt      the ac and wake benches over a supply and temperature grid, in doc/pvt.md
#
# `signoff` is the project's sign-off tool; only its last line SIGNOFF PASS is signed off.

SHELL := /bin/bash
PYTHON  ?= python3
SIGNOFF ?= signoff
# every configuration in signoff/; the locked limits files are included by them, not run
CONFIGS := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))

.DEFAULT_GOAL := all

include mk/seq.mk
# the sequencer through the kit's stock OpenROAD flow, and its routed netlist's reset test
include mk/flow.mk
# the Verilog-A model: build/model/kavs_amp.osdi, and its fitted parameters
include mk/model.mk
# the drawn core and its own checks (layout, Magic DRC, the project's rule script, layout picture)
-include mk/layout.mk
-include mk/checks.mk

.PHONY: all deps build test pytest signoff results plots cases rz-sweep crossings pvt clean

all: deps build signoff results plots

# The Python packages that the measuring code, the fit, the plots and the tests import.
DEPS_STAMP := build/deps.stamp
deps: $(DEPS_STAMP)
$(DEPS_STAMP): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@touch $@

build: deps seq model layout

pytest: deps
	$(PYTHON) -m pytest -q tests

# Every configuration, whole; the run's exit status is the verdict's (SIGNOFF FAIL exits 1).
# Each report is kept as build/signoff/NAME.log for the results table.
signoff: build
	@mkdir -p build/signoff
	@set -e; for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  echo "== $(SIGNOFF) run $$c"; \
	  $(SIGNOFF) run $$c 2>&1 | tee build/signoff/$$n.log; \
	  test $${PIPESTATUS[0]:-0} -eq 0 || exit 1; \
	done

test: deps build pytest signoff

results:
	$(PYTHON) tools/results.py

plots: deps
	$(PYTHON) tools/plots.py

rz-sweep:
	$(PYTHON) tools/rz_sweep.py

crossings:
	$(PYTHON) tools/crossings.py

pvt: build
	$(PYTHON) tools/pvt.py

cases:
	cd tests/cases && $(PYTHON) make_cases.py

clean:
	rm -rf build spec
