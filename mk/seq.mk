# ==============================================================================
# seq.mk  Sequencer synthesis, netlist and held states
# ==============================================================================

SEQ_DIR   := $(BUILD)/seq
SEQ_LIB   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: seq
all: seq
seq: $(SEQ_DIR)/sram_seq.spice $(SEQ_DIR)/sram_seq_powerdown.ic $(SEQ_DIR)/sram_seq_active.ic

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

$(SEQ_DIR)/sram_seq.v $(SEQ_DIR)/sram_seq_stat.txt &: rtl/sram_seq.sv scripts/seq_synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp LIB=$(SEQ_LIB) OUT_DIR=$(SEQ_DIR) yosys -q -c scripts/seq_synth.tcl
	@test -s $(SEQ_DIR)/sram_seq.v

# ------------------------------------------------------------------------------
# SPICE netlist and initial conditions
# ------------------------------------------------------------------------------

$(SEQ_DIR)/sram_seq.spice: $(SEQ_DIR)/sram_seq.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py --cells $(SEQ_CELLS) $< $@

$(SEQ_DIR)/sram_seq_powerdown.ic: $(SEQ_DIR)/sram_seq.v scripts/seq_state_ic.py scripts/verilog_to_spice.py
	$(PYTHON) scripts/seq_state_ic.py --cells $(SEQ_CELLS) --state power-down $< $@

$(SEQ_DIR)/sram_seq_active.ic: $(SEQ_DIR)/sram_seq.v scripts/seq_state_ic.py scripts/verilog_to_spice.py
	$(PYTHON) scripts/seq_state_ic.py --cells $(SEQ_CELLS) --state active $< $@
