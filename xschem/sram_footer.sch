v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sram_footer  Sleep switch and diode clamp on VGND} 0 -420 0 0 0.4 0.4 {}
T {MNSW 60/0.13 in 30 fingers: about 16 ohm at ss 1.08 V 70 C, so a row read (16 cells, about 430 uA at ss) lifts VGND by 7 mV} 0 -380 0 0 0.2 0.2 {}
T {MNCLAMP 0.15/4 diode: its channel carries 95% of the current off VGND at ss 0 C (143 mV there, 420 mV of hold margin against at most 155 mV needed); kept small so VGND rises at the hot corners} 0 -355 0 0 0.2 0.2 {}
T {wire load: VGND strap from the array to the footer, 5 fF} 0 -330 0 0 0.2 0.2 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VGND}
C {ipin.sym} -400 -470 0 0 {name=p2 lab=RELEASE}
C {iopin.sym} -400 -440 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MNSW l=0.13u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VGND}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=RELEASE}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MNCLAMP l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l5 lab=VGND}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=VGND}
C {lab_pin.sym} 320 -170 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 -200 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 -200 0 0 {name=CVGND model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l9 lab=VGND}
C {lab_pin.sym} 600 -170 0 0 {name=l10 lab=VSS}
