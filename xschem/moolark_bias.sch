v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {moolark_bias: IREF mirrors, cascode gates, pseudo-resistor and reset currents, target} -160 -1000 0 0 0.4 0.4 {}
T {nMOS bank, unit 4u/4u at 0.5 uA, long for output resistance} -160 -900 0 0 0.3 0.3 {}
T {pMOS bank, unit 2u/2u at 0.5 uA} -160 -500 0 0 0.3 0.3 {}
T {nanoamp branches} -160 -100 0 0 0.3 0.3 {}
T {voltages} -160 300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -500 -900 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 -870 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -500 -840 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -500 -810 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} -500 -780 0 0 {name=p5 lab=EN_N}
C {devices/iopin.sym} -500 -750 0 0 {name=p6 lab=IBCSA}
C {devices/opin.sym} -500 -720 0 0 {name=p7 lab=VCASN}
C {devices/opin.sym} -500 -690 0 0 {name=p8 lab=VCASP}
C {devices/iopin.sym} -500 -660 0 0 {name=p9 lab=IPR}
C {devices/iopin.sym} -500 -630 0 0 {name=p10 lab=VPR}
C {devices/iopin.sym} -500 -600 0 0 {name=p11 lab=IRST}
C {devices/iopin.sym} -500 -570 0 0 {name=p12 lab=IBSH}
C {devices/opin.sym} -500 -540 0 0 {name=p13 lab=VREF}
C {devices/iopin.sym} -500 -510 0 0 {name=p14 lab=IDAC}
C {devices/opin.sym} -500 -480 0 0 {name=p15 lab=VTARGET}
C {devices/ipin.sym} -500 -450 0 0 {name=p16 lab=CAL}
C {devices/ipin.sym} -500 -420 0 0 {name=p17 lab=CAL_N}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 -800 0 0 {name=Mnref[3:0] l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference diode, 2 uA} 40 -860 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l1 lab=IREF}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l2 lab=IREF}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l4 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 200 -800 0 0 {name=Menn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off when EN is low} 240 -860 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l5 lab=IREF}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l6 lab=EN_N}
C {devices/lab_pin.sym} 220 -770 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l8 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 -800 0 0 {name=Mncsa[7:0] l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 uA, CSA mirror reference} 440 -860 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -830 0 1 {name=l9 lab=CSC}
C {devices/lab_pin.sym} 380 -800 0 0 {name=l10 lab=IREF}
C {devices/lab_pin.sym} 420 -770 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 -800 0 1 {name=l12 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 -800 0 0 {name=Mndac[19:0] l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 uA, DAC string; saturated down to 0.15 V} 640 -860 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -830 0 1 {name=l13 lab=IDAC}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l14 lab=IREF}
C {devices/lab_pin.sym} 620 -770 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l16 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 -800 0 0 {name=Mntgt[3:0] l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 uA, target} 840 -860 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -830 0 1 {name=l17 lab=TGC}
C {devices/lab_pin.sym} 780 -800 0 0 {name=l18 lab=IREF}
C {devices/lab_pin.sym} 820 -770 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 820 -800 0 1 {name=l20 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -800 0 0 {name=Mnpb[1:0] l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 uA, pMOS bank} 1040 -860 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -830 0 1 {name=l21 lab=PB}
C {devices/lab_pin.sym} 980 -800 0 0 {name=l22 lab=IREF}
C {devices/lab_pin.sym} 1020 -770 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1020 -800 0 1 {name=l24 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -800 0 0 {name=Mncp[3:0] l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 uA, pMOS cascode replica; it charges the CSA filter during cal} 1240 -860 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -830 0 1 {name=l25 lab=VCASP}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=l26 lab=IREF}
C {devices/lab_pin.sym} 1220 -770 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1220 -800 0 1 {name=l28 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 -650 0 0 {name=Mccs[7:0] l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode; without it DIBL adds a quarter} 440 -710 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -680 0 1 {name=l97 lab=IBCSA}
C {devices/lab_pin.sym} 380 -650 0 0 {name=l98 lab=VCM}
C {devices/lab_pin.sym} 420 -620 0 1 {name=l99 lab=CSC}
C {devices/lab_pin.sym} 420 -650 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -650 0 0 {name=Mctg[3:0] l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode} 840 -710 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -680 0 1 {name=l101 lab=VTARGET}
C {devices/lab_pin.sym} 780 -650 0 0 {name=l102 lab=VCM}
C {devices/lab_pin.sym} 820 -620 0 1 {name=l103 lab=TGC}
C {devices/lab_pin.sym} 820 -650 0 1 {name=l104 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=Mpref[1:0] l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pMOS diode, 1 uA} 40 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l30 lab=PB}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l31 lab=PB}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l32 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=Menp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off when EN is low} 240 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l34 lab=EN}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l35 lab=PB}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l36 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=Mpsh[3:0] l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 uA, shaper OTA} 440 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l38 lab=PB}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l39 lab=IBSH}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l40 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=Mpcn[3:0] l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 uA, nMOS cascode replica; it charges the CSA filter during cal} 640 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l42 lab=PB}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l43 lab=VCASN}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l44 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=Mpns l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5 uA into the nanoamp bank} 1040 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l50 lab=PB}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l51 lab=NS}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l52 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mnns[4:0] l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode, 100 nA a unit} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l53 lab=NS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l54 lab=NS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l56 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mnvpr l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {100 nA, replica follower} 240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l57 lab=VPR}
C {devices/lab_pin.sym} 180 0 0 0 {name=l58 lab=NS}
C {devices/lab_pin.sym} 220 30 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l60 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mnrst l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset gate hold, 25 nA at ss_1v08_0c to 47 nA at ff_1v32_70c; the reset saturates at 1/67 of it} 440 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l61 lab=IRST}
C {devices/lab_pin.sym} 380 0 0 0 {name=l62 lab=NR}
C {devices/lab_pin.sym} 420 30 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=Mnnr l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode; deep in weak inversion, VGS 0.05 to 0.17 V} 440 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 170 0 1 {name=l113 lab=NR}
C {devices/lab_pin.sym} 380 200 0 0 {name=l114 lab=NR}
C {devices/lab_pin.sym} 420 230 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mpnr[2:0] l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {15 nA from the 5 nA bank, which DIBL at the full supply lifts to about 30 nA} 1240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l118 lab=PS}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l119 lab=NR}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l120 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mnps l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {100 nA into the pMOS nanoamp diode} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l65 lab=PS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l66 lab=NS}
C {devices/lab_pin.sym} 620 30 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l68 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=Mpps[19:0] l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode, 5 nA a unit} 840 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l70 lab=PS}
C {devices/lab_pin.sym} 820 30 0 1 {name=l71 lab=PS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l72 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Mpipr[2:0] l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {15 nA, pseudo-resistor replica; nanoamp units leak at 70 C below this} 1040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l74 lab=PS}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l75 lab=IPR}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l76 lab=VDD}

