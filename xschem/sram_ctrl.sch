v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
sram_ctrl.sch  Input registers and access timing
============================================================} 0 -1400 0 0 0.4 0.4 {}
C {ipin.sym} -1400 -1300 0 0 {name=p1 lab=CLK}
C {ipin.sym} -1400 -1270 0 0 {name=p2 lab=CE}
C {ipin.sym} -1400 -1240 0 0 {name=p3 lab=WE}
C {ipin.sym} -1400 -1210 0 0 {name=p4 lab=A0}
C {ipin.sym} -1400 -1180 0 0 {name=p5 lab=A1}
C {ipin.sym} -1400 -1150 0 0 {name=p6 lab=A2}
C {ipin.sym} -1400 -1120 0 0 {name=p7 lab=A3}
C {ipin.sym} -1400 -1090 0 0 {name=p8 lab=A4}
C {ipin.sym} -1400 -1060 0 0 {name=p9 lab=A5}
C {ipin.sym} -1400 -1030 0 0 {name=p10 lab=DIN0}
C {ipin.sym} -1400 -1000 0 0 {name=p11 lab=DIN1}
C {ipin.sym} -1400 -970 0 0 {name=p12 lab=DIN2}
C {ipin.sym} -1400 -940 0 0 {name=p13 lab=DIN3}
C {ipin.sym} -1400 -910 0 0 {name=p14 lab=SLEEP}
C {ipin.sym} -1400 -880 0 0 {name=p15 lab=PRECHARGE}
C {opin.sym} -1400 -850 0 0 {name=p16 lab=RA0}
C {opin.sym} -1400 -820 0 0 {name=p17 lab=RA1}
C {opin.sym} -1400 -790 0 0 {name=p18 lab=RA2}
C {opin.sym} -1400 -760 0 0 {name=p19 lab=RA3}
C {opin.sym} -1400 -730 0 0 {name=p20 lab=SEL0}
C {opin.sym} -1400 -700 0 0 {name=p21 lab=SEL1}
C {opin.sym} -1400 -670 0 0 {name=p22 lab=SEL2}
C {opin.sym} -1400 -640 0 0 {name=p23 lab=SEL3}
C {opin.sym} -1400 -610 0 0 {name=p24 lab=SEL_N0}
C {opin.sym} -1400 -580 0 0 {name=p25 lab=SEL_N1}
C {opin.sym} -1400 -550 0 0 {name=p26 lab=SEL_N2}
C {opin.sym} -1400 -520 0 0 {name=p27 lab=SEL_N3}
C {opin.sym} -1400 -490 0 0 {name=p28 lab=WLEN}
C {opin.sym} -1400 -460 0 0 {name=p29 lab=PRE_N}
C {opin.sym} -1400 -430 0 0 {name=p30 lab=SAE}
C {opin.sym} -1400 -400 0 0 {name=p31 lab=WEN}
C {opin.sym} -1400 -370 0 0 {name=p32 lab=D0}
C {opin.sym} -1400 -340 0 0 {name=p33 lab=D1}
C {opin.sym} -1400 -310 0 0 {name=p34 lab=D2}
C {opin.sym} -1400 -280 0 0 {name=p35 lab=D3}
C {iopin.sym} -1400 -250 0 0 {name=p36 lab=VDD}
C {iopin.sym} -1400 -220 0 0 {name=p37 lab=VSS}
T {XCKBUF buf_4: eleven register clocks, the precharge gate and the word-line delay} -900 -1340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} -800 -1280 0 0 {name=XCKBUF VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -840 -1280 0 1 {name=l1 lab=CLK}
C {lab_pin.sym} -760 -1280 0 0 {name=l2 lab=CKB}
T {XREG* dfrbp_1: reset tied off except on XREGCE, the macro is idle under SLEEP until the first access} -900 -1200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -800 -1120 0 0 {name=XREGA0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -890 -1140 0 1 {name=l3 lab=CKB}
C {lab_pin.sym} -890 -1120 0 1 {name=l4 lab=A0}
C {lab_pin.sym} -890 -1100 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -710 -1140 0 0 {name=l6 lab=A_Q0}
C {lab_pin.sym} -710 -1120 0 0 {name=l7 lab=A_QN0}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -800 -1020 0 0 {name=XREGA1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -890 -1040 0 1 {name=l8 lab=CKB}
C {lab_pin.sym} -890 -1020 0 1 {name=l9 lab=A1}
C {lab_pin.sym} -890 -1000 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -710 -1040 0 0 {name=l11 lab=A_Q1}
C {lab_pin.sym} -710 -1020 0 0 {name=l12 lab=A_QN1}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -800 -920 0 0 {name=XREGA2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -890 -940 0 1 {name=l13 lab=CKB}
C {lab_pin.sym} -890 -920 0 1 {name=l14 lab=A2}
C {lab_pin.sym} -890 -900 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} -710 -940 0 0 {name=l16 lab=RA0}
C {lab_pin.sym} -710 -920 0 0 {name=l17 lab=RA_N0}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -800 -820 0 0 {name=XREGA3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -890 -840 0 1 {name=l18 lab=CKB}
C {lab_pin.sym} -890 -820 0 1 {name=l19 lab=A3}
C {lab_pin.sym} -890 -800 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} -710 -840 0 0 {name=l21 lab=RA1}
C {lab_pin.sym} -710 -820 0 0 {name=l22 lab=RA_N1}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -800 -720 0 0 {name=XREGA4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -890 -740 0 1 {name=l23 lab=CKB}
C {lab_pin.sym} -890 -720 0 1 {name=l24 lab=A4}
C {lab_pin.sym} -890 -700 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -710 -740 0 0 {name=l26 lab=RA2}
C {lab_pin.sym} -710 -720 0 0 {name=l27 lab=RA_N2}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -800 -620 0 0 {name=XREGA5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -890 -640 0 1 {name=l28 lab=CKB}
C {lab_pin.sym} -890 -620 0 1 {name=l29 lab=A5}
C {lab_pin.sym} -890 -600 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} -710 -640 0 0 {name=l31 lab=RA3}
C {lab_pin.sym} -710 -620 0 0 {name=l32 lab=RA_N3}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -800 -520 0 0 {name=XREGCE VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -890 -540 0 1 {name=l33 lab=CLK}
C {lab_pin.sym} -890 -520 0 1 {name=l34 lab=CE}
C {lab_pin.sym} -890 -500 0 1 {name=l35 lab=SLEEP_N}
C {lab_pin.sym} -710 -540 0 0 {name=l36 lab=CE_Q}
C {lab_pin.sym} -710 -520 0 0 {name=l37 lab=CE_QN}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -800 -420 0 0 {name=XREGWE VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -890 -440 0 1 {name=l38 lab=CKB}
C {lab_pin.sym} -890 -420 0 1 {name=l39 lab=WE}
C {lab_pin.sym} -890 -400 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} -710 -440 0 0 {name=l41 lab=WE_Q}
C {lab_pin.sym} -710 -420 0 0 {name=l42 lab=WE_QN}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -800 -320 0 0 {name=XREGD0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -890 -340 0 1 {name=l43 lab=CKB}
C {lab_pin.sym} -890 -320 0 1 {name=l44 lab=DIN0}
C {lab_pin.sym} -890 -300 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} -710 -340 0 0 {name=l46 lab=D0}
C {lab_pin.sym} -710 -320 0 0 {name=l47 lab=D_N0}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -800 -220 0 0 {name=XREGD1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -890 -240 0 1 {name=l48 lab=CKB}
C {lab_pin.sym} -890 -220 0 1 {name=l49 lab=DIN1}
C {lab_pin.sym} -890 -200 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} -710 -240 0 0 {name=l51 lab=D1}
C {lab_pin.sym} -710 -220 0 0 {name=l52 lab=D_N1}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -800 -120 0 0 {name=XREGD2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -890 -140 0 1 {name=l53 lab=CKB}
C {lab_pin.sym} -890 -120 0 1 {name=l54 lab=DIN2}
C {lab_pin.sym} -890 -100 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} -710 -140 0 0 {name=l56 lab=D2}
C {lab_pin.sym} -710 -120 0 0 {name=l57 lab=D_N2}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -800 -20 0 0 {name=XREGD3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -890 -40 0 1 {name=l58 lab=CKB}
C {lab_pin.sym} -890 -20 0 1 {name=l59 lab=DIN3}
C {lab_pin.sym} -890 0 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} -710 -40 0 0 {name=l61 lab=D3}
C {lab_pin.sym} -710 -20 0 0 {name=l62 lab=D_N3}
T {XSEL*/XSELN* and2_1, nand2_1: eight mux gates and 4 fF of wire each, straight off the registers so SEL and SEL_N switch together} -300 -1340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} -200 -1260 0 0 {name=XSEL0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -260 -1280 0 1 {name=l63 lab=A_QN1}
C {lab_pin.sym} -260 -1240 0 1 {name=l64 lab=A_QN0}
C {lab_pin.sym} -140 -1260 0 0 {name=l65 lab=SEL0}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -200 -1160 0 0 {name=XSELN0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -260 -1180 0 1 {name=l66 lab=A_QN1}
C {lab_pin.sym} -260 -1140 0 1 {name=l67 lab=A_QN0}
C {lab_pin.sym} -140 -1160 0 0 {name=l68 lab=SEL_N0}
C {sg13g2_stdcells/sg13g2_and2_1.sym} -200 -1060 0 0 {name=XSEL1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -260 -1080 0 1 {name=l69 lab=A_QN1}
C {lab_pin.sym} -260 -1040 0 1 {name=l70 lab=A_Q0}
C {lab_pin.sym} -140 -1060 0 0 {name=l71 lab=SEL1}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -200 -960 0 0 {name=XSELN1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -260 -980 0 1 {name=l72 lab=A_QN1}
C {lab_pin.sym} -260 -940 0 1 {name=l73 lab=A_Q0}
C {lab_pin.sym} -140 -960 0 0 {name=l74 lab=SEL_N1}
C {sg13g2_stdcells/sg13g2_and2_1.sym} -200 -860 0 0 {name=XSEL2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -260 -880 0 1 {name=l75 lab=A_Q1}
C {lab_pin.sym} -260 -840 0 1 {name=l76 lab=A_QN0}
C {lab_pin.sym} -140 -860 0 0 {name=l77 lab=SEL2}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -200 -760 0 0 {name=XSELN2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -260 -780 0 1 {name=l78 lab=A_Q1}
C {lab_pin.sym} -260 -740 0 1 {name=l79 lab=A_QN0}
C {lab_pin.sym} -140 -760 0 0 {name=l80 lab=SEL_N2}
C {sg13g2_stdcells/sg13g2_and2_1.sym} -200 -660 0 0 {name=XSEL3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -260 -680 0 1 {name=l81 lab=A_Q1}
C {lab_pin.sym} -260 -640 0 1 {name=l82 lab=A_Q0}
C {lab_pin.sym} -140 -660 0 0 {name=l83 lab=SEL3}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -200 -560 0 0 {name=XSELN3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -260 -580 0 1 {name=l84 lab=A_Q1}
C {lab_pin.sym} -260 -540 0 1 {name=l85 lab=A_Q0}
C {lab_pin.sym} -140 -560 0 0 {name=l86 lab=SEL_N3}
T {XSLEEPINV: SLEEP resets the CE register, so the word lines, SAE and WEN stay low whatever CE was} 300 -1340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 -1280 0 0 {name=XSLEEPINV VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 -1280 0 1 {name=l87 lab=SLEEP}
C {lab_pin.sym} 440 -1280 0 0 {name=l88 lab=SLEEP_N}
T {XREGCE takes CLK ahead of XCKBUF, so CE_Q settles 40 to 110 ps before CKD rises at the five corners: a read after an idle cycle starts as early as any other, and WLEN cannot pulse on the edge at which CE falls} 300 -1220 0 0 0.2 0.2 {}
T {XWLDLY dlygate4sd1_1: holds WLEN back past clock-to-Q and the predecode, so no old row glitches} 300 -1080 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 400 -1020 0 0 {name=XWLDLY VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 -1020 0 1 {name=l92 lab=CKB}
C {lab_pin.sym} 440 -1020 0 0 {name=l93 lab=CKD}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 -920 0 0 {name=XWLNAND VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 340 -940 0 1 {name=l94 lab=CKD}
C {lab_pin.sym} 340 -900 0 1 {name=l95 lab=CE_Q}
C {lab_pin.sym} 460 -920 0 0 {name=l96 lab=WLEN_N}
T {XWLENDRV inv_2: 16 decoder gates plus 6 fF of wire} 300 -860 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 400 -820 0 0 {name=XWLENDRV VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 -820 0 1 {name=l97 lab=WLEN_N}
C {lab_pin.sym} 440 -820 0 0 {name=l98 lab=WLEN}
T {XPREOR, XPRENAND: precharge off from the rising clock until WLEN falls, forced on by PRECHARGE} 300 -740 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 -680 0 0 {name=XPRECHINV VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 -680 0 1 {name=l99 lab=PRECHARGE}
C {lab_pin.sym} 440 -680 0 0 {name=l100 lab=PRECHARGE_N}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 400 -580 0 0 {name=XPREOR VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 340 -600 0 1 {name=l101 lab=CKB}
C {lab_pin.sym} 340 -560 0 1 {name=l102 lab=WLEN}
C {lab_pin.sym} 460 -580 0 0 {name=l103 lab=PRE_EN}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 -480 0 0 {name=XPRENAND VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 340 -500 0 1 {name=l104 lab=PRE_EN}
C {lab_pin.sym} 340 -460 0 1 {name=l105 lab=PRECHARGE_N}
C {lab_pin.sym} 460 -480 0 0 {name=l106 lab=PRE_B}
T {XPREDRV inv_4: 48 precharge gates across 16 columns, about 25 fF with the wire} 300 -420 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 400 -380 0 0 {name=XPREDRV VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 -380 0 1 {name=l107 lab=PRE_B}
C {lab_pin.sym} 440 -380 0 0 {name=l108 lab=PRE_N}
T {XWENNAND, XWENDRV inv_2: eight driver stack gates of 1.0 um} 900 -1340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1000 -1280 0 0 {name=XWENNAND VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 940 -1300 0 1 {name=l109 lab=WLEN}
C {lab_pin.sym} 940 -1260 0 1 {name=l110 lab=WE_Q}
C {lab_pin.sym} 1060 -1280 0 0 {name=l111 lab=WEN_N}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1000 -1180 0 0 {name=XWENDRV VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 960 -1180 0 1 {name=l112 lab=WEN_N}
C {lab_pin.sym} 1040 -1180 0 0 {name=l113 lab=WEN}
T {XSAEREP nand3_1 + inv_4 into 12 fF: a copy of one word-line driver and its load, so SAE tracks the row path} 900 -1080 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1000 -1000 0 0 {name=XSAEREP VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 940 -1040 0 1 {name=l114 lab=WLEN}
C {lab_pin.sym} 940 -1000 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 940 -960 0 1 {name=l116 lab=VDD}
C {lab_pin.sym} 1060 -1000 0 0 {name=l117 lab=REP_N}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1000 -880 0 0 {name=XSAEREPDRV VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 960 -880 0 1 {name=l118 lab=REP_N}
C {lab_pin.sym} 1040 -880 0 0 {name=l119 lab=REP_WL}
C {sg13g2_pr/cap_cpara.sym} 1150 -880 0 0 {name=CREPWL model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 1150 -910 0 0 {name=l120 lab=REP_WL}
C {lab_pin.sym} 1150 -850 0 0 {name=l121 lab=VSS}
T {XSAEDLY dlygate4sd3_1: time for a 100 mV split on the data lines at ss_cold} 900 -800 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1000 -740 0 0 {name=XSAEDLY VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 960 -740 0 1 {name=l122 lab=REP_WL}
C {lab_pin.sym} 1040 -740 0 0 {name=l123 lab=SAE_D}
T {XSAENAND: SAE on reads only, and falls with WLEN to reset the latch} 900 -680 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1000 -600 0 0 {name=XSAENAND VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 940 -640 0 1 {name=l124 lab=SAE_D}
C {lab_pin.sym} 940 -600 0 1 {name=l125 lab=WLEN}
C {lab_pin.sym} 940 -560 0 1 {name=l126 lab=WE_QN}
C {lab_pin.sym} 1060 -600 0 0 {name=l127 lab=SAE_N}
T {XSAEDRV inv_4: four latch tails and sixteen reset devices} 900 -520 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1000 -480 0 0 {name=XSAEDRV VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 960 -480 0 1 {name=l128 lab=SAE_N}
C {lab_pin.sym} 1040 -480 0 0 {name=l129 lab=SAE}
T {wire loads: clock spine, precharge and sense lines across the four slices} 1500 -1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1550 -1250 0 0 {name=CCKB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1550 -1280 0 0 {name=l130 lab=CKB}
C {lab_pin.sym} 1550 -1220 0 0 {name=l131 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1650 -1250 0 0 {name=CPREN model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 1650 -1280 0 0 {name=l132 lab=PRE_N}
C {lab_pin.sym} 1650 -1220 0 0 {name=l133 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1750 -1250 0 0 {name=CSAE model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1750 -1280 0 0 {name=l134 lab=SAE}
C {lab_pin.sym} 1750 -1220 0 0 {name=l135 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1850 -1250 0 0 {name=CWEN model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1850 -1280 0 0 {name=l136 lab=WEN}
C {lab_pin.sym} 1850 -1220 0 0 {name=l137 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1950 -1250 0 0 {name=CSEL0 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1950 -1280 0 0 {name=l138 lab=SEL0}
C {lab_pin.sym} 1950 -1220 0 0 {name=l139 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2050 -1250 0 0 {name=CSEL1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2050 -1280 0 0 {name=l140 lab=SEL1}
C {lab_pin.sym} 2050 -1220 0 0 {name=l141 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2150 -1250 0 0 {name=CSEL2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2150 -1280 0 0 {name=l142 lab=SEL2}
C {lab_pin.sym} 2150 -1220 0 0 {name=l143 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2250 -1250 0 0 {name=CSEL3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2250 -1280 0 0 {name=l144 lab=SEL3}
C {lab_pin.sym} 2250 -1220 0 0 {name=l145 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2350 -1250 0 0 {name=CSELN0 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2350 -1280 0 0 {name=l146 lab=SEL_N0}
C {lab_pin.sym} 2350 -1220 0 0 {name=l147 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2450 -1250 0 0 {name=CSELN1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2450 -1280 0 0 {name=l148 lab=SEL_N1}
C {lab_pin.sym} 2450 -1220 0 0 {name=l149 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2550 -1250 0 0 {name=CSELN2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2550 -1280 0 0 {name=l150 lab=SEL_N2}
C {lab_pin.sym} 2550 -1220 0 0 {name=l151 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2650 -1250 0 0 {name=CSELN3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2650 -1280 0 0 {name=l152 lab=SEL_N3}
C {lab_pin.sym} 2650 -1220 0 0 {name=l153 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2750 -1250 0 0 {name=CD0 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2750 -1280 0 0 {name=l154 lab=D0}
C {lab_pin.sym} 2750 -1220 0 0 {name=l155 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2850 -1250 0 0 {name=CD1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2850 -1280 0 0 {name=l156 lab=D1}
C {lab_pin.sym} 2850 -1220 0 0 {name=l157 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2950 -1250 0 0 {name=CD2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2950 -1280 0 0 {name=l158 lab=D2}
C {lab_pin.sym} 2950 -1220 0 0 {name=l159 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3050 -1250 0 0 {name=CD3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 3050 -1280 0 0 {name=l160 lab=D3}
C {lab_pin.sym} 3050 -1220 0 0 {name=l161 lab=VSS}
