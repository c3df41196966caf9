v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with sampled inputs} -400 -1100 0 0 0.6 0.6 {}
T {OUTP goes high after a rising CLK when INP > INN, and holds until the next decision.} -400 -1040 0 0 0.3 0.3 {}
T {Clock sequence. CLK rising opens the sampling switches (sw), then sh falls and steps both
held gates down by about 0.4 VDD through Cb, then ckdd starts the latch. CLK falling lifts sh
back first, and the switches close only after ckdd has ended the evaluation. With the clock
stopped low, the inputs are tracked and nothing conducts.} 2300 -1000 0 0 0.3 0.3 {}
T {Sampling. VS has C_dec (5 pF) on it but the target only 1 pF, so with the gates wired straight to
the pins the channel charge drawn at each decision moved INN by up to 80 mV and gave 5 to 9 mV
of offset. Here the kick lands on two equal held capacitors and is common mode, and most of it
comes back to them when the latch is reset. pMOS switches pass inputs up to 1.2 V at 1.08 V.
Cs 0.57 pF + Cb 0.40 pF per side. The step through Cb keeps the input pair saturated while the
latch starts when the inputs sit at 1.2 V, where the latch nMOS mismatch otherwise dominated.} -400 -560 0 0 0.3 0.3 {}
T {Input pair 48/0.5 (24 um2): 3.9 mV um / sqrt(WL) per device, 1.1 mV sigma for the pair.
W/L near 100 keeps it in weak inversion, so the latch mismatch is divided by a large gain.
Latch nMOS 16/1 (16 um2), latch pMOS 2/0.5, reset pMOS 0.5/0.5: each adds under 0.5 mV.
Tail 0.5/2 keeps the current small: a decision at 1 mV takes 6 to 19 ns of the 500 ns there are.} 1500 400 0 0 0.3 0.3 {}
T {SR latch: on and op each see one inverter, so the load does not depend on the last decision.
qd balances the load on q against OUTP on qb.} 1600 -230 0 0 0.3 0.3 {}
T {Estimated wire loads} -400 820 0 0 0.3 0.3 {}
C {iopin.sym} -400 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -860 0 0 {name=p2 lab=VSS}
C {ipin.sym} -380 -800 0 0 {name=p3 lab=INP}
C {ipin.sym} -380 -760 0 0 {name=p4 lab=INN}
C {ipin.sym} -380 -720 0 0 {name=p5 lab=CLK}
C {opin.sym} -400 -660 0 0 {name=p6 lab=OUTP}
C {ipin.sym} -380 -620 0 0 {name=p7 lab=CLR}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -900 0 0 {name=MD1P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -900 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -930 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -870 0 1 {name=l3 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 -900 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -700 0 0 {name=MD1N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -700 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -730 0 1 {name=l6 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 -670 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -700 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -900 0 0 {name=MD2P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 -900 0 0 {name=l9 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 270 -930 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 -870 0 1 {name=l11 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 270 -900 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -700 0 0 {name=MD2N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 -700 0 0 {name=l13 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 270 -730 0 1 {name=l14 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 270 -670 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 -700 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -900 0 0 {name=MD3P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -900 0 0 {name=l17 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 520 -930 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -870 0 1 {name=l19 sig_type=std_logic lab=ckdb}
C {lab_pin.sym} 520 -900 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -700 0 0 {name=MD3N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -700 0 0 {name=l21 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 520 -730 0 1 {name=l22 sig_type=std_logic lab=ckdb}
C {lab_pin.sym} 520 -670 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -700 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -900 0 0 {name=MD4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 -900 0 0 {name=l25 sig_type=std_logic lab=ckdb}
C {lab_pin.sym} 770 -930 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 770 -870 0 1 {name=l27 sig_type=std_logic lab=ckdd}
C {lab_pin.sym} 770 -900 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -700 0 0 {name=MD4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 -700 0 0 {name=l29 sig_type=std_logic lab=ckdb}
C {lab_pin.sym} 770 -730 0 1 {name=l30 sig_type=std_logic lab=ckdd}
C {lab_pin.sym} 770 -670 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 -700 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -900 0 0 {name=MH1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -900 0 0 {name=l33 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1020 -930 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -870 0 1 {name=l35 sig_type=std_logic lab=sh}
C {lab_pin.sym} 1020 -900 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -900 0 0 {name=MH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 -900 0 0 {name=l37 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 1270 -930 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 -870 0 1 {name=l39 sig_type=std_logic lab=sh}
C {lab_pin.sym} 1270 -900 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -700 0 0 {name=MH3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -700 0 0 {name=l41 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1020 -730 0 1 {name=l42 sig_type=std_logic lab=sh}
C {lab_pin.sym} 1020 -670 0 1 {name=l43 sig_type=std_logic lab=shx}
C {lab_pin.sym} 1020 -700 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -700 0 0 {name=MH4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 -700 0 0 {name=l45 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 1270 -730 0 1 {name=l46 sig_type=std_logic lab=shx}
C {lab_pin.sym} 1270 -670 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 -700 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -900 0 0 {name=MO1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -900 0 0 {name=l49 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1520 -930 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -870 0 1 {name=l51 sig_type=std_logic lab=swn}
C {lab_pin.sym} 1520 -900 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -900 0 0 {name=MO2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1730 -900 0 0 {name=l53 sig_type=std_logic lab=ckdd}
C {lab_pin.sym} 1770 -930 0 1 {name=l54 sig_type=std_logic lab=swn}
C {lab_pin.sym} 1770 -870 0 1 {name=l55 sig_type=std_logic lab=swb}
C {lab_pin.sym} 1770 -900 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -700 0 0 {name=MO3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -700 0 0 {name=l57 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1520 -730 0 1 {name=l58 sig_type=std_logic lab=swb}
C {lab_pin.sym} 1520 -670 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -700 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -700 0 0 {name=MO4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1730 -700 0 0 {name=l61 sig_type=std_logic lab=ckdd}
C {lab_pin.sym} 1770 -730 0 1 {name=l62 sig_type=std_logic lab=swb}
C {lab_pin.sym} 1770 -670 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1770 -700 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -900 0 0 {name=MO5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -900 0 0 {name=l65 sig_type=std_logic lab=swb}
C {lab_pin.sym} 2020 -930 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 -870 0 1 {name=l67 sig_type=std_logic lab=sw}
C {lab_pin.sym} 2020 -900 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -700 0 0 {name=MO6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -700 0 0 {name=l69 sig_type=std_logic lab=swb}
C {lab_pin.sym} 2020 -730 0 1 {name=l70 sig_type=std_logic lab=sw}
C {lab_pin.sym} 2020 -670 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -700 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l73 sig_type=std_logic lab=sw}
C {lab_pin.sym} 20 -430 0 1 {name=l74 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -370 0 1 {name=l75 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 -400 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -400 0 0 {name=MSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 -400 0 0 {name=l77 sig_type=std_logic lab=sw}
C {lab_pin.sym} 270 -430 0 1 {name=l78 sig_type=std_logic lab=INN}
C {lab_pin.sym} 270 -370 0 1 {name=l79 sig_type=std_logic lab=gn}
C {lab_pin.sym} 270 -400 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 500 -400 0 0 {name=CSP model=cap_cmim w=19.5e-6 l=19.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -430 0 1 {name=l81 sig_type=std_logic lab=gp}
C {lab_pin.sym} 500 -370 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 650 -400 0 0 {name=CSN model=cap_cmim w=19.5e-6 l=19.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 650 -430 0 1 {name=l83 sig_type=std_logic lab=gn}
C {lab_pin.sym} 650 -370 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 -400 0 0 {name=CBP model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -430 0 1 {name=l85 sig_type=std_logic lab=gp}
C {lab_pin.sym} 800 -370 0 1 {name=l86 sig_type=std_logic lab=sh}
C {sg13g2_pr/cap_cmim.sym} 950 -400 0 0 {name=CBN model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 950 -430 0 1 {name=l87 sig_type=std_logic lab=gn}
C {lab_pin.sym} 950 -370 0 1 {name=l88 sig_type=std_logic lab=sh}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MR1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l89 sig_type=std_logic lab=ckdd}
C {lab_pin.sym} 20 -130 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l91 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 -100 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -100 0 0 {name=MR2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 -100 0 0 {name=l93 sig_type=std_logic lab=ckdd}
C {lab_pin.sym} 270 -130 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 -70 0 1 {name=l95 sig_type=std_logic lab=op}
C {lab_pin.sym} 270 -100 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MR3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -100 0 0 {name=l97 sig_type=std_logic lab=ckdd}
C {lab_pin.sym} 520 -130 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -70 0 1 {name=l99 sig_type=std_logic lab=dip}
C {lab_pin.sym} 520 -100 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -100 0 0 {name=MR4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 -100 0 0 {name=l101 sig_type=std_logic lab=ckdd}
C {lab_pin.sym} 770 -130 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 770 -70 0 1 {name=l103 sig_type=std_logic lab=din}
C {lab_pin.sym} 770 -100 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MPP l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l105 sig_type=std_logic lab=op}
C {lab_pin.sym} 1020 -130 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -70 0 1 {name=l107 sig_type=std_logic lab=on}
C {lab_pin.sym} 1020 -100 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -100 0 0 {name=MPN l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 -100 0 0 {name=l109 sig_type=std_logic lab=on}
C {lab_pin.sym} 1270 -130 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 -70 0 1 {name=l111 sig_type=std_logic lab=op}
C {lab_pin.sym} 1270 -100 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=MLP l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 150 0 0 {name=l113 sig_type=std_logic lab=op}
C {lab_pin.sym} 1020 120 0 1 {name=l114 sig_type=std_logic lab=on}
C {lab_pin.sym} 1020 180 0 1 {name=l115 sig_type=std_logic lab=dip}
C {lab_pin.sym} 1020 150 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 150 0 0 {name=MLN l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 150 0 0 {name=l117 sig_type=std_logic lab=on}
C {lab_pin.sym} 1270 120 0 1 {name=l118 sig_type=std_logic lab=op}
C {lab_pin.sym} 1270 180 0 1 {name=l119 sig_type=std_logic lab=din}
C {lab_pin.sym} 1270 150 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MIP l=0.5u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=l121 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1020 370 0 1 {name=l122 sig_type=std_logic lab=dip}
C {lab_pin.sym} 1020 430 0 1 {name=l123 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 400 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 400 0 0 {name=MIN l=0.5u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 400 0 0 {name=l125 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1270 370 0 1 {name=l126 sig_type=std_logic lab=din}
C {lab_pin.sym} 1270 430 0 1 {name=l127 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1270 400 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 650 0 0 {name=MT l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 650 0 0 {name=l129 sig_type=std_logic lab=ckdd}
C {lab_pin.sym} 1140 620 0 1 {name=l130 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1140 680 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 650 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=MBSP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -100 0 0 {name=l133 sig_type=std_logic lab=on}
C {lab_pin.sym} 1620 -130 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -70 0 1 {name=l135 sig_type=std_logic lab=set}
C {lab_pin.sym} 1620 -100 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 150 0 0 {name=MBSN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 150 0 0 {name=l137 sig_type=std_logic lab=on}
C {lab_pin.sym} 1620 120 0 1 {name=l138 sig_type=std_logic lab=set}
C {lab_pin.sym} 1620 180 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 150 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -100 0 0 {name=MBRP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1830 -100 0 0 {name=l141 sig_type=std_logic lab=op}
C {lab_pin.sym} 1870 -130 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1870 -70 0 1 {name=l143 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1870 -100 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 150 0 0 {name=MBRN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1830 150 0 0 {name=l145 sig_type=std_logic lab=op}
C {lab_pin.sym} 1870 120 0 1 {name=l146 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1870 180 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1870 150 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -350 0 0 {name=MQ0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {CLR holds the latch with OUTP low while the comparator is not in use, so that its state is defined
after calibration and in an operating point, where the bare latch settles half way} 2100 -450 0 0 0.3 0.3 {}
C {lab_pin.sym} 2080 -350 0 0 {name=l217 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 2120 -380 0 1 {name=l218 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -320 0 1 {name=l219 sig_type=std_logic lab=q0}
C {lab_pin.sym} 2120 -350 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 350 0 0 {name=MQ5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 350 0 0 {name=l221 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 2120 320 0 1 {name=l222 sig_type=std_logic lab=q}
C {lab_pin.sym} 2120 380 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 350 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -100 0 0 {name=MQ1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -100 0 0 {name=l149 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2120 -130 0 1 {name=l150 sig_type=std_logic lab=q0}
C {lab_pin.sym} 2120 -70 0 1 {name=l151 sig_type=std_logic lab=q1}
C {lab_pin.sym} 2120 -100 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 -100 0 0 {name=MQ2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2330 -100 0 0 {name=l153 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2370 -130 0 1 {name=l154 sig_type=std_logic lab=q1}
C {lab_pin.sym} 2370 -70 0 1 {name=l155 sig_type=std_logic lab=q}
C {lab_pin.sym} 2370 -100 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 150 0 0 {name=MQ3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 150 0 0 {name=l157 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2120 120 0 1 {name=l158 sig_type=std_logic lab=q}
C {lab_pin.sym} 2120 180 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 150 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 150 0 0 {name=MQ4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2330 150 0 0 {name=l161 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2370 120 0 1 {name=l162 sig_type=std_logic lab=q}
C {lab_pin.sym} 2370 180 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2370 150 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -100 0 0 {name=MQB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -100 0 0 {name=l165 sig_type=std_logic lab=set}
C {lab_pin.sym} 2620 -130 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 -70 0 1 {name=l167 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 2620 -100 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 -100 0 0 {name=MQB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2830 -100 0 0 {name=l169 sig_type=std_logic lab=q}
C {lab_pin.sym} 2870 -130 0 1 {name=l170 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 2870 -70 0 1 {name=l171 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2870 -100 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 150 0 0 {name=MQB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 150 0 0 {name=l173 sig_type=std_logic lab=set}
C {lab_pin.sym} 2620 120 0 1 {name=l174 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2620 180 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 150 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 150 0 0 {name=MQB4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2830 150 0 0 {name=l177 sig_type=std_logic lab=q}
C {lab_pin.sym} 2870 120 0 1 {name=l178 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2870 180 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2870 150 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -100 0 0 {name=MOP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 -100 0 0 {name=l181 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3120 -130 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3120 -70 0 1 {name=l183 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 3120 -100 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 150 0 0 {name=MON l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 150 0 0 {name=l185 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3120 120 0 1 {name=l186 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 3120 180 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 150 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3350 -100 0 0 {name=MDP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3330 -100 0 0 {name=l189 sig_type=std_logic lab=q}
C {lab_pin.sym} 3370 -130 0 1 {name=l190 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3370 -70 0 1 {name=l191 sig_type=std_logic lab=qd}
C {lab_pin.sym} 3370 -100 0 1 {name=l192 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3350 150 0 0 {name=MDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3330 150 0 0 {name=l193 sig_type=std_logic lab=q}
C {lab_pin.sym} 3370 120 0 1 {name=l194 sig_type=std_logic lab=qd}
C {lab_pin.sym} 3370 180 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3370 150 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {capa.sym} -400 950 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -400 920 0 1 {name=l197 sig_type=std_logic lab=dip}
C {lab_pin.sym} -400 980 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {capa.sym} -250 950 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -250 920 0 1 {name=l199 sig_type=std_logic lab=din}
C {lab_pin.sym} -250 980 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {capa.sym} -100 950 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -100 920 0 1 {name=l201 sig_type=std_logic lab=on}
C {lab_pin.sym} -100 980 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {capa.sym} 50 950 0 0 {name=CW4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 50 920 0 1 {name=l203 sig_type=std_logic lab=op}
C {lab_pin.sym} 50 980 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {capa.sym} 200 950 0 0 {name=CW5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 920 0 1 {name=l205 sig_type=std_logic lab=tail}
C {lab_pin.sym} 200 980 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {capa.sym} 350 950 0 0 {name=CW6 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 350 920 0 1 {name=l207 sig_type=std_logic lab=gp}
C {lab_pin.sym} 350 980 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {capa.sym} 500 950 0 0 {name=CW7 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 920 0 1 {name=l209 sig_type=std_logic lab=gn}
C {lab_pin.sym} 500 980 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {capa.sym} 650 950 0 0 {name=CW8 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 650 920 0 1 {name=l211 sig_type=std_logic lab=sh}
C {lab_pin.sym} 650 980 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {capa.sym} 800 950 0 0 {name=CW9 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 920 0 1 {name=l213 sig_type=std_logic lab=sw}
C {lab_pin.sym} 800 980 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {capa.sym} 950 950 0 0 {name=CW10 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 950 920 0 1 {name=l215 sig_type=std_logic lab=ckdd}
C {lab_pin.sym} 950 980 0 1 {name=l216 sig_type=std_logic lab=VSS}
