# ==============================================================================
# Makefile  Build, simulate and sign off the retention SRAM
# ==============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK      := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC)
BUILD    := build
PYTHON   ?= python3

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))
DRIVERS    := $(foreach cell,sram_ctrl sram_decoder sram_footer,$(BUILD)/drivers/$(cell).spice)

.PHONY: all setup netlists typical clean
all: netlists

# ------------------------------------------------------------------------------
# Set-up of a fresh machine
# ------------------------------------------------------------------------------

# xschem exits 1 with no netlist on some runs where HOME has no .xschem folder.
setup:
	$(PYTHON) -m pip install -q -r requirements.txt || \
	    $(PYTHON) -m pip install -q --break-system-packages -r requirements.txt
	mkdir -p $(HOME)/.xschem

# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------

netlists: $(NETLISTS) $(DRIVERS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D)
	$(XSCHEM) --tcl 'set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@

# The column bench includes the blocks that drive it as plain subcircuits,
# since they are its stimulus there and not part of the drawn column.
$(BUILD)/drivers/%.spice: xschem/%.sch
	@mkdir -p $(@D)
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) $<
	@grep -q '^\.subckt $*' $@

-include mk/*.mk

# ------------------------------------------------------------------------------
# Whole macro at typical, both patterns, all 64 words
# ------------------------------------------------------------------------------

typical: all
	signoff sim signoff/sram.toml function --corner tt --at words=64 --samples 0

clean:
	rm -rf $(BUILD)
