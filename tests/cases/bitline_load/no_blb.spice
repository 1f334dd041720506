* No BLB port
.subckt sram_critical_column BL WL0 WL1 PRE_N SEL SEL_N DL DLB VDDARRAY VDD VGND VSS
c1 BL  VSS 10f
c3 DL  VSS 5f
c4 DLB VSS 5f
.ends sram_critical_column
