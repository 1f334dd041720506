* A port of unknown use
.subckt sram_critical_column BL BLB WL0 WL1 PRE_N SEL SEL_N DL DLB VDDARRAY VDD VGND VSS FOO
c1 BL  VSS 10f
c2 BLB VSS 12f
c3 DL  VSS 5f
c4 DLB VSS 5f
.ends sram_critical_column
