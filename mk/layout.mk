# ==============================================================================
# layout.mk  Critical column layout and its picture
# ==============================================================================

MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DIR := $(BUILD)/layout
LAYOUT_GDS := $(foreach cell,sram_bitcell sram_precharge sram_colmux sram_sense_amp \
                sram_write_driver sram_critical_column,$(LAYOUT_DIR)/$(cell).gds)
PYTHON_EXE ?= python3

.PHONY: layout layout-png
all: layout
layout: $(LAYOUT_GDS)

# ------------------------------------------------------------------------------
# GDS of every leaf and of the column
# ------------------------------------------------------------------------------

# Magic stops the script at a Tcl error yet exits with status 0, so stale
# files are removed first and every file is checked afterwards.
$(LAYOUT_GDS) &: layout/sram_column.tcl
	@mkdir -p $(LAYOUT_DIR)
	rm -f $(LAYOUT_GDS)
	cd $(LAYOUT_DIR) && LAYOUT_DIR=. magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(abspath layout/sram_column.tcl) </dev/null >magic.log 2>&1
	@for gds in $(LAYOUT_GDS); do \
	    test -s $$gds || { echo "$$gds not written, see $(LAYOUT_DIR)/magic.log"; exit 1; }; \
	done

# ------------------------------------------------------------------------------
# Picture for the documentation
# ------------------------------------------------------------------------------

layout-png: doc/sram_critical_column.png

doc/sram_critical_column.png: $(LAYOUT_DIR)/sram_critical_column.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@
