v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sram_write_driver  NMOS pull-downs on the data lines} 0 -470 0 0 0.4 0.4 {}
T {stacks 1.0/0.13: two in series through the mux leg must pull a bitline below the cell's trip point at sf_cold} 0 -420 0 0 0.2 0.2 {}
T {inverter 0.30/0.13 N, 0.60/0.13 P: only drives two stack gates} 0 -390 0 0 0.2 0.2 {}
T {DIN 1 pulls DLB low (writes Q = 1), DIN 0 pulls DL low} 0 -360 0 0 0.2 0.2 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=DIN}
C {ipin.sym} -400 -470 0 0 {name=p2 lab=WEN}
C {iopin.sym} -400 -440 0 0 {name=p3 lab=DL}
C {iopin.sym} -400 -410 0 0 {name=p4 lab=DLB}
C {iopin.sym} -400 -380 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -350 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=MPINV l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -220 -200 0 0 {name=l2 lab=DIN}
C {lab_pin.sym} -180 -170 0 0 {name=l3 lab=DIN_N}
C {lab_pin.sym} -180 -200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -100 0 0 {name=MNINV l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 0 {name=l5 lab=DIN_N}
C {lab_pin.sym} -220 -100 0 0 {name=l6 lab=DIN}
C {lab_pin.sym} -180 -70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -180 -100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=MNDL l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l9 lab=DL}
C {lab_pin.sym} 80 -200 0 0 {name=l10 lab=DIN_N}
C {lab_pin.sym} 120 -170 0 0 {name=l11 lab=STACK_DL}
C {lab_pin.sym} 120 -200 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MNENDL l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l13 lab=STACK_DL}
C {lab_pin.sym} 80 -100 0 0 {name=l14 lab=WEN}
C {lab_pin.sym} 120 -70 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 120 -100 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MNDLB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l17 lab=DLB}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=DIN}
C {lab_pin.sym} 420 -170 0 0 {name=l19 lab=STACK_DLB}
C {lab_pin.sym} 420 -200 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MNENDLB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l21 lab=STACK_DLB}
C {lab_pin.sym} 380 -100 0 0 {name=l22 lab=WEN}
C {lab_pin.sym} 420 -70 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 -100 0 0 {name=l24 lab=VSS}
