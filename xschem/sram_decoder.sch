v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
sram_decoder.sch  Row decoder and word-line drivers
============================================================} 0 -900 0 0 0.4 0.4 {}
C {ipin.sym} -900 -800 0 0 {name=p1 lab=RA0}
C {ipin.sym} -900 -770 0 0 {name=p2 lab=RA1}
C {ipin.sym} -900 -740 0 0 {name=p3 lab=RA2}
C {ipin.sym} -900 -710 0 0 {name=p4 lab=RA3}
C {ipin.sym} -900 -680 0 0 {name=p5 lab=WLEN}
C {opin.sym} -900 -650 0 0 {name=p6 lab=WL0}
C {opin.sym} -900 -620 0 0 {name=p7 lab=WL1}
C {opin.sym} -900 -590 0 0 {name=p8 lab=WL2}
C {opin.sym} -900 -560 0 0 {name=p9 lab=WL3}
C {opin.sym} -900 -530 0 0 {name=p10 lab=WL4}
C {opin.sym} -900 -500 0 0 {name=p11 lab=WL5}
C {opin.sym} -900 -470 0 0 {name=p12 lab=WL6}
C {opin.sym} -900 -440 0 0 {name=p13 lab=WL7}
C {opin.sym} -900 -410 0 0 {name=p14 lab=WL8}
C {opin.sym} -900 -380 0 0 {name=p15 lab=WL9}
C {opin.sym} -900 -350 0 0 {name=p16 lab=WL10}
C {opin.sym} -900 -320 0 0 {name=p17 lab=WL11}
C {opin.sym} -900 -290 0 0 {name=p18 lab=WL12}
C {opin.sym} -900 -260 0 0 {name=p19 lab=WL13}
C {opin.sym} -900 -230 0 0 {name=p20 lab=WL14}
C {opin.sym} -900 -200 0 0 {name=p21 lab=WL15}
C {iopin.sym} -900 -170 0 0 {name=p22 lab=VDD}
C {iopin.sym} -900 -140 0 0 {name=p23 lab=VSS}
T {XRAINV0..3 inv_1: each complement drives two predecode gate inputs} -500 -860 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -800 0 0 {name=XRAINV0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -440 -800 0 1 {name=l1 lab=RA0}
C {lab_pin.sym} -360 -800 0 0 {name=l2 lab=RA_N0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -700 0 0 {name=XRAINV1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -440 -700 0 1 {name=l3 lab=RA1}
C {lab_pin.sym} -360 -700 0 0 {name=l4 lab=RA_N1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -600 0 0 {name=XRAINV2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -440 -600 0 1 {name=l5 lab=RA2}
C {lab_pin.sym} -360 -600 0 0 {name=l6 lab=RA_N2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -500 0 0 {name=XRAINV3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -440 -500 0 1 {name=l7 lab=RA3}
C {lab_pin.sym} -360 -500 0 0 {name=l8 lab=RA_N3}
T {XPRELO/XPREHI nor2_1: four word-line gate inputs each, settled before WLEN rises} -100 -860 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 -800 0 0 {name=XPRELO0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 -820 0 1 {name=l9 lab=RA1}
C {lab_pin.sym} -60 -780 0 1 {name=l10 lab=RA0}
C {lab_pin.sym} 60 -800 0 0 {name=l11 lab=PL0}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 -350 0 0 {name=XPREHI0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 -370 0 1 {name=l12 lab=RA3}
C {lab_pin.sym} -60 -330 0 1 {name=l13 lab=RA2}
C {lab_pin.sym} 60 -350 0 0 {name=l14 lab=PH0}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 -700 0 0 {name=XPRELO1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 -720 0 1 {name=l15 lab=RA1}
C {lab_pin.sym} -60 -680 0 1 {name=l16 lab=RA_N0}
C {lab_pin.sym} 60 -700 0 0 {name=l17 lab=PL1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 -250 0 0 {name=XPREHI1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 -270 0 1 {name=l18 lab=RA3}
C {lab_pin.sym} -60 -230 0 1 {name=l19 lab=RA_N2}
C {lab_pin.sym} 60 -250 0 0 {name=l20 lab=PH1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 -600 0 0 {name=XPRELO2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 -620 0 1 {name=l21 lab=RA_N1}
C {lab_pin.sym} -60 -580 0 1 {name=l22 lab=RA0}
C {lab_pin.sym} 60 -600 0 0 {name=l23 lab=PL2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 -150 0 0 {name=XPREHI2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 -170 0 1 {name=l24 lab=RA_N3}
C {lab_pin.sym} -60 -130 0 1 {name=l25 lab=RA2}
C {lab_pin.sym} 60 -150 0 0 {name=l26 lab=PH2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 -500 0 0 {name=XPRELO3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 -520 0 1 {name=l27 lab=RA_N1}
C {lab_pin.sym} -60 -480 0 1 {name=l28 lab=RA_N0}
C {lab_pin.sym} 60 -500 0 0 {name=l29 lab=PL3}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 -50 0 0 {name=XPREHI3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 -70 0 1 {name=l30 lab=RA_N3}
C {lab_pin.sym} -60 -30 0 1 {name=l31 lab=RA_N2}
C {lab_pin.sym} 60 -50 0 0 {name=l32 lab=PH3}
T {XWLNAND0..15 nand3_1: WLEN on input A, the transistor next to the output, so it arrives last and switches fastest} 300 -860 0 0 0.2 0.2 {}
T {XWLDRV0..15 inv_4: 32 access gates plus 8 fF of wire, 90% within 1.0 ns of WLEN at ss_cold} 300 -830 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 400 -800 0 0 {name=XWLNAND0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 340 -840 0 1 {name=l33 lab=WLEN}
C {lab_pin.sym} 340 -800 0 1 {name=l34 lab=PL0}
C {lab_pin.sym} 340 -760 0 1 {name=l35 lab=PH0}
C {lab_pin.sym} 460 -800 0 0 {name=l36 lab=WL_N0}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 650 -800 0 0 {name=XWLDRV0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 610 -800 0 1 {name=l37 lab=WL_N0}
C {lab_pin.sym} 690 -800 0 0 {name=l38 lab=WL0}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 400 -700 0 0 {name=XWLNAND1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 340 -740 0 1 {name=l39 lab=WLEN}
C {lab_pin.sym} 340 -700 0 1 {name=l40 lab=PL1}
C {lab_pin.sym} 340 -660 0 1 {name=l41 lab=PH0}
C {lab_pin.sym} 460 -700 0 0 {name=l42 lab=WL_N1}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 650 -700 0 0 {name=XWLDRV1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 610 -700 0 1 {name=l43 lab=WL_N1}
C {lab_pin.sym} 690 -700 0 0 {name=l44 lab=WL1}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 400 -600 0 0 {name=XWLNAND2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 340 -640 0 1 {name=l45 lab=WLEN}
C {lab_pin.sym} 340 -600 0 1 {name=l46 lab=PL2}
C {lab_pin.sym} 340 -560 0 1 {name=l47 lab=PH0}
C {lab_pin.sym} 460 -600 0 0 {name=l48 lab=WL_N2}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 650 -600 0 0 {name=XWLDRV2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 610 -600 0 1 {name=l49 lab=WL_N2}
C {lab_pin.sym} 690 -600 0 0 {name=l50 lab=WL2}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 400 -500 0 0 {name=XWLNAND3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 340 -540 0 1 {name=l51 lab=WLEN}
C {lab_pin.sym} 340 -500 0 1 {name=l52 lab=PL3}
C {lab_pin.sym} 340 -460 0 1 {name=l53 lab=PH0}
C {lab_pin.sym} 460 -500 0 0 {name=l54 lab=WL_N3}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 650 -500 0 0 {name=XWLDRV3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 610 -500 0 1 {name=l55 lab=WL_N3}
C {lab_pin.sym} 690 -500 0 0 {name=l56 lab=WL3}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 400 -400 0 0 {name=XWLNAND4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 340 -440 0 1 {name=l57 lab=WLEN}
C {lab_pin.sym} 340 -400 0 1 {name=l58 lab=PL0}
C {lab_pin.sym} 340 -360 0 1 {name=l59 lab=PH1}
C {lab_pin.sym} 460 -400 0 0 {name=l60 lab=WL_N4}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 650 -400 0 0 {name=XWLDRV4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 610 -400 0 1 {name=l61 lab=WL_N4}
C {lab_pin.sym} 690 -400 0 0 {name=l62 lab=WL4}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 400 -300 0 0 {name=XWLNAND5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 340 -340 0 1 {name=l63 lab=WLEN}
C {lab_pin.sym} 340 -300 0 1 {name=l64 lab=PL1}
C {lab_pin.sym} 340 -260 0 1 {name=l65 lab=PH1}
C {lab_pin.sym} 460 -300 0 0 {name=l66 lab=WL_N5}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 650 -300 0 0 {name=XWLDRV5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 610 -300 0 1 {name=l67 lab=WL_N5}
C {lab_pin.sym} 690 -300 0 0 {name=l68 lab=WL5}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 400 -200 0 0 {name=XWLNAND6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 340 -240 0 1 {name=l69 lab=WLEN}
C {lab_pin.sym} 340 -200 0 1 {name=l70 lab=PL2}
C {lab_pin.sym} 340 -160 0 1 {name=l71 lab=PH1}
C {lab_pin.sym} 460 -200 0 0 {name=l72 lab=WL_N6}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 650 -200 0 0 {name=XWLDRV6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 610 -200 0 1 {name=l73 lab=WL_N6}
C {lab_pin.sym} 690 -200 0 0 {name=l74 lab=WL6}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 400 -100 0 0 {name=XWLNAND7 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 340 -140 0 1 {name=l75 lab=WLEN}
C {lab_pin.sym} 340 -100 0 1 {name=l76 lab=PL3}
C {lab_pin.sym} 340 -60 0 1 {name=l77 lab=PH1}
C {lab_pin.sym} 460 -100 0 0 {name=l78 lab=WL_N7}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 650 -100 0 0 {name=XWLDRV7 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 610 -100 0 1 {name=l79 lab=WL_N7}
C {lab_pin.sym} 690 -100 0 0 {name=l80 lab=WL7}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 400 0 0 0 {name=XWLNAND8 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 340 -40 0 1 {name=l81 lab=WLEN}
C {lab_pin.sym} 340 0 0 1 {name=l82 lab=PL0}
C {lab_pin.sym} 340 40 0 1 {name=l83 lab=PH2}
C {lab_pin.sym} 460 0 0 0 {name=l84 lab=WL_N8}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 650 0 0 0 {name=XWLDRV8 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 610 0 0 1 {name=l85 lab=WL_N8}
C {lab_pin.sym} 690 0 0 0 {name=l86 lab=WL8}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 400 100 0 0 {name=XWLNAND9 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 340 60 0 1 {name=l87 lab=WLEN}
C {lab_pin.sym} 340 100 0 1 {name=l88 lab=PL1}
C {lab_pin.sym} 340 140 0 1 {name=l89 lab=PH2}
C {lab_pin.sym} 460 100 0 0 {name=l90 lab=WL_N9}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 650 100 0 0 {name=XWLDRV9 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 610 100 0 1 {name=l91 lab=WL_N9}
C {lab_pin.sym} 690 100 0 0 {name=l92 lab=WL9}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 400 200 0 0 {name=XWLNAND10 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 340 160 0 1 {name=l93 lab=WLEN}
C {lab_pin.sym} 340 200 0 1 {name=l94 lab=PL2}
C {lab_pin.sym} 340 240 0 1 {name=l95 lab=PH2}
C {lab_pin.sym} 460 200 0 0 {name=l96 lab=WL_N10}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 650 200 0 0 {name=XWLDRV10 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 610 200 0 1 {name=l97 lab=WL_N10}
C {lab_pin.sym} 690 200 0 0 {name=l98 lab=WL10}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 400 300 0 0 {name=XWLNAND11 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 340 260 0 1 {name=l99 lab=WLEN}
C {lab_pin.sym} 340 300 0 1 {name=l100 lab=PL3}
C {lab_pin.sym} 340 340 0 1 {name=l101 lab=PH2}
C {lab_pin.sym} 460 300 0 0 {name=l102 lab=WL_N11}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 650 300 0 0 {name=XWLDRV11 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 610 300 0 1 {name=l103 lab=WL_N11}
C {lab_pin.sym} 690 300 0 0 {name=l104 lab=WL11}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 400 400 0 0 {name=XWLNAND12 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 340 360 0 1 {name=l105 lab=WLEN}
C {lab_pin.sym} 340 400 0 1 {name=l106 lab=PL0}
C {lab_pin.sym} 340 440 0 1 {name=l107 lab=PH3}
C {lab_pin.sym} 460 400 0 0 {name=l108 lab=WL_N12}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 650 400 0 0 {name=XWLDRV12 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 610 400 0 1 {name=l109 lab=WL_N12}
C {lab_pin.sym} 690 400 0 0 {name=l110 lab=WL12}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 400 500 0 0 {name=XWLNAND13 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 340 460 0 1 {name=l111 lab=WLEN}
C {lab_pin.sym} 340 500 0 1 {name=l112 lab=PL1}
C {lab_pin.sym} 340 540 0 1 {name=l113 lab=PH3}
C {lab_pin.sym} 460 500 0 0 {name=l114 lab=WL_N13}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 650 500 0 0 {name=XWLDRV13 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 610 500 0 1 {name=l115 lab=WL_N13}
C {lab_pin.sym} 690 500 0 0 {name=l116 lab=WL13}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 400 600 0 0 {name=XWLNAND14 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 340 560 0 1 {name=l117 lab=WLEN}
C {lab_pin.sym} 340 600 0 1 {name=l118 lab=PL2}
C {lab_pin.sym} 340 640 0 1 {name=l119 lab=PH3}
C {lab_pin.sym} 460 600 0 0 {name=l120 lab=WL_N14}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 650 600 0 0 {name=XWLDRV14 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 610 600 0 1 {name=l121 lab=WL_N14}
C {lab_pin.sym} 690 600 0 0 {name=l122 lab=WL14}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 400 700 0 0 {name=XWLNAND15 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 340 660 0 1 {name=l123 lab=WLEN}
C {lab_pin.sym} 340 700 0 1 {name=l124 lab=PL3}
C {lab_pin.sym} 340 740 0 1 {name=l125 lab=PH3}
C {lab_pin.sym} 460 700 0 0 {name=l126 lab=WL_N15}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 650 700 0 0 {name=XWLDRV15 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 610 700 0 1 {name=l127 lab=WL_N15}
C {lab_pin.sym} 690 700 0 0 {name=l128 lab=WL15}
T {wire loads: WLEN and the low predecode lines run the 16 rows, the high lines four rows} 900 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 950 -750 0 0 {name=CWLEN model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 950 -780 0 0 {name=l129 lab=WLEN}
C {lab_pin.sym} 950 -720 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1070 -750 0 0 {name=CPL0 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1070 -780 0 0 {name=l131 lab=PL0}
C {lab_pin.sym} 1070 -720 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1070 -550 0 0 {name=CPH0 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1070 -580 0 0 {name=l133 lab=PH0}
C {lab_pin.sym} 1070 -520 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1190 -750 0 0 {name=CPL1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1190 -780 0 0 {name=l135 lab=PL1}
C {lab_pin.sym} 1190 -720 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1190 -550 0 0 {name=CPH1 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1190 -580 0 0 {name=l137 lab=PH1}
C {lab_pin.sym} 1190 -520 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1310 -750 0 0 {name=CPL2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1310 -780 0 0 {name=l139 lab=PL2}
C {lab_pin.sym} 1310 -720 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1310 -550 0 0 {name=CPH2 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1310 -580 0 0 {name=l141 lab=PH2}
C {lab_pin.sym} 1310 -520 0 0 {name=l142 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1430 -750 0 0 {name=CPL3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1430 -780 0 0 {name=l143 lab=PL3}
C {lab_pin.sym} 1430 -720 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1430 -550 0 0 {name=CPH3 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1430 -580 0 0 {name=l145 lab=PH3}
C {lab_pin.sym} 1430 -520 0 0 {name=l146 lab=VSS}
