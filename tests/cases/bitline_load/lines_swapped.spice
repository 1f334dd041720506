* Lines alone: 12 fF on BL, 10 fF on BLB, no mux leg
.subckt sram_critical_column BL BLB WL0 WL1 PRE_N SEL SEL_N DL DLB VDDARRAY VDD VGND VSS
c1 BL  VSS 12f
c2 BLB VSS 10f
c3 DL  VSS 5f
c4 DLB VSS 5f
.ends sram_critical_column
