v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {moolark_csa: cascoded current-reuse inverter with AC-coupled pMOS input} -160 -900 0 0 0.4 0.4 {}
T {top source, 1:10 pMOS mirror} -160 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -850 0 0 {name=Rdr w=0.5e-6 l=29.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {15k, matches the output units} 20 -910 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -880 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 0 -820 0 1 {name=l132 lab=RS}
C {sg13g2_pr/rppd.sym} 300 -850 0 0 {name=Rdt[9:0] w=0.5e-6 l=29.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {15k a unit, 60 mV; cuts the top source noise current by nearly two} 320 -910 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -880 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 300 -820 0 1 {name=l134 lab=TS[9:0]}
T {core} -160 -480 0 0 0.3 0.3 {}
T {coupling network} -160 -130 0 0 0.3 0.3 {}
T {feedback network, on its own pin FB so that a bench can open the loop} -160 220 0 0 0.3 0.3 {}
C {devices/iopin.sym} -500 -820 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 -790 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 -760 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -500 -730 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} -500 -715 0 0 {name=p15 lab=FB}
C {devices/iopin.sym} -500 -700 0 0 {name=p5 lab=VS}
C {devices/ipin.sym} -500 -670 0 0 {name=p6 lab=VDAC}
C {devices/iopin.sym} -500 -640 0 0 {name=p7 lab=IBIAS}
C {devices/ipin.sym} -500 -610 0 0 {name=p8 lab=VCASN}
C {devices/ipin.sym} -500 -580 0 0 {name=p9 lab=VCASP}
C {devices/iopin.sym} -500 -550 0 0 {name=p10 lab=IPR}
C {devices/iopin.sym} -500 -520 0 0 {name=p11 lab=VPR}
C {devices/iopin.sym} -500 -505 0 0 {name=p14 lab=IRST}
C {devices/ipin.sym} -500 -490 0 0 {name=p12 lab=CAL}
C {devices/ipin.sym} -500 -460 0 0 {name=p13 lab=CAL_N}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=Mref l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reference unit, 4 uA from the bias; L=1u for mirror accuracy} 40 -760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l1 lab=RS}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l3 lab=IBIAS}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l4 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -700 0 0 {name=Mtop[9:0] l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ten units, 40 uA; 0.13 V VSD left after degeneration} 340 -760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -730 0 1 {name=l5 lab=TS[9:0]}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l6 lab=GT}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l7 lab=VS}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l8 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 650 -700 0 0 {name=Mflt l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {filter resistor, two in series, tens of MOhm; corner under 1 kHz with Cflt} 690 -760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 670 -730 0 1 {name=l9 lab=IBIAS}
C {devices/lab_pin.sym} 630 -700 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 670 -670 0 1 {name=l11 lab=FM}
C {devices/lab_pin.sym} 670 -700 0 1 {name=l12 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 650 -550 0 0 {name=Mflt2 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 670 -580 0 1 {name=l135 lab=FM}
C {devices/lab_pin.sym} 630 -550 0 0 {name=l136 lab=VSS}
C {devices/lab_pin.sym} 670 -520 0 1 {name=l137 lab=GT}
C {devices/lab_pin.sym} 670 -550 0 1 {name=l138 lab=VDD}

C {sg13g2_pr/cap_cmim.sym} 900 -700 0 0 {name=Cflt model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
T {4 pF to VDD, which the 4 uA reference charges within the settle cycle at ss; gate-current shot noise of the top units lands here too} 920 -760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 -730 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 900 -670 0 1 {name=l14 lab=GT}

C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -700 0 0 {name=Msfn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -730 0 1 {name=l15 lab=IBIAS}
C {devices/lab_pin.sym} 1080 -700 0 0 {name=l16 lab=CAL}
C {devices/lab_pin.sym} 1120 -670 0 1 {name=l17 lab=GT}
C {devices/lab_pin.sym} 1120 -700 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -700 0 0 {name=Msfp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {filter short during cal} 1100 -760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1270 -730 0 1 {name=l19 lab=IBIAS}
C {devices/lab_pin.sym} 1230 -700 0 0 {name=l20 lab=CAL_N}
C {devices/lab_pin.sym} 1270 -670 0 1 {name=l21 lab=GT}
C {devices/lab_pin.sym} 1270 -700 0 1 {name=l22 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=Mp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pMOS input, own well at VS; minimum area, since its gate current flows through the pseudo-resistor} 40 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l23 lab=VS}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l24 lab=PG}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l25 lab=PD}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l26 lab=VS}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=Mpc l=0.3u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pMOS cascode, same well} 340 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l27 lab=PD}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l28 lab=VCP}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l29 lab=OUT}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l30 lab=VS}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=Mnc l=0.5u w=48u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nMOS cascode, near weak inversion so that 0.13 V across it is enough at ff; gate from its own reference} 640 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l31 lab=OUT}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l32 lab=VCN}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l33 lab=ND}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l34 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=Mn l=0.13u w=200u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nMOS input in weak inversion at 40 uA (IC 0.03 to 0.08). Minimum length keeps its gate near 190 fF; 2 um fingers raise VGS to 0.27 V at ff, which the cascode needs} 940 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l35 lab=ND}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l36 lab=IN}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l38 lab=VSS}

