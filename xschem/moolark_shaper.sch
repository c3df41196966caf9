v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CR-RC shaper around a pMOS-input five-transistor OTA} -300 -300 0 0 0.4 0.4 {}

C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -170 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -140 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -300 -110 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} -300 -95 0 0 {name=p7 lab=FB}
C {devices/ipin.sym} -300 -80 0 0 {name=p5 lab=VREF}
C {devices/iopin.sym} -300 -50 0 0 {name=p6 lab=IBIAS}
C {devices/ipin.sym} -300 -20 0 0 {name=p8 lab=CAL}
C {devices/ipin.sym} -300 10 0 0 {name=p9 lab=CAL_N}

T {CR network} -20 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=252.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {130 kOhm. R1 C1 is 130 ns rather than 175 ns because the loaded OTA adds about 50 ns to the peak} 20 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=A}

C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {1.0 pF} 320 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=A}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=X}

T {feedback, on its own pin FB so that a bench can open the loop} 580 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R2A w=0.5e-6 l=507.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {522 kOhm in two halves to match R1 C1. As one 1015 um rppd it made every transient iteration five times slower at ss_1v08_0c with the extracted CSA} 620 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 lab=FB}
C {devices/lab_pin.sym} 600 30 0 0 {name=l6 lab=R2M}
C {sg13g2_pr/rppd.sym} 750 0 0 0 {name=R2B w=0.5e-6 l=507.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 750 -30 0 0 {name=l190 lab=R2M}
C {devices/lab_pin.sym} 750 30 0 0 {name=l191 lab=X}

C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C2 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
T {250 fF for a gain C1/C2 of 4.0} 920 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l7 lab=FB}
C {devices/lab_pin.sym} 900 30 0 0 {name=l8 lab=X}

T {output} 1180 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C3 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
T {1.5 pF. With the 0.5 pF next stage it narrows the OTA noise band to about 6 MHz} 1220 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l9 lab=OUT}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l10 lab=VSS}


T {feedback short while CAL is high} 1480 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Shorts R2A, R2B and C2 during calibration, so OUT holds the baseline while the CSA resets and the trim steps. Minimum size: its charge is about 1 mV at OUT and decays in R2 C2 (R2 is R2A plus R2B)} 1540 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l65 lab=FB}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l66 lab=CAL}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l67 lab=X}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l68 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pMOS half, twice the nMOS width, because X sits near mid-rail where neither half is strongly on at 1.08 V} 1840 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l69 lab=FB}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l70 lab=CAL_N}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l71 lab=X}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l72 lab=VDD}

T {OTA} -20 230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M1 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Non-inverting half. Weak inversion and wide for gm and a low VSG, which the tail needs at 1.08 V. At 20 um2 its flicker is about a tenth of the OTA noise power. Well tied to T} 40 300 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 370 0 1 {name=l13 lab=T}
C {devices/lab_pin.sym} -20 400 0 0 {name=l14 lab=VREF}
C {devices/lab_pin.sym} 20 430 0 1 {name=l15 lab=D1}
C {devices/lab_pin.sym} 20 400 0 1 {name=l16 lab=T}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M2 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverting half, as M1} 640 300 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 370 0 1 {name=l17 lab=T}
C {devices/lab_pin.sym} 580 400 0 0 {name=l18 lab=X}
C {devices/lab_pin.sym} 620 430 0 1 {name=l19 lab=OUT}
C {devices/lab_pin.sym} 620 400 0 1 {name=l20 lab=T}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mirror diode. Its gm is well below the pair's, and its 0.4 V VGS keeps OUT linear down to 0.28 V} 40 650 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 570 0 1 {name=l21 lab=D1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l22 lab=D1}
C {devices/lab_pin.sym} 20 630 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l24 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M4 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror output, as M3} 640 650 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 570 0 1 {name=l25 lab=OUT}
C {devices/lab_pin.sym} 580 600 0 0 {name=l26 lab=D1}
C {devices/lab_pin.sym} 620 630 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 620 600 0 1 {name=l28 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M5 l=2u w=104u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Tail, 13 uA. 13 fingers like M6, wide so that it still holds with 0.1 V across it} 1240 300 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l30 lab=PG}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l31 lab=T}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l32 lab=VDD}

