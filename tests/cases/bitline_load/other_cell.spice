* Some other cell
.subckt sram_bitcell BL BLB WL VDDARRAY VGND VSS
c1 BL VSS 1f
.ends sram_bitcell
