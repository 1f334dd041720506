v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sram_bitcell  6T cell, pull-down sources on VGND} 0 -420 0 0 0.4 0.4 {}
T {cell ratio 2 (PD/PG) for read stability; PU at minimum so writes win} 0 -380 0 0 0.25 0.25 {}
T {PD 0.30/0.13: twice the access width} 120 -120 0 0 0.2 0.2 {}
T {PU 0.15/0.13: minimum, weakest against the write driver} 120 -300 0 0 0.2 0.2 {}
T {PG 0.15/0.16: longer than minimum to keep read SNM} -460 -330 0 0 0.2 0.2 {}
C {iopin.sym} -600 -500 0 0 {name=p1 lab=BL}
C {iopin.sym} -600 -470 0 0 {name=p2 lab=BLB}
C {ipin.sym} -600 -440 0 0 {name=p3 lab=WL}
C {iopin.sym} -600 -410 0 0 {name=p4 lab=VDDARRAY}
C {iopin.sym} -600 -380 0 0 {name=p5 lab=VGND}
C {iopin.sym} -600 -350 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MPUL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MPDL l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l1 lab=VDDARRAY}
C {lab_pin.sym} 20 -250 0 0 {name=l2 lab=VDDARRAY}
C {lab_pin.sym} -20 -250 0 0 {name=l3 lab=QB}
C {lab_pin.sym} 20 -220 0 0 {name=l4 lab=Q}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=Q}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 20 -100 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -70 0 0 {name=l8 lab=VGND}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=MPUR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MPDR l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=l9 lab=VDDARRAY}
C {lab_pin.sym} 420 -250 0 0 {name=l10 lab=VDDARRAY}
C {lab_pin.sym} 380 -250 0 0 {name=l11 lab=Q}
C {lab_pin.sym} 420 -220 0 0 {name=l12 lab=QB}
C {lab_pin.sym} 420 -130 0 0 {name=l13 lab=QB}
C {lab_pin.sym} 380 -100 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 420 -100 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 -70 0 0 {name=l16 lab=VGND}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -250 3 0 {name=MPGL l=0.16u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -330 -270 0 0 {name=l17 lab=BL}
C {lab_pin.sym} -270 -270 0 0 {name=l18 lab=Q}
C {lab_pin.sym} -300 -230 0 0 {name=l19 lab=WL}
C {lab_pin.sym} -300 -270 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -250 3 0 {name=MPGR l=0.16u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 -270 0 0 {name=l21 lab=BLB}
C {lab_pin.sym} 730 -270 0 0 {name=l22 lab=QB}
C {lab_pin.sym} 700 -230 0 0 {name=l23 lab=WL}
C {lab_pin.sym} 700 -270 0 0 {name=l24 lab=VSS}
