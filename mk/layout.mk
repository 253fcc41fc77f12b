#------------------------------------------------------------------------------
# mk/layout.mk  -  the drawn core's GDS from its Magic script
#------------------------------------------------------------------------------
# Included by the top Makefile, run from the project root.
#
#   make layout   build/gds/kavs_core.gds from layout/kavs_core.tcl (Magic, batch),
#                 then EXTBlock over the rppd (layout/extblock.py)
#
# Magic's .mag files and log go to build/layout/, emptied first: `load CELL`
# paints over a stale .mag.  Fails when Magic stops early or writes no GDS.

MAGIC       ?= magic
PYTHON_EXE  ?= python3
MAGICRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

LAYOUT_DIR  := build/layout
LAYOUT_GDS  := build/gds/kavs_core.gds
LAYOUT_SRC  := layout/kavs_core.tcl layout/extblock.py

.PHONY: layout

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): $(LAYOUT_SRC)
	@rm -rf $(LAYOUT_DIR) && mkdir -p $(LAYOUT_DIR) $(dir $@)
	@rm -f $@
	cd $(LAYOUT_DIR) && KAVS_GDS=kavs_core.magic.gds $(MAGIC) -dnull -noconsole \
	  -rcfile $(MAGICRC) $(abspath layout/kavs_core.tcl) </dev/null >magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@grep -q '^kavs_core: written' $(LAYOUT_DIR)/magic.log \
	  || { tail -20 $(LAYOUT_DIR)/magic.log; echo 'layout: Magic stopped early' >&2; exit 1; }
	@test -s $(LAYOUT_DIR)/kavs_core.magic.gds \
	  || { echo 'layout: no GDS from Magic' >&2; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $(LAYOUT_DIR)/kavs_core.magic.gds $@
	@grep '^kavs_core: size' $(LAYOUT_DIR)/magic.log
