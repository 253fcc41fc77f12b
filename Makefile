#------------------------------------------------------------------------------
# Makefile  -  build, measure and sign off the kavsleepamp macro
#------------------------------------------------------------------------------
#   make          the main job: build, sign-off of every configuration, the results tables
#   make test     what CI runs: build everything from source, pytest, then `signoff run`
#                 whole on each configuration in signoff/
#   make seq      the sequencers for ngspice's d_cosim (build/seq/kavs_seq.vvp, kavs_seq4.vvp)
#   make logic    the sequencer's self-checking bench in Icarus
#   make results  README's results tables from the last sign-off runs (tools/results.py)
#   make cases    regenerate tests/cases/ (tests/cases/make_cases.py)
#   make rz-sweep the nulling resistor swept at five corners, recorded in doc/rz_sweep.md
#   make crossings the shortest benches beyond the locked corners, recorded in doc/crossings.md
#
# `signoff` is the project's sign-off tool; only its last line SIGNOFF PASS is signed off.

SHELL := /bin/bash
PYTHON  ?= python3
SIGNOFF ?= signoff
# every configuration in signoff/; the locked limits files are included by them, not run
CONFIGS := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))

.DEFAULT_GOAL := all

include mk/seq.mk
# the drawn core and its own checks (layout, Magic DRC, the project's rule script, layout picture)
-include mk/layout.mk
-include mk/checks.mk

.PHONY: all build test pytest signoff results cases rz-sweep crossings clean

all: build signoff results

build: seq layout

pytest:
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

test: build pytest signoff

results:
	$(PYTHON) tools/results.py

rz-sweep:
	$(PYTHON) tools/rz_sweep.py

crossings:
	$(PYTHON) tools/crossings.py

cases:
	cd tests/cases && $(PYTHON) make_cases.py

clean:
	rm -rf build spec
