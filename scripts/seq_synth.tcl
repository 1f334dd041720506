# ==============================================================================
# seq_synth.tcl  Map sram_seq to sg13g2 standard cells
# ==============================================================================
# Run as yosys -c from the repository root, with LIB set to the typical
# Liberty and OUT_DIR to the output folder.

yosys -import

read_liberty -lib $::env(LIB)
read_slang rtl/sram_seq.sv
hierarchy -check -top sram_seq
synth -top sram_seq -flatten

# ------------------------------------------------------------------------------
# Flip-flops
# ------------------------------------------------------------------------------

# Only sg13g2_dfrbpq_1 is allowed in the always-on domain, so every flop is
# legalised to an async reset-low type first and the other cells are hidden.
dfflegalize -cell {$_DFF_PN0_} 0
dfflibmap -liberty $::env(LIB) -dont_use sg13g2_dfrbp_* -dont_use sg13g2_dfrbpq_2 -dont_use sg13g2_sdf* -dont_use sg13g2_dl*
opt_clean

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

abc -liberty $::env(LIB) -dont_use sg13g2_*_16 -dont_use sg13g2_*_8 -dont_use sg13g2_*_4 -dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1 -dont_use sg13g2_sighold -dont_use sg13g2_dlygate*
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# ------------------------------------------------------------------------------
# Reports and netlist
# ------------------------------------------------------------------------------

check -assert
tee -o $::env(OUT_DIR)/sram_seq_stat.txt stat -liberty $::env(LIB)
write_verilog -noattr $::env(OUT_DIR)/sram_seq.v
