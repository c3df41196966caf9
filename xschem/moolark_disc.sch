v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Discriminator: shaper output against VREF' - R_th (I_thr + (code - 32) I_lsb), with its own VREF buffer} -400 -1100 0 0 0.4 0.4 {}

C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -970 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -940 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -400 -910 0 0 {name=p4 lab=VREF}
C {devices/iopin.sym} -400 -880 0 0 {name=p5 lab=ITHR}
C {devices/iopin.sym} -400 -850 0 0 {name=p6 lab=IBIAS}
C {devices/ipin.sym} -400 -820 0 0 {name=p7 lab=CAL}
C {devices/ipin.sym} -400 -790 0 0 {name=p8 lab=THR0}
C {devices/ipin.sym} -400 -760 0 0 {name=p9 lab=THR1}
C {devices/ipin.sym} -400 -730 0 0 {name=p10 lab=THR2}
C {devices/ipin.sym} -400 -700 0 0 {name=p11 lab=THR3}
C {devices/ipin.sym} -400 -670 0 0 {name=p12 lab=THR4}
C {devices/ipin.sym} -400 -640 0 0 {name=p13 lab=THR5}
C {devices/opin.sym} -400 -610 0 0 {name=p14 lab=HIT}

T {controls: each switch pair gets a true and a complement from kit cells} -100 -1000 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 -900 0 0 {name=XCALB VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -40 -900 0 0 {name=l1 lab=CAL}
C {devices/lab_pin.sym} 40 -900 0 1 {name=l2 lab=cal_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 150 -900 0 0 {name=XCALN VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 110 -900 0 0 {name=l3 lab=cal_b}
C {devices/lab_pin.sym} 190 -900 0 1 {name=l4 lab=cal_n}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 -820 0 0 {name=XTB0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -40 -820 0 0 {name=l5 lab=THR0}
C {devices/lab_pin.sym} 40 -820 0 1 {name=l6 lab=thr_b0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 150 -820 0 0 {name=XTN0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 110 -820 0 0 {name=l7 lab=thr_b0}
C {devices/lab_pin.sym} 190 -820 0 1 {name=l8 lab=thr_n0}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 -760 0 0 {name=XTB1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -40 -760 0 0 {name=l9 lab=THR1}
C {devices/lab_pin.sym} 40 -760 0 1 {name=l10 lab=thr_b1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 150 -760 0 0 {name=XTN1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 110 -760 0 0 {name=l11 lab=thr_b1}
C {devices/lab_pin.sym} 190 -760 0 1 {name=l12 lab=thr_n1}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 -700 0 0 {name=XTB2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -40 -700 0 0 {name=l13 lab=THR2}
C {devices/lab_pin.sym} 40 -700 0 1 {name=l14 lab=thr_b2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 150 -700 0 0 {name=XTN2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 110 -700 0 0 {name=l15 lab=thr_b2}
C {devices/lab_pin.sym} 190 -700 0 1 {name=l16 lab=thr_n2}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 -640 0 0 {name=XTB3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -40 -640 0 0 {name=l17 lab=THR3}
C {devices/lab_pin.sym} 40 -640 0 1 {name=l18 lab=thr_b3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 150 -640 0 0 {name=XTN3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 110 -640 0 0 {name=l19 lab=thr_b3}
C {devices/lab_pin.sym} 190 -640 0 1 {name=l20 lab=thr_n3}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 -580 0 0 {name=XTB4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -40 -580 0 0 {name=l21 lab=THR4}
C {devices/lab_pin.sym} 40 -580 0 1 {name=l22 lab=thr_b4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 150 -580 0 0 {name=XTN4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 110 -580 0 0 {name=l23 lab=thr_b4}
C {devices/lab_pin.sym} 190 -580 0 1 {name=l24 lab=thr_n4}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 -520 0 0 {name=XTB5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -40 -520 0 0 {name=l25 lab=THR5}
C {devices/lab_pin.sym} 40 -520 0 1 {name=l26 lab=thr_b5}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 150 -520 0 0 {name=XTN5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 110 -520 0 0 {name=l27 lab=thr_b5}
C {devices/lab_pin.sym} 190 -520 0 1 {name=l28 lab=thr_n5}

T {output: an inverter for gain, then the kit buffer on HIT} 400 -1000 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 -900 0 0 {name=XINV VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 460 -900 0 0 {name=l29 lab=o2}
C {devices/lab_pin.sym} 540 -900 0 1 {name=l30 lab=o3}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 650 -900 0 0 {name=XHIT VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 610 -900 0 0 {name=l31 lab=o3}
C {devices/lab_pin.sym} 690 -900 0 1 {name=l32 lab=HIT}

T {bias: IBIAS into a stacked diode, so that every nMOS copy is cascoded at the diode's own VDS} -400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -300 0 0 {name=MNC[7:0] l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Cascode diode, eight of the output cascodes. The kit's nMOS current rises 20% from 0.16 to 0.5 V of VDS at these densities, so no copy is left uncascoded} -380 -370 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -380 -330 0 1 {name=l33 lab=IBIAS}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l34 lab=IBIAS}
C {devices/lab_pin.sym} -380 -270 0 1 {name=l35 lab=nb}
C {devices/lab_pin.sym} -380 -300 0 1 {name=l36 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} -150 -300 0 0 {name=MNB[7:0] l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {IBIAS diode, eight units of 62.5 nA. 32 um2 a unit: 0.7 mV sigma, 2% of current} -130 -370 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -130 -330 0 1 {name=l37 lab=nb}
C {devices/lab_pin.sym} -170 -300 0 0 {name=l38 lab=nb}
C {devices/lab_pin.sym} -130 -270 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} -130 -300 0 1 {name=l40 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=MNR l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one unit, 62.5 nA for the trim reference} 120 -370 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l41 lab=rx}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l42 lab=nb}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l44 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 350 -300 0 0 {name=MNRC l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, as MNC} 370 -370 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 370 -330 0 1 {name=l45 lab=pd}
C {devices/lab_pin.sym} 330 -300 0 0 {name=l46 lab=IBIAS}
C {devices/lab_pin.sym} 370 -270 0 1 {name=l47 lab=rx}
C {devices/lab_pin.sym} 370 -300 0 1 {name=l48 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MPD[7:0] l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Trim reference diode, eight trim units, so each unit carries 62.5/8 = 7.8 nA (I_lsb). The pedestal is four nMOS units, 32 I_lsb} 620 -370 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l50 lab=pd}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l51 lab=pd}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l52 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 850 -300 0 0 {name=MNQB l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {62.5 nA, buffer bias} 870 -370 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 870 -330 0 1 {name=l53 lab=qb}
C {devices/lab_pin.sym} 830 -300 0 0 {name=l54 lab=nb}
C {devices/lab_pin.sym} 870 -270 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 870 -300 0 1 {name=l56 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=MNQBC l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode} 1120 -370 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l57 lab=pb}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l58 lab=IBIAS}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l59 lab=qb}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l60 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -300 0 0 {name=MPB l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {buffer bias diode, the 62.5 nA unit of the buffer's tail and pull-up} 1370 -370 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1370 -330 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1330 -300 0 0 {name=l62 lab=pb}
C {devices/lab_pin.sym} 1370 -270 0 1 {name=l63 lab=pb}
C {devices/lab_pin.sym} 1370 -300 0 1 {name=l64 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=MNQC l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {62.5 nA, comparator tail bias} 1620 -370 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l65 lab=qc}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l66 lab=nb}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l68 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1850 -300 0 0 {name=MNQCC l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode} 1870 -370 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1870 -330 0 1 {name=l69 lab=pc}
C {devices/lab_pin.sym} 1830 -300 0 0 {name=l70 lab=IBIAS}
C {devices/lab_pin.sym} 1870 -270 0 1 {name=l71 lab=qc}
C {devices/lab_pin.sym} 1870 -300 0 1 {name=l72 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=MPC l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Comparator tail diode, on a line of its own: on one line with the buffer, each comparator decision moved vth by up to 1.6 mV and HIT chattered over six codes around the trip} 2120 -370 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l74 lab=pc}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l75 lab=pc}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l76 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 2350 -300 0 0 {name=MNQO l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {62.5 nA, comparator output-stage bias} 2370 -370 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2370 -330 0 1 {name=l77 lab=qo}
C {devices/lab_pin.sym} 2330 -300 0 0 {name=l78 lab=nb}
C {devices/lab_pin.sym} 2370 -270 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 2370 -300 0 1 {name=l80 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -300 0 0 {name=MNQOC l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode} 2620 -370 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2620 -330 0 1 {name=l81 lab=po}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l82 lab=IBIAS}
C {devices/lab_pin.sym} 2620 -270 0 1 {name=l83 lab=qo}
C {devices/lab_pin.sym} 2620 -300 0 1 {name=l84 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 2850 -300 0 0 {name=MPO l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Output-stage bias diode, apart from the tail: on the tail's line the swing of o2 moved the trip point by 0.5 mV for some 300 ns after each decision} 2870 -370 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2870 -330 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 2830 -300 0 0 {name=l86 lab=po}
C {devices/lab_pin.sym} 2870 -270 0 1 {name=l87 lab=po}
C {devices/lab_pin.sym} 2870 -300 0 1 {name=l88 lab=VDD}

C {sg13g2_pr/cap_cmim.sym} 3100 -300 0 0 {name=CPB model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {0.5 pF on each tail line against kicks from the drains} 3120 -370 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3100 -330 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 3100 -270 0 0 {name=l90 lab=pb}

C {sg13g2_pr/cap_cmim.sym} 3350 -300 0 0 {name=CPC model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {0.5 pF} 3370 -370 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3350 -330 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 3350 -270 0 0 {name=l92 lab=pc}

T {trim units, one instance each, binary-weighted by count} -400 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 100 0 0 {name=MU0 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Unit: 2u/4u pMOS at 7.8 nA, 0.78 mV sigma or 2.3% of its current, so the 31 to 32 step keeps 1 LSB within about 0.2 LSB sigma. pMOS for its match and its low VDS dependence} -380 30 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -380 70 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} -420 100 0 0 {name=l94 lab=pd}
C {devices/lab_pin.sym} -380 130 0 1 {name=l95 lab=du0}
C {devices/lab_pin.sym} -380 100 0 1 {name=l96 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} -150 100 0 0 {name=MU1[1:0] l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 units} -130 30 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -130 70 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} -170 100 0 0 {name=l98 lab=pd}
C {devices/lab_pin.sym} -130 130 0 1 {name=l99 lab=du1}
C {devices/lab_pin.sym} -130 100 0 1 {name=l100 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MU2[3:0] l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4 units} 120 30 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 70 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 80 100 0 0 {name=l102 lab=pd}
C {devices/lab_pin.sym} 120 130 0 1 {name=l103 lab=du2}
C {devices/lab_pin.sym} 120 100 0 1 {name=l104 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 350 100 0 0 {name=MU3[7:0] l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {8 units} 370 30 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 370 70 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 330 100 0 0 {name=l106 lab=pd}
C {devices/lab_pin.sym} 370 130 0 1 {name=l107 lab=du3}
C {devices/lab_pin.sym} 370 100 0 1 {name=l108 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MU4[15:0] l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {16 units} 620 30 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 70 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 580 100 0 0 {name=l110 lab=pd}
C {devices/lab_pin.sym} 620 130 0 1 {name=l111 lab=du4}
C {devices/lab_pin.sym} 620 100 0 1 {name=l112 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 850 100 0 0 {name=MU5[31:0] l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {32 units} 870 30 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 870 70 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 830 100 0 0 {name=l114 lab=pd}
C {devices/lab_pin.sym} 870 130 0 1 {name=l115 lab=du5}
C {devices/lab_pin.sym} 870 100 0 1 {name=l116 lab=VDD}

T {Steering: a high bit sends its units into vref_buf, through R_th, which lowers VTH; a low bit sends them to vth, where the buffer sinks them. The buffer's load is then the same at every code. Minimum-size nMOS: they pass nA at 0.6 V below their gate} -400 220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 350 0 0 {name=MSQ0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 320 0 1 {name=l117 lab=vref_buf}
C {devices/lab_pin.sym} -420 350 0 0 {name=l118 lab=thr_b0}
C {devices/lab_pin.sym} -380 380 0 1 {name=l119 lab=du0}
C {devices/lab_pin.sym} -380 350 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 350 0 0 {name=MSP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -230 320 0 1 {name=l121 lab=vth}
C {devices/lab_pin.sym} -270 350 0 0 {name=l122 lab=thr_n0}
C {devices/lab_pin.sym} -230 380 0 1 {name=l123 lab=du0}
C {devices/lab_pin.sym} -230 350 0 1 {name=l124 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} -50 350 0 0 {name=MSQ1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -30 320 0 1 {name=l125 lab=vref_buf}
C {devices/lab_pin.sym} -70 350 0 0 {name=l126 lab=thr_b1}
C {devices/lab_pin.sym} -30 380 0 1 {name=l127 lab=du1}
C {devices/lab_pin.sym} -30 350 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 350 0 0 {name=MSP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 320 0 1 {name=l129 lab=vth}
C {devices/lab_pin.sym} 80 350 0 0 {name=l130 lab=thr_n1}
C {devices/lab_pin.sym} 120 380 0 1 {name=l131 lab=du1}
C {devices/lab_pin.sym} 120 350 0 1 {name=l132 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 350 0 0 {name=MSQ2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 320 0 1 {name=l133 lab=vref_buf}
C {devices/lab_pin.sym} 280 350 0 0 {name=l134 lab=thr_b2}
C {devices/lab_pin.sym} 320 380 0 1 {name=l135 lab=du2}
C {devices/lab_pin.sym} 320 350 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 350 0 0 {name=MSP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 320 0 1 {name=l137 lab=vth}
C {devices/lab_pin.sym} 430 350 0 0 {name=l138 lab=thr_n2}
C {devices/lab_pin.sym} 470 380 0 1 {name=l139 lab=du2}
C {devices/lab_pin.sym} 470 350 0 1 {name=l140 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 650 350 0 0 {name=MSQ3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 670 320 0 1 {name=l141 lab=vref_buf}
C {devices/lab_pin.sym} 630 350 0 0 {name=l142 lab=thr_b3}
C {devices/lab_pin.sym} 670 380 0 1 {name=l143 lab=du3}
C {devices/lab_pin.sym} 670 350 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 350 0 0 {name=MSP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 320 0 1 {name=l145 lab=vth}
C {devices/lab_pin.sym} 780 350 0 0 {name=l146 lab=thr_n3}
C {devices/lab_pin.sym} 820 380 0 1 {name=l147 lab=du3}
C {devices/lab_pin.sym} 820 350 0 1 {name=l148 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1000 350 0 0 {name=MSQ4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l149 lab=vref_buf}
C {devices/lab_pin.sym} 980 350 0 0 {name=l150 lab=thr_b4}
C {devices/lab_pin.sym} 1020 380 0 1 {name=l151 lab=du4}
C {devices/lab_pin.sym} 1020 350 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 350 0 0 {name=MSP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1170 320 0 1 {name=l153 lab=vth}
C {devices/lab_pin.sym} 1130 350 0 0 {name=l154 lab=thr_n4}
C {devices/lab_pin.sym} 1170 380 0 1 {name=l155 lab=du4}
C {devices/lab_pin.sym} 1170 350 0 1 {name=l156 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1350 350 0 0 {name=MSQ5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 320 0 1 {name=l157 lab=vref_buf}
C {devices/lab_pin.sym} 1330 350 0 0 {name=l158 lab=thr_b5}
C {devices/lab_pin.sym} 1370 380 0 1 {name=l159 lab=du5}
C {devices/lab_pin.sym} 1370 350 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 350 0 0 {name=MSP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 320 0 1 {name=l161 lab=vth}
C {devices/lab_pin.sym} 1480 350 0 0 {name=l162 lab=thr_n5}
C {devices/lab_pin.sym} 1520 380 0 1 {name=l163 lab=du5}
C {devices/lab_pin.sym} 1520 350 0 1 {name=l164 lab=VSS}

T {threshold: the buffer holds vref_buf at VREF, and every current into vref_buf leaves through R_th into vth} -400 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 650 0 0 {name=MNP[3:0] l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Pedestal, four units, 250 nA = 32 I_lsb out of vref_buf, so code 32 leaves no trim current in R_th} -380 580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -380 620 0 1 {name=l165 lab=px}
C {devices/lab_pin.sym} -420 650 0 0 {name=l166 lab=nb}
C {devices/lab_pin.sym} -380 680 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} -380 650 0 1 {name=l168 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} -150 650 0 0 {name=MNPC[3:0] l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascodes} -130 580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -130 620 0 1 {name=l169 lab=vref_buf}
C {devices/lab_pin.sym} -170 650 0 0 {name=l170 lab=IBIAS}
C {devices/lab_pin.sym} -130 680 0 1 {name=l171 lab=px}
C {devices/lab_pin.sym} -130 650 0 1 {name=l172 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 650 0 0 {name=MTQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ITHR through R_th once CAL is low. 1 um wide for up to 1.3 uA at 5 fC} 120 580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 620 0 1 {name=l173 lab=vref_buf}
C {devices/lab_pin.sym} 80 650 0 0 {name=l174 lab=cal_n}
C {devices/lab_pin.sym} 120 680 0 1 {name=l175 lab=ITHR}
C {devices/lab_pin.sym} 120 650 0 1 {name=l176 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 350 650 0 0 {name=MTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {During CAL, ITHR goes straight to vth, so the buffer carries the same current before and after release} 370 580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 370 620 0 1 {name=l177 lab=vth}
C {devices/lab_pin.sym} 330 650 0 0 {name=l178 lab=cal_b}
C {devices/lab_pin.sym} 370 680 0 1 {name=l179 lab=ITHR}
C {devices/lab_pin.sym} 370 650 0 1 {name=l180 lab=VSS}

C {sg13g2_pr/rppd.sym} 600 650 0 0 {name=RTH w=0.5e-6 l=121.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R_th, 62.5 kOhm: 1 fC (16 mV) at 254 nA and 0.49 mV steps at 7.8 nA. Much larger would put ITHR below what a source of 10 MOhm alone carries} 620 580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 600 620 0 0 {name=l181 lab=vref_buf}
C {devices/lab_pin.sym} 600 680 0 0 {name=l182 lab=vth}

T {VREF buffer: two stages, so that the 0.3 to 1.5 uA it sinks at vth move vref_buf by microvolts} -400 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1050 0 0 {name=MBT[3:0] l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail, 250 nA} -380 980 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -380 1020 0 1 {name=l183 lab=VDD}
C {devices/lab_pin.sym} -420 1050 0 0 {name=l184 lab=pb}
C {devices/lab_pin.sym} -380 1080 0 1 {name=l185 lab=tb}
C {devices/lab_pin.sym} -380 1050 0 1 {name=l186 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} -150 1050 0 0 {name=MBI1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Input on VREF, a gate only. 8 um2 for 0.8 mV sigma, with under 2 pA of gate current into VREF at ff. Well tied to the tail for headroom at 1.06 V} -130 980 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -130 1020 0 1 {name=l187 lab=tb}
C {devices/lab_pin.sym} -170 1050 0 0 {name=l188 lab=VREF}
C {devices/lab_pin.sym} -130 1080 0 1 {name=l189 lab=ba}
C {devices/lab_pin.sym} -130 1050 0 1 {name=l190 lab=tb}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 1050 0 0 {name=MBI2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {feedback input, as MBI1} 120 980 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 1020 0 1 {name=l191 lab=tb}
C {devices/lab_pin.sym} 80 1050 0 0 {name=l192 lab=vref_buf}
C {devices/lab_pin.sym} 120 1080 0 1 {name=l193 lab=bd}
C {devices/lab_pin.sym} 120 1050 0 1 {name=l194 lab=tb}

C {sg13g2_pr/sg13_lv_nmos.sym} 350 1050 0 0 {name=MBL2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror diode, 16 um2 and near moderate inversion, so its mismatch adds about 0.6 mV} 370 980 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 370 1020 0 1 {name=l195 lab=bd}
C {devices/lab_pin.sym} 330 1050 0 0 {name=l196 lab=bd}
C {devices/lab_pin.sym} 370 1080 0 1 {name=l197 lab=VSS}
C {devices/lab_pin.sym} 370 1050 0 1 {name=l198 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 1050 0 0 {name=MBL1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror output, as MBL2} 620 980 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 1020 0 1 {name=l199 lab=ba}
C {devices/lab_pin.sym} 580 1050 0 0 {name=l200 lab=bd}
C {devices/lab_pin.sym} 620 1080 0 1 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 620 1050 0 1 {name=l202 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 850 1050 0 0 {name=MBO l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Output sink. vth only ever takes current in (ITHR, the trim units and the pull-up), so a sink with a small pull-up is the whole output stage} 870 980 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 870 1020 0 1 {name=l203 lab=vth}
C {devices/lab_pin.sym} 830 1050 0 0 {name=l204 lab=ba}
C {devices/lab_pin.sym} 870 1080 0 1 {name=l205 lab=VSS}
C {devices/lab_pin.sym} 870 1050 0 1 {name=l206 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1050 0 0 {name=MBP l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-up, 62.5 nA, keeps the sink on at ITHR = 0} 1120 980 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1120 1020 0 1 {name=l207 lab=VDD}
C {devices/lab_pin.sym} 1080 1050 0 0 {name=l208 lab=pb}
C {devices/lab_pin.sym} 1120 1080 0 1 {name=l209 lab=vth}
C {devices/lab_pin.sym} 1120 1050 0 1 {name=l210 lab=VDD}

C {sg13g2_pr/cap_cmim.sym} 1350 1050 0 0 {name=CC model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
T {Miller capacitor, 0.39 pF. At 0.2 pF the 16 mV step at CAL release rang by 2.4 mV} 1370 980 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1350 1020 0 0 {name=l211 lab=ba}
C {devices/lab_pin.sym} 1350 1080 0 0 {name=l212 lab=bz}

C {sg13g2_pr/rppd.sym} 1600 1050 0 0 {name=RZ w=0.5e-6 l=214e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {110 kOhm, about 1/gm of the sink at its least current, to keep the compensation zero out of the right half-plane} 1620 980 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 1020 0 0 {name=l213 lab=bz}
C {devices/lab_pin.sym} 1600 1080 0 0 {name=l214 lab=vth}

T {comparator: pMOS pair, mirror and one gain stage; no positive feedback, so no hysteresis} -400 1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1450 0 0 {name=MCT[11:0] l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail, 750 nA: it sets how fast o1 leaves a large overdrive, and with it the decision time} -380 1380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -380 1420 0 1 {name=l215 lab=VDD}
C {devices/lab_pin.sym} -420 1450 0 0 {name=l216 lab=pc}
C {devices/lab_pin.sym} -380 1480 0 1 {name=l217 lab=tc}
C {devices/lab_pin.sym} -380 1450 0 1 {name=l218 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} -150 1450 0 0 {name=MCI1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Input on OUT. The swinging drain is on this side, where the shaper's 2 pF takes the kick and vth does not} -130 1380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -130 1420 0 1 {name=l219 lab=tc}
C {devices/lab_pin.sym} -170 1450 0 0 {name=l220 lab=OUT}
C {devices/lab_pin.sym} -130 1480 0 1 {name=l221 lab=o1}
C {devices/lab_pin.sym} -130 1450 0 1 {name=l222 lab=tc}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 1450 0 0 {name=MCI2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input on vth, into the diode} 120 1380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 1420 0 1 {name=l223 lab=tc}
C {devices/lab_pin.sym} 80 1450 0 0 {name=l224 lab=vth}
C {devices/lab_pin.sym} 120 1480 0 1 {name=l225 lab=c1}
C {devices/lab_pin.sym} 120 1450 0 1 {name=l226 lab=tc}

C {sg13g2_pr/sg13_lv_nmos.sym} 350 1450 0 0 {name=MCL1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror diode, as in the buffer} 370 1380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 370 1420 0 1 {name=l227 lab=c1}
C {devices/lab_pin.sym} 330 1450 0 0 {name=l228 lab=c1}
C {devices/lab_pin.sym} 370 1480 0 1 {name=l229 lab=VSS}
C {devices/lab_pin.sym} 370 1450 0 1 {name=l230 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 1450 0 0 {name=MCL2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror output} 620 1380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 1420 0 1 {name=l231 lab=o1}
C {devices/lab_pin.sym} 580 1450 0 0 {name=l232 lab=c1}
C {devices/lab_pin.sym} 620 1480 0 1 {name=l233 lab=VSS}
C {devices/lab_pin.sym} 620 1450 0 1 {name=l234 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 850 1450 0 0 {name=MCK l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Clamp: o1 stops about 0.25 V above c1 instead of near the tail, so it comes back from a 16 LSB overdrive faster. Nearly off at the trip point} 870 1380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 870 1420 0 1 {name=l235 lab=o1}
C {devices/lab_pin.sym} 830 1450 0 0 {name=l236 lab=o1}
C {devices/lab_pin.sym} 870 1480 0 1 {name=l237 lab=c1}
C {devices/lab_pin.sym} 870 1450 0 1 {name=l238 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1450 0 0 {name=MCO l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Second stage, small, because its gate and Miller load on o1 set the decision time. Its offset is divided by the first stage's gain of about 50} 1120 1380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1120 1420 0 1 {name=l239 lab=o2}
C {devices/lab_pin.sym} 1080 1450 0 0 {name=l240 lab=o1}
C {devices/lab_pin.sym} 1120 1480 0 1 {name=l241 lab=VSS}
C {devices/lab_pin.sym} 1120 1450 0 1 {name=l242 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1350 1450 0 0 {name=MCP l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load, about 250 nA; short, so that its drain adds little to o2} 1370 1380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1370 1420 0 1 {name=l243 lab=VDD}
C {devices/lab_pin.sym} 1330 1450 0 0 {name=l244 lab=po}
C {devices/lab_pin.sym} 1370 1480 0 1 {name=l245 lab=o2}
C {devices/lab_pin.sym} 1370 1450 0 1 {name=l246 lab=VDD}

T {wire loads} -400 1700 0 0 0.3 0.3 {}
C {devices/capa.sym} -400 1800 0 0 {name=Cw1 value=15f m=1}
T {wire-load estimate, vth runs to 6 switches, ITHR, R_th and the comparator} -380 1750 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -400 1770 0 0 {name=l247 lab=vth}
C {devices/lab_pin.sym} -400 1830 0 0 {name=l248 lab=VSS}
C {devices/capa.sym} -150 1800 0 0 {name=Cw2 value=10f m=1}
T {wire-load estimate} -130 1750 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -150 1770 0 0 {name=l249 lab=vref_buf}
C {devices/lab_pin.sym} -150 1830 0 0 {name=l250 lab=VSS}
C {devices/capa.sym} 100 1800 0 0 {name=Cw3 value=10f m=1}
T {wire-load estimate, 71 unit gates} 120 1750 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 100 1770 0 0 {name=l251 lab=pd}
C {devices/lab_pin.sym} 100 1830 0 0 {name=l252 lab=VSS}
C {devices/capa.sym} 350 1800 0 0 {name=Cw4 value=10f m=1}
T {wire-load estimate} 370 1750 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 350 1770 0 0 {name=l253 lab=nb}
C {devices/lab_pin.sym} 350 1830 0 0 {name=l254 lab=VSS}
C {devices/capa.sym} 600 1800 0 0 {name=Cw5 value=5f m=1}
T {wire-load estimate} 620 1750 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 600 1770 0 0 {name=l255 lab=ba}
C {devices/lab_pin.sym} 600 1830 0 0 {name=l256 lab=VSS}
C {devices/capa.sym} 850 1800 0 0 {name=Cw6 value=5f m=1}
T {wire-load estimate} 870 1750 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 850 1770 0 0 {name=l257 lab=o1}
C {devices/lab_pin.sym} 850 1830 0 0 {name=l258 lab=VSS}
C {devices/capa.sym} 1100 1800 0 0 {name=Cw7 value=5f m=1}
T {wire-load estimate} 1120 1750 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1100 1770 0 0 {name=l259 lab=o2}
C {devices/lab_pin.sym} 1100 1830 0 0 {name=l260 lab=VSS}
C {devices/capa.sym} 1350 1800 0 0 {name=Cw8 value=5f m=1}
T {wire-load estimate} 1370 1750 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1350 1770 0 0 {name=l261 lab=c1}
C {devices/lab_pin.sym} 1350 1830 0 0 {name=l262 lab=VSS}
C {devices/capa.sym} 1600 1800 0 0 {name=Cw9 value=5f m=1}
T {wire-load estimate} 1620 1750 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 1770 0 0 {name=l263 lab=tc}
C {devices/lab_pin.sym} 1600 1830 0 0 {name=l264 lab=VSS}
C {devices/capa.sym} 1850 1800 0 0 {name=Cw10 value=5f m=1}
T {wire-load estimate} 1870 1750 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1850 1770 0 0 {name=l265 lab=tb}
C {devices/lab_pin.sym} 1850 1830 0 0 {name=l266 lab=VSS}
C {devices/capa.sym} 2100 1800 0 0 {name=Cw11 value=5f m=1}
T {wire-load estimate} 2120 1750 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2100 1770 0 0 {name=l267 lab=cal_b}
C {devices/lab_pin.sym} 2100 1830 0 0 {name=l268 lab=VSS}
C {devices/capa.sym} 2350 1800 0 0 {name=Cw12 value=5f m=1}
T {wire-load estimate} 2370 1750 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2350 1770 0 0 {name=l269 lab=cal_n}
C {devices/lab_pin.sym} 2350 1830 0 0 {name=l270 lab=VSS}
C {devices/capa.sym} 2600 1800 0 0 {name=Cw13 value=5f m=1}
T {wire-load estimate} 2620 1750 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2600 1770 0 0 {name=l271 lab=ITHR}
C {devices/lab_pin.sym} 2600 1830 0 0 {name=l272 lab=VSS}
