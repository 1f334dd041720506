* ==============================================================================
* sram_slice.spice  Four columns, sense amplifier and write driver
* ==============================================================================
* Hand-written.

.subckt sram_slice WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12
+ WL13 WL14 WL15 PRE_N SEL0 SEL1 SEL2 SEL3 SEL_N0 SEL_N1 SEL_N2 SEL_N3 SAE
+ WEN DIN DOUT VDDARRAY VDD VGND VSS

* columns, group g on SEL[g]
xcol0 BL0 BLB0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 PRE_N SEL0 SEL_N0 DL DLB VDDARRAY VDD VGND VSS sram_column
xcol1 BL1 BLB1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 PRE_N SEL1 SEL_N1 DL DLB VDDARRAY VDD VGND VSS sram_column
xcol2 BL2 BLB2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 PRE_N SEL2 SEL_N2 DL DLB VDDARRAY VDD VGND VSS sram_column
xcol3 BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 PRE_N SEL3 SEL_N3 DL DLB VDDARRAY VDD VGND VSS sram_column

* sense and write
xsa DL DLB SAE DOUT VDD VSS sram_sense_amp
xwd DIN WEN DL DLB VDD VSS sram_write_driver

* Data lines joining the four mux legs (15 um of Metal2); the wire within
* each leg, the sense amplifier and the write driver comes with their
* extraction.
xcdl  DL  VSS cparasitic C=3f
xcdlb DLB VSS cparasitic C=3f

.ends sram_slice