T {bias} -20 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M7 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {IBIAS diode, 2 uA, long against DIBL} 40 950 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 870 0 1 {name=l33 lab=IBIAS}
C {devices/lab_pin.sym} -20 900 0 0 {name=l34 lab=IBIAS}
C {devices/lab_pin.sym} 20 930 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 900 0 1 {name=l36 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=M8 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of M7, 1 uA into M6} 640 950 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 870 0 1 {name=l37 lab=PB}
C {devices/lab_pin.sym} 580 900 0 0 {name=l38 lab=IBIAS}
C {devices/lab_pin.sym} 620 930 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 620 900 0 1 {name=l40 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M6 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail reference, 1 uA} 1240 950 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l42 lab=PB}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l43 lab=PB}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l44 lab=VDD}

C {sg13g2_pr/rppd.sym} 1500 900 0 0 {name=RB w=0.5e-6 l=481e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {247 kOhm. With CB it filters at 640 kHz, because the 13:1 mirror would carry the bias noise into the tail} 1520 850 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1500 870 0 0 {name=l45 lab=PB}
C {devices/lab_pin.sym} 1500 930 0 0 {name=l46 lab=PG}

C {sg13g2_pr/cap_cmim.sym} 1800 900 0 0 {name=CB model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {1.0 pF} 1820 850 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1800 870 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1800 930 0 0 {name=l48 lab=PG}

T {VREF decoupling} -20 1380 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=C4 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
T {4 pF. VREF comes from a few hundred kOhm and reaches OUT at unity below the shaper band, so we hold its noise near kT/C. More would slow VREF after enable} 20 1450 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l63 lab=VREF}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l64 lab=VSS}

T {wire loads} -20 1080 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1200 0 0 {name=Cw1 value=10f m=1}
T {wire-load estimate} 20 1150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l49 lab=X}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l50 lab=VSS}

C {devices/capa.sym} 300 1200 0 0 {name=Cw2 value=10f m=1}
T {wire-load estimate} 320 1150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l51 lab=A}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l52 lab=VSS}

C {devices/capa.sym} 600 1200 0 0 {name=Cw3 value=10f m=1}
T {wire-load estimate} 620 1150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l53 lab=T}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l54 lab=VSS}

C {devices/capa.sym} 900 1200 0 0 {name=Cw4 value=5f m=1}
T {wire-load estimate} 920 1150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 900 1170 0 0 {name=l55 lab=D1}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l56 lab=VSS}

C {devices/capa.sym} 1200 1200 0 0 {name=Cw5 value=20f m=1}
T {wire-load estimate, OTA drain to the output pin} 1220 1150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l57 lab=OUT}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l58 lab=VSS}

C {devices/capa.sym} 1500 1200 0 0 {name=Cw6 value=5f m=1}
T {wire-load estimate} 1520 1150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l59 lab=PG}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l60 lab=VSS}

C {devices/capa.sym} 1800 1200 0 0 {name=Cw7 value=10f m=1}
T {wire-load estimate} 1820 1150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1800 1170 0 0 {name=l61 lab=VREF}
C {devices/lab_pin.sym} 1800 1230 0 0 {name=l62 lab=VSS}

C {devices/capa.sym} 2100 1200 0 0 {name=Cw8 value=5f m=1}
T {wire-load estimate} 2120 1150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2100 1170 0 0 {name=l73 lab=CAL}
C {devices/lab_pin.sym} 2100 1230 0 0 {name=l74 lab=VSS}

C {devices/capa.sym} 2400 1200 0 0 {name=Cw9 value=5f m=1}
T {wire-load estimate} 2420 1150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2400 1170 0 0 {name=l75 lab=CAL_N}
C {devices/lab_pin.sym} 2400 1230 0 0 {name=l76 lab=VSS}
