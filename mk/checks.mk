#------------------------------------------------------------------------------
# mk/checks.mk  -  the drawn core's own checks and picture
#------------------------------------------------------------------------------
# Included by the top Makefile, run from the project root.
#
#   make magic-drc     Magic's full DRC on the core's GDS; prints `errors = N`
#   make layout-rules  layout/rules.py: lu_b_violations, wide_space_violations
#   make layout-png    doc/kavs_core_layout.png from the core's GDS
#
# None of them builds the GDS (`make layout` does); each fails when it is
# missing.  CHECK_GDS and CHECK_TOP may name another layout, for tests.

MAGIC         ?= magic
CHECK_GDS     ?= build/gds/kavs_core.gds
CHECK_TOP     ?= kavs_core
CHECK_PNG     ?= doc/kavs_core_layout.png
CHECK_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# under signoff, the run's own folder; by hand, build/checks
CHECK_DIR     := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),build/checks)

# Under signoff, the extracted netlist it hands over must be this cell's.
define check_netlist
	@test -z "$$SIGNOFF_NETLIST" || grep -qiE '^\.subckt +$(CHECK_TOP)( |$$)' "$$SIGNOFF_NETLIST" || \
	  { echo "$(1): $$SIGNOFF_NETLIST holds no subcircuit $(CHECK_TOP)" >&2; exit 1; }
endef

.PHONY: magic-drc layout-rules layout-png

# Magic's result file is removed first, so that only this run's count is printed.
magic-drc:
	@test -f "$(CHECK_GDS)" || { echo "magic-drc: $(CHECK_GDS) missing (make layout)" >&2; exit 1; }
	@test -f "$(CHECK_MAGICRC)" || { echo "magic-drc: $(CHECK_MAGICRC) missing" >&2; exit 1; }
	$(call check_netlist,magic-drc)
	@mkdir -p "$(CHECK_DIR)" && rm -f "$(CHECK_DIR)/magic_drc.txt"
	@cd "$(CHECK_DIR)" && \
	  MAGIC_DRC_GDS="$(abspath $(CHECK_GDS))" MAGIC_DRC_TOP="$(CHECK_TOP)" MAGIC_DRC_OUT="magic_drc.txt" \
	  $(MAGIC) -dnull -noconsole -rcfile "$(CHECK_MAGICRC)" "$(abspath layout/magic_drc.tcl)" \
	    </dev/null >magic_drc.log 2>&1 || \
	  { echo "magic-drc: magic failed, log $(CHECK_DIR)/magic_drc.log:" >&2; \
	    { grep "magic_drc:" magic_drc.log || tail -3 magic_drc.log; } >&2; exit 1; }
	@grep -qE '^errors = [0-9]+$$' "$(CHECK_DIR)/magic_drc.txt" 2>/dev/null || \
	  { echo "magic-drc: no count read, log $(CHECK_DIR)/magic_drc.log" >&2; exit 1; }
	@cat "$(CHECK_DIR)/magic_drc.txt"

layout-rules:
	@test -n "$(PYTHON_EXE)" || { echo "layout-rules: PYTHON_EXE not set (Python with klayout)" >&2; exit 1; }
	$(call check_netlist,layout-rules)
	@"$(PYTHON_EXE)" layout/rules.py "$(CHECK_GDS)" --top "$(CHECK_TOP)"

layout-png:
	@test -n "$(PYTHON_EXE)" || { echo "layout-png: PYTHON_EXE not set (Python with klayout)" >&2; exit 1; }
	@"$(PYTHON_EXE)" tools/layout_png.py "$(CHECK_GDS)" "$(CHECK_PNG)" --top "$(CHECK_TOP)"