C {sg13g2_pr/cap_cmim.sym} 0 -50 0 0 {name=Cc model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
T {0.25 pF, over twenty times the pMOS gate} 20 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -80 0 1 {name=l39 lab=IN}
C {devices/lab_pin.sym} 0 -20 0 1 {name=l40 lab=PG}

C {sg13g2_pr/sg13_lv_nmos.sym} 250 -50 0 0 {name=Mpr1 l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pseudo-resistor, four nMOS in series, near 1.3 GOhm; nMOS keeps the gate bias in range at ss} 290 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 270 -80 0 1 {name=l41 lab=VDAC}
C {devices/lab_pin.sym} 230 -50 0 0 {name=l42 lab=VPR}
C {devices/lab_pin.sym} 270 -20 0 1 {name=l43 lab=PRM}
C {devices/lab_pin.sym} 270 -50 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -50 0 0 {name=Mpr2 l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -80 0 1 {name=l45 lab=PRM}
C {devices/lab_pin.sym} 430 -50 0 0 {name=l46 lab=VPR}
C {devices/lab_pin.sym} 470 -20 0 1 {name=l47 lab=PRM2}
C {devices/lab_pin.sym} 470 -50 0 1 {name=l48 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 250 100 0 0 {name=Mpr3 l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 70 0 1 {name=l95 lab=PRM2}
C {devices/lab_pin.sym} 230 100 0 0 {name=l96 lab=VPR}
C {devices/lab_pin.sym} 270 130 0 1 {name=l97 lab=PRM3}
C {devices/lab_pin.sym} 270 100 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 100 0 0 {name=Mpr4 l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 70 0 1 {name=l99 lab=PRM3}
C {devices/lab_pin.sym} 430 100 0 0 {name=l100 lab=VPR}
C {devices/lab_pin.sym} 470 130 0 1 {name=l101 lab=PG}
C {devices/lab_pin.sym} 470 100 0 1 {name=l102 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 700 -50 0 0 {name=Mprr l=5u w=43.5u ng=290 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gate replica at 15 nA, 290 fingers as narrow as one device, so R tracks UT over IPR} 740 -110 0 0 0.2 0.2 {}
T {the follower lifts the replica drain so it stays saturated} 740 -95 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -80 0 1 {name=l49 lab=IPR}
C {devices/lab_pin.sym} 680 -50 0 0 {name=l50 lab=VPR}
C {devices/lab_pin.sym} 720 -20 0 1 {name=l51 lab=VDAC}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l52 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=Mprf l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica gate follower, 100 nA from VPR} 740 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 70 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 680 100 0 0 {name=l92 lab=IPR}
C {devices/lab_pin.sym} 720 130 0 1 {name=l93 lab=VPR}
C {devices/lab_pin.sym} 720 100 0 1 {name=l94 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 950 -50 0 0 {name=Mbpn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 970 -80 0 1 {name=l53 lab=VDAC}
C {devices/lab_pin.sym} 930 -50 0 0 {name=l54 lab=CAL}
C {devices/lab_pin.sym} 970 -20 0 1 {name=l55 lab=PG}
C {devices/lab_pin.sym} 970 -50 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -50 0 0 {name=Mbpp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bypass during cal; minimum size for charge injection} 950 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 -80 0 1 {name=l57 lab=VDAC}
C {devices/lab_pin.sym} 1080 -50 0 0 {name=l58 lab=CAL_N}
C {devices/lab_pin.sym} 1120 -20 0 1 {name=l59 lab=PG}
C {devices/lab_pin.sym} 1120 -50 0 1 {name=l60 lab=VDD}

T {cascode gate filters; bias noise moves VS, and C_dec turns that into output current} -160 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mfcp l=80u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {a few MOhm, so that the cascode gate current moves it by well under 1 mV; bypassed during cal} 40 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 1 {name=l103 lab=VCASP}
C {devices/lab_pin.sym} -20 600 0 0 {name=l104 lab=VDD}
C {devices/lab_pin.sym} 20 630 0 1 {name=l105 lab=VCP}
C {devices/lab_pin.sym} 20 600 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=Ccp model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {1 pF to VDD, which the gate follows; corner near 50 kHz, and small enough to settle during cal} 220 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 570 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 200 630 0 1 {name=l108 lab=VCP}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Mbcpn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l109 lab=VCASP}
C {devices/lab_pin.sym} 380 600 0 0 {name=l110 lab=CAL}
C {devices/lab_pin.sym} 420 630 0 1 {name=l111 lab=VCP}
C {devices/lab_pin.sym} 420 600 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 600 0 0 {name=Mbcpp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bypass during cal} 400 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 570 570 0 1 {name=l113 lab=VCASP}
C {devices/lab_pin.sym} 530 600 0 0 {name=l114 lab=CAL_N}
C {devices/lab_pin.sym} 570 630 0 1 {name=l115 lab=VCP}
C {devices/lab_pin.sym} 570 600 0 1 {name=l116 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=Mfcn l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Half the pMOS filter. Its own gate leaks nanoamps into VCN at ff, and the offset that builds up after the bypass opens grows with the square of its length. The input feels VCN through its drain (DIBL), so a long one delays the baseline after DONE} 840 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 570 0 1 {name=l117 lab=VCASN}
C {devices/lab_pin.sym} 780 600 0 0 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 820 630 0 1 {name=l119 lab=VCN}
C {devices/lab_pin.sym} 820 600 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=Ccn model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {2 pF, which keeps the corner of the longer filter and halves its kT/C} 1020 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 570 0 1 {name=l121 lab=VCN}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=Mbcnn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l123 lab=VCASN}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l124 lab=CAL}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l125 lab=VCN}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 600 0 0 {name=Mbcnp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bypass during cal} 1200 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1370 570 0 1 {name=l127 lab=VCASN}
C {devices/lab_pin.sym} 1330 600 0 0 {name=l128 lab=CAL_N}
C {devices/lab_pin.sym} 1370 630 0 1 {name=l129 lab=VCN}
C {devices/lab_pin.sym} 1370 600 0 1 {name=l130 lab=VDD}

C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=Cf model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
T {50 fF feedback} 20 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 270 0 1 {name=l61 lab=FB}
C {devices/lab_pin.sym} 0 330 0 1 {name=l62 lab=IN}

C {sg13g2_pr/sg13_lv_pmos.sym} 250 300 0 0 {name=Mrst l=2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Reset, well at OUT. It carries the 100 pA leakage and the input's gate current at 5 to 8 mV, and saturates at 0.37 to 0.71 nA, which sets the return after a hit. A higher saturation current returns faster but adds linear-region noise} 290 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 270 270 0 1 {name=l63 lab=FB}
C {devices/lab_pin.sym} 230 300 0 0 {name=l64 lab=IRST}
C {devices/lab_pin.sym} 270 330 0 1 {name=l65 lab=IN}
C {devices/lab_pin.sym} 270 300 0 1 {name=l66 lab=FB}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=Mrr l=2u w=80u ng=67 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gate hold at 25 to 47 nA from the bias, 67 fingers as wide as the reset so the ratio holds; IRST stays above 0.1 V at ss} 540 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 270 0 1 {name=l67 lab=FB}
C {devices/lab_pin.sym} 480 300 0 0 {name=l68 lab=IRST}
C {devices/lab_pin.sym} 520 330 0 1 {name=l69 lab=IRST}
C {devices/lab_pin.sym} 520 300 0 1 {name=l70 lab=FB}

C {sg13g2_pr/cap_cmim.sym} 750 300 0 0 {name=Cb model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
T {100 fF bootstrap} 770 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 750 270 0 1 {name=l71 lab=FB}
C {devices/lab_pin.sym} 750 330 0 1 {name=l72 lab=IRST}

C {sg13g2_pr/sg13_lv_nmos.sym} 1150 300 0 0 {name=Mrsn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1170 270 0 1 {name=l75 lab=FB}
C {devices/lab_pin.sym} 1130 300 0 0 {name=l76 lab=CAL}
C {devices/lab_pin.sym} 1170 330 0 1 {name=l77 lab=IN}
C {devices/lab_pin.sym} 1170 300 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 300 0 0 {name=Mrsp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Cf reset during cal} 1150 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l79 lab=FB}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l80 lab=CAL_N}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l81 lab=IN}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l82 lab=VDD}

