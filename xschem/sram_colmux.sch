v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sram_colmux  One leg of the 4:1 column mux} 0 -420 0 0 0.4 0.4 {}
T {MNBL/MNBLB 0.60/0.13: carry the write pull-down onto the bitline against the cell's pull-up} 0 -370 0 0 0.2 0.2 {}
T {MPBL/MPBLB 0.60/0.13: pass the precharge level back to the data lines} 0 -340 0 0 0.2 0.2 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=BLB}
C {iopin.sym} -400 -440 0 0 {name=p3 lab=DL}
C {iopin.sym} -400 -410 0 0 {name=p4 lab=DLB}
C {ipin.sym} -400 -380 0 0 {name=p5 lab=SEL}
C {ipin.sym} -400 -350 0 0 {name=p6 lab=SEL_N}
C {iopin.sym} -400 -320 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -290 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNBL l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=BL}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=SEL}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=DL}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPBL l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=BL}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=SEL_N}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=DL}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MNBLB l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=BLB}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=SEL}
C {lab_pin.sym} 320 -70 0 0 {name=l11 lab=DLB}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MPBLB l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l13 lab=BLB}
C {lab_pin.sym} 280 -200 0 0 {name=l14 lab=SEL_N}
C {lab_pin.sym} 320 -170 0 0 {name=l15 lab=DLB}
C {lab_pin.sym} 320 -200 0 0 {name=l16 lab=VDD}
