# ==============================================================================
# datasheet.mk  Fresh runs and plots of the datasheet
# ==============================================================================

SHEET := $(BUILD)/datasheet

.PHONY: datasheet

# Runs R, S, P and M of doc/datasheet.rst Section 8
datasheet: all
	signoff sim benches/datasheet/sram.toml reset --corner tt --samples 0 --out $(SHEET)/reset
	signoff sim signoff/sram.toml snm --corner ss_cold --at temp=70 --samples 0 --out $(SHEET)/snm
	signoff sim signoff/sram.toml startup --corner tt --samples 0 --out $(SHEET)/startup
	signoff sim signoff/sram.toml model --corner ss_cold --samples 0 --out $(SHEET)/model
	$(PYTHON) scripts/plot_datasheet.py butterfly $(SHEET)/snm doc/datasheet_butterfly.png
	$(PYTHON) scripts/plot_datasheet.py powerdown $(SHEET)/startup doc/datasheet_powerdown.png
	$(PYTHON) scripts/plot_model.py $(SHEET)/model/spec/model/ss_cold_temp_70
