# ============================================================================
# layout.mk   drawn transconductor core
# ============================================================================

ROOT         ?= $(CURDIR)
LAYOUT_PY    ?= $(or $(PYTHON_EXE),python3)
MAGIC_RC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR   := $(ROOT)/build/layout
CORE_GDS     := $(LAYOUT_DIR)/gm_core.gds
CORE_SOURCES := $(ROOT)/layout/gm_core.py $(ROOT)/mk/layout.mk \
                $(addprefix $(ROOT)/circuit/,gm_core.sp gm_cell.sp level_shifter.sp cmfb.sp)

.PHONY: layout layout-png

layout: $(CORE_GDS)

# Magic's kit generator draws each device, then the script places and wires them.
$(CORE_GDS): $(CORE_SOURCES)
	rm -rf $(LAYOUT_DIR)
	mkdir -p $(LAYOUT_DIR)
	cd $(ROOT) && $(LAYOUT_PY) layout/gm_core.py devices $(LAYOUT_DIR)/devices.tcl
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGIC_RC) devices.tcl \
		< /dev/null > magic.log 2>&1
	cd $(ROOT) && $(LAYOUT_PY) layout/gm_core.py layout $(LAYOUT_DIR)/devices $@

layout-png: $(CORE_GDS)
	cd $(ROOT) && $(LAYOUT_PY) layout/plot_gm_core.py $(CORE_GDS) doc/gm_core_layout.png
