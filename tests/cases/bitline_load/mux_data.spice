* Lines with a mux leg: 10 fF on BL and 11 fF on BLB, 9 fF on DL and 5 fF on DLB
.subckt sram_critical_column BL BLB WL0 PRE_N SEL SEL_N DL DLB VDDARRAY VDD VGND
+ VSS
c1 BL  VSS 10f
c2 BLB VSS 11f
c3 DL  VSS 9f
c4 DLB VSS 5f
xn1 DL  SEL   BL  VSS sg13_lv_nmos w=0.6u l=0.13u
xp1 DL  SEL_N BL  VDD sg13_lv_pmos w=0.6u l=0.13u
xn2 DLB SEL   BLB VSS sg13_lv_nmos w=0.6u l=0.13u
xp2 DLB SEL_N BLB VDD sg13_lv_pmos w=0.6u l=0.13u
.ends sram_critical_column
