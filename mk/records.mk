# ==============================================================================
# records.mk  Long runs outside CI, recorded in doc/
# ==============================================================================

# The typical corner's 64-word runs are CI's row function_tt.
CORNERS   := ss_cold,ff_hot,sf_cold,fs_hot
CROSSINGS := ss_cold_high,ss_hot,ff_cold,ff_hot_low,ss_cold_bcs,ff_hot_wcs

.PHONY: sweep sweep-mismatch crossings weak-cell

# Every word, both patterns, every other corner, without mismatch
sweep: all
	signoff sim signoff/sram.toml function --out $(BUILD)/sweep --corner $(CORNERS) \
	    --at words=64 --at pattern=0,1 --samples 0

# Every word, both patterns, under the two mismatch samples of row
# function_mismatch, at its typical corner
sweep-mismatch: all
	signoff sim signoff/sram.toml function --out $(BUILD)/sweep_mismatch --corner tt \
	    --at words=64 --at pattern=0,1 --samples 2

# Each block's shortest bench at the crossings of the ranges
crossings: all
	signoff sim benches/crossings/column.toml column --out $(BUILD)/crossings/column \
	    --corner $(CROSSINGS) --samples 0
	signoff sim benches/crossings/sram.toml snm --out $(BUILD)/crossings/snm --corner $(CROSSINGS) --samples 0
	signoff sim benches/crossings/sram.toml retention --out $(BUILD)/crossings/retention \
	    --corner $(CROSSINGS) --at words=16 --at pattern=0 --samples 0

# One cell weakened until it flips, in a copy of the project (build/weak)
WEAK := $(BUILD)/weak

weak-cell: all
	rm -rf $(WEAK) && mkdir -p $(WEAK)/build
	git ls-files | tar -cf - -T - | tar -xf - -C $(WEAK)
	cp -r $(BUILD)/xschem $(BUILD)/drivers $(BUILD)/seq $(BUILD)/layout $(WEAK)/build/
	cd $(WEAK) && patch -p1 < $(abspath tests/cases/weak_cell/weak_cell.patch)
	cd $(WEAK) && signoff sim signoff/sram.toml snm --corner tt --samples 0
	cd $(WEAK) && signoff sim signoff/sram.toml function --corner tt --at words=64 \
	    --at pattern=1 --samples 0
