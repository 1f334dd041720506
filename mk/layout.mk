# ==============================================================================
# layout.mk  Critical column layout and its picture
# ==============================================================================

MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DIR := $(BUILD)/layout
LAYOUT_GDS := $(foreach cell,sram_bitcell sram_precharge sram_colmux sram_sense_amp \
                sram_write_driver sram_critical_column,$(LAYOUT_DIR)/$(cell).gds)
TILE_GDS   := $(foreach cell,sram_tile_bitcell sram_tile_slice,$(LAYOUT_DIR)/$(cell).gds)
TILE_DIR   := $(BUILD)/tiles
KLAYOUT_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc
PYTHON_EXE ?= python3

.PHONY: layout layout-png tiles bitline-load
all: layout tiles bitline-load
layout: $(LAYOUT_GDS)

# ------------------------------------------------------------------------------
# GDS of every leaf and of the column
# ------------------------------------------------------------------------------

# Magic stops the script at a Tcl error yet exits with status 0, so stale
# files are removed first and every file is checked afterwards.
$(LAYOUT_GDS) $(TILE_GDS) &: layout/sram_column.tcl
	@mkdir -p $(LAYOUT_DIR)
	rm -f $(LAYOUT_GDS) $(TILE_GDS)
	cd $(LAYOUT_DIR) && LAYOUT_DIR=. magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(abspath layout/sram_column.tcl) </dev/null >magic.log 2>&1
	@for gds in $(LAYOUT_GDS) $(TILE_GDS); do \
	    test -s $$gds || { echo "$$gds not written, see $(LAYOUT_DIR)/magic.log"; exit 1; }; \
	done

# ------------------------------------------------------------------------------
# DRC of the tiles
# ------------------------------------------------------------------------------

# A 4 by 2 tile of bitcells and a 4-column slice with precharge and mux, each
# through the kit's main and maximal decks on one thread. Any marker fails.
tiles: $(TILE_GDS) scripts/drc_count.py
	@mkdir -p $(TILE_DIR)
	@status=0; for cell in $(basename $(notdir $(TILE_GDS))); do \
	    reports=; \
	    for deck in ihp-sg13g2.drc rule_decks/sg13g2_maximal.drc; do \
	        report=$(abspath $(TILE_DIR))/$$cell.$$(basename $$deck .drc).lyrdb; \
	        rm -f $$report; \
	        klayout -b -r $(KLAYOUT_DRC)/$$deck -rd input=$(abspath $(LAYOUT_DIR))/$$cell.gds \
	            -rd topcell=$$cell -rd report=$$report -rd log=$${report%.lyrdb}.log \
	            -rd threads=1 -rd thr=1 >/dev/null 2>&1 || { echo "$$deck failed on $$cell"; exit 2; }; \
	        reports="$$reports $$report"; \
	    done; \
	    $(PYTHON_EXE) scripts/drc_count.py --cell $$cell $$reports || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Bit-line loads of the extracted column
# ------------------------------------------------------------------------------

# BL and BLB must carry the same load within 2%, mux leg off and on.
bitline-load: $(LAYOUT_GDS) $(NETLISTS) scripts/bitline_load.py
	signoff extract signoff/column.toml sram_critical_column --to $(BUILD)/extracted
	$(PYTHON_EXE) scripts/bitline_load.py $(BUILD)/extracted/sram_critical_column.spice \
	    --dir $(BUILD)/bitline_load --max-imbalance 2

# ------------------------------------------------------------------------------
# Picture for the documentation
# ------------------------------------------------------------------------------

layout-png: doc/sram_critical_column.png

doc/sram_critical_column.png: $(LAYOUT_DIR)/sram_critical_column.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@
