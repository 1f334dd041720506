v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sram_sense_amp  StrongARM latch with a NOR output latch} 0 -620 0 0 0.4 0.4 {}
T {MNIN1/MNIN2 1.0/0.26: long input pair; offset sigma 27 mV extracted at ss_cold with the latch pair, so the column's 340 mV split clears five sigma} 0 -570 0 0 0.2 0.2 {}
T {MNTAIL 1.0/0.13: resolves a 100 mV split in about 0.3 ns at ss_cold} 0 -545 0 0 0.2 0.2 {}
T {cross pair 0.60/0.13 N and P; reset devices 0.30/0.13 hold every node at VDD while SAE is low} 0 -520 0 0 0.2 0.2 {}
T {SN/SP inverters 0.15 N, 0.60 P: trip at mid supply, 0.52 to 0.68 V; near the offset the losing node dips to about the trip, and SNB/SPB pulse to at most 0.35 V, under the NOR latch's trip} 0 -495 0 0 0.2 0.2 {}
T {NOR latch holds DOUT until the next read; DL above DLB pulls SN low and sets DOUT to 1} 0 -470 0 0 0.2 0.2 {}
T {output inverters 0.3/0.6 and 0.6/1.2 drive DOUT and its wire} 0 -445 0 0 0.2 0.2 {}
C {iopin.sym} -500 -700 0 0 {name=p1 lab=DL}
C {iopin.sym} -500 -670 0 0 {name=p2 lab=DLB}
C {ipin.sym} -500 -640 0 0 {name=p3 lab=SAE}
C {opin.sym} -500 -610 0 0 {name=p4 lab=DOUT}
C {iopin.sym} -500 -580 0 0 {name=p5 lab=VDD}
C {iopin.sym} -500 -550 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNTAIL l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNIN1 l=0.26u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=X1}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=DL}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MNIN2 l=0.26u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l9 lab=X2}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=DLB}
C {lab_pin.sym} 420 -70 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 420 -100 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MNCROSS1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l13 lab=SN}
C {lab_pin.sym} -20 -200 0 0 {name=l14 lab=SP}
C {lab_pin.sym} 20 -170 0 0 {name=l15 lab=X1}
C {lab_pin.sym} 20 -200 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MNCROSS2 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l17 lab=SP}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=SN}
C {lab_pin.sym} 420 -170 0 0 {name=l19 lab=X2}
C {lab_pin.sym} 420 -200 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPCROSS1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l22 lab=SP}
C {lab_pin.sym} 20 -270 0 0 {name=l23 lab=SN}
C {lab_pin.sym} 20 -300 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MPCROSS2 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l26 lab=SN}
C {lab_pin.sym} 420 -270 0 0 {name=l27 lab=SP}
C {lab_pin.sym} 420 -300 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=MPRST1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} -220 -300 0 0 {name=l30 lab=SAE}
C {lab_pin.sym} -180 -270 0 0 {name=l31 lab=SN}
C {lab_pin.sym} -180 -300 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MPRST2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l34 lab=SAE}
C {lab_pin.sym} 620 -270 0 0 {name=l35 lab=SP}
C {lab_pin.sym} 620 -300 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -150 0 0 {name=MPRST3 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -180 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} -220 -150 0 0 {name=l38 lab=SAE}
C {lab_pin.sym} -180 -120 0 0 {name=l39 lab=X1}
C {lab_pin.sym} -180 -150 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MPRST4 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 580 -150 0 0 {name=l42 lab=SAE}
C {lab_pin.sym} 620 -120 0 0 {name=l43 lab=X2}
C {lab_pin.sym} 620 -150 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MPSN l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 880 -300 0 0 {name=l46 lab=SN}
C {lab_pin.sym} 920 -270 0 0 {name=l47 lab=SNB}
C {lab_pin.sym} 920 -300 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MNSN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l49 lab=SNB}
C {lab_pin.sym} 880 -200 0 0 {name=l50 lab=SN}
C {lab_pin.sym} 920 -170 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 920 -200 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=MPSP l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1080 -300 0 0 {name=l54 lab=SP}
C {lab_pin.sym} 1120 -270 0 0 {name=l55 lab=SPB}
C {lab_pin.sym} 1120 -300 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=MNSP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 0 {name=l57 lab=SPB}
C {lab_pin.sym} 1080 -200 0 0 {name=l58 lab=SP}
C {lab_pin.sym} 1120 -170 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1120 -200 0 0 {name=l60 lab=VSS}
T {NOR latch, Q side} 1300 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -350 0 0 {name=MPQA l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -380 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1280 -350 0 0 {name=l62 lab=SPB}
C {lab_pin.sym} 1320 -320 0 0 {name=l63 lab=QMID}
C {lab_pin.sym} 1320 -350 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -250 0 0 {name=MPQB l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -280 0 0 {name=l65 lab=QMID}
C {lab_pin.sym} 1280 -250 0 0 {name=l66 lab=QN}
C {lab_pin.sym} 1320 -220 0 0 {name=l67 lab=Q}
C {lab_pin.sym} 1320 -250 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -150 0 0 {name=MNQA l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 0 {name=l69 lab=Q}
C {lab_pin.sym} 1280 -150 0 0 {name=l70 lab=SPB}
C {lab_pin.sym} 1320 -120 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1320 -150 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -150 0 0 {name=MNQB l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 -180 0 0 {name=l73 lab=Q}
C {lab_pin.sym} 1430 -150 0 0 {name=l74 lab=QN}
C {lab_pin.sym} 1470 -120 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1470 -150 0 0 {name=l76 lab=VSS}
T {NOR latch, QN side} 1600 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -350 0 0 {name=MPNA l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -380 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1580 -350 0 0 {name=l78 lab=SNB}
C {lab_pin.sym} 1620 -320 0 0 {name=l79 lab=QNMID}
C {lab_pin.sym} 1620 -350 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -250 0 0 {name=MPNB l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -280 0 0 {name=l81 lab=QNMID}
C {lab_pin.sym} 1580 -250 0 0 {name=l82 lab=Q}
C {lab_pin.sym} 1620 -220 0 0 {name=l83 lab=QN}
C {lab_pin.sym} 1620 -250 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -150 0 0 {name=MNNA l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -180 0 0 {name=l85 lab=QN}
C {lab_pin.sym} 1580 -150 0 0 {name=l86 lab=SNB}
C {lab_pin.sym} 1620 -120 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1620 -150 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -150 0 0 {name=MNNB l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -180 0 0 {name=l89 lab=QN}
C {lab_pin.sym} 1730 -150 0 0 {name=l90 lab=Q}
C {lab_pin.sym} 1770 -120 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1770 -150 0 0 {name=l92 lab=VSS}
T {output buffer} 1900 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -300 0 0 {name=MPOUT1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -330 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1880 -300 0 0 {name=l94 lab=Q}
C {lab_pin.sym} 1920 -270 0 0 {name=l95 lab=QBUF}
C {lab_pin.sym} 1920 -300 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -200 0 0 {name=MNOUT1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 0 {name=l97 lab=QBUF}
C {lab_pin.sym} 1880 -200 0 0 {name=l98 lab=Q}
C {lab_pin.sym} 1920 -170 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1920 -200 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=MPOUT2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 2080 -300 0 0 {name=l102 lab=QBUF}
C {lab_pin.sym} 2120 -270 0 0 {name=l103 lab=DOUT}
C {lab_pin.sym} 2120 -300 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -200 0 0 {name=MNOUT2 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 0 {name=l105 lab=DOUT}
C {lab_pin.sym} 2080 -200 0 0 {name=l106 lab=QBUF}
C {lab_pin.sym} 2120 -170 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 2120 -200 0 0 {name=l108 lab=VSS}
