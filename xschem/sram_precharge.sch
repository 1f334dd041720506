v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sram_precharge  Bitline precharge and equalise} 0 -420 0 0 0.4 0.4 {}
T {MPBL/MPBLB 0.50/0.13: restore a written bitline and its data line (about 30 fF) well inside the 10 ns low phase} 0 -370 0 0 0.2 0.2 {}
T {MPEQ 0.30/0.13: equalise only, so smaller} 0 -340 0 0 0.2 0.2 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=PRE_N}
C {iopin.sym} -400 -410 0 0 {name=p4 lab=VDDARRAY}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPBL l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDDARRAY}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=PRE_N}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=BL}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDDARRAY}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MPBLB l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l5 lab=VDDARRAY}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=PRE_N}
C {lab_pin.sym} 320 -170 0 0 {name=l7 lab=BLB}
C {lab_pin.sym} 320 -200 0 0 {name=l8 lab=VDDARRAY}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPEQ l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l9 lab=BL}
C {lab_pin.sym} 580 -200 0 0 {name=l10 lab=PRE_N}
C {lab_pin.sym} 620 -170 0 0 {name=l11 lab=BLB}
C {lab_pin.sym} 620 -200 0 0 {name=l12 lab=VDDARRAY}