C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=Rcn w=0.5e-6 l=68.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {35k. The CSA input drain sits at 0.10 to 0.15 V, which its weak inversion needs, and leaves the cascode 0.13 V at ff} 20 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 370 0 1 {name=l77 lab=VCASN}
C {devices/lab_pin.sym} 0 430 0 1 {name=l78 lab=CN}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=Mncn l=0.5u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nMOS cascode replica, its density at 2 uA} 240 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 370 0 1 {name=l79 lab=CN}
C {devices/lab_pin.sym} 180 400 0 0 {name=l80 lab=CN}
C {devices/lab_pin.sym} 220 430 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 220 400 0 1 {name=l82 lab=VSS}

C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=Rcp w=0.5e-6 l=383.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {195k at 2 uA; VSD of the pMOS input is this drop less the 0.18 V target drop. Any more and the pMOS cascode loses its 0.1 V at the 10 fC peak at ss, where the CSA output rests near 0.46 V} 420 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 370 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 400 430 0 1 {name=l84 lab=CP}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=Mpcp l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pMOS cascode replica, its density at 2 uA} 640 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 370 0 1 {name=l85 lab=CP}
C {devices/lab_pin.sym} 580 400 0 0 {name=l86 lab=VCASP}
C {devices/lab_pin.sym} 620 430 0 1 {name=l87 lab=VCASP}
C {devices/lab_pin.sym} 620 400 0 1 {name=l88 lab=CP}

C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=Rvt w=0.5e-6 l=639.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {shaper reference, 0.46 of VDD from 2 uA} 820 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 370 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 800 430 0 1 {name=l90 lab=VRD}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=Rvb w=0.5e-6 l=541.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 570 0 1 {name=l105 lab=VRD}
C {devices/lab_pin.sym} 800 630 0 1 {name=l106 lab=VRS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 750 0 0 {name=Mvrs l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {divider off with EN} 820 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 720 0 1 {name=l107 lab=VRS}
C {devices/lab_pin.sym} 760 750 0 0 {name=l108 lab=EN}
C {devices/lab_pin.sym} 800 780 0 1 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 800 750 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=Rvf w=0.5e-6 l=984.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {500k filter into the shaper's 4 pF, to keep divider noise out of band} 420 680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 570 0 1 {name=l111 lab=VRD}
C {devices/lab_pin.sym} 600 630 0 1 {name=l112 lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=Mvfn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Filter bypass during cal. Without it VREF and the shaper baseline are still settling when DONE rises, because the filter's time constant is 3 us. About 0.1 mV of charge is left on VREF at release} 200 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 770 0 1 {name=l150 lab=VRD}
C {devices/lab_pin.sym} 380 800 0 0 {name=l151 lab=CAL}
C {devices/lab_pin.sym} 420 830 0 1 {name=l152 lab=VREF}
C {devices/lab_pin.sym} 420 800 0 1 {name=l153 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=Mvfp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l154 lab=VREF}
C {devices/lab_pin.sym} 580 800 0 0 {name=l155 lab=CAL_N}
C {devices/lab_pin.sym} 620 830 0 1 {name=l156 lab=VRD}
C {devices/lab_pin.sym} 620 800 0 1 {name=l157 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=Cvr model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {1 pF} 1020 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l91 lab=VREF}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l92 lab=VSS}

C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=Rtg w=0.5e-6 l=174.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {90k, target 0.18 V below VDD} 1220 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 370 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 1200 430 0 1 {name=l94 lab=VTARGET}
C {sg13g2_pr/cap_cmim.sym} 1400 400 0 0 {name=Ctg model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {1 pF against comparator kickback} 1420 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 370 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1400 430 0 1 {name=l96 lab=VTARGET}

T {mirror cascode gate} -20 1020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1100 0 0 {name=Mpcm[3:0] l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 uA} 440 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l200 lab=VDD}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l201 lab=PB}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l202 lab=VCM}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l203 lab=VDD}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=Rcm w=0.5e-6 l=108.07e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {55k. The CSA's cascode gate is too low for the 4u/1u cascodes of the CSA reference and the target, so they get this one} 20 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l204 lab=VCM}
C {devices/lab_pin.sym} 0 1130 0 1 {name=l205 lab=CM}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=Mncm l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l206 lab=CM}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l207 lab=CM}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l208 lab=VSS}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l209 lab=VSS}
