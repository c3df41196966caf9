v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -150 120 -150 {}
L 4 120 -150 120 180 {}
L 4 120 180 -120 180 {}
L 4 -120 180 -120 -150 {}
B 5 -2.5 -172.5 2.5 -167.5 {name=VDD dir=inout}
L 7 0 -170 0 -150 {}
T {VDD} -10 -145 0 0 0.2 0.2 {}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
L 7 0 180 0 200 {}
T {VSS} -10 160 0 0 0.2 0.2 {}
B 5 -142.5 -132.5 -137.5 -127.5 {name=IREF dir=inout}
L 7 -140 -130 -120 -130 {}
T {IREF} -115 -135 0 0 0.2 0.2 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=EN dir=in}
L 7 -140 -100 -120 -100 {}
T {EN} -115 -105 0 0 0.2 0.2 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=EN_N dir=in}
L 7 -140 -70 -120 -70 {}
T {EN_N} -115 -75 0 0 0.2 0.2 {}
B 5 137.5 -132.5 142.5 -127.5 {name=IBCSA dir=inout}
L 7 120 -130 140 -130 {}
T {IBCSA} 115 -135 0 1 0.2 0.2 {}
B 5 137.5 -102.5 142.5 -97.5 {name=VCASN dir=out}
L 7 120 -100 140 -100 {}
T {VCASN} 115 -105 0 1 0.2 0.2 {}
B 5 137.5 -72.5 142.5 -67.5 {name=VCASP dir=out}
L 7 120 -70 140 -70 {}
T {VCASP} 115 -75 0 1 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=IPR dir=inout}
L 7 120 -40 140 -40 {}
T {IPR} 115 -45 0 1 0.2 0.2 {}
B 5 137.5 -12.5 142.5 -7.5 {name=VPR dir=inout}
L 7 120 -10 140 -10 {}
T {VPR} 115 -15 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=IRST dir=inout}
L 7 120 20 140 20 {}
T {IRST} 115 15 0 1 0.2 0.2 {}
B 5 137.5 47.5 142.5 52.5 {name=IBSH dir=inout}
L 7 120 50 140 50 {}
T {IBSH} 115 45 0 1 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=VREF dir=out}
L 7 120 80 140 80 {}
T {VREF} 115 75 0 1 0.2 0.2 {}
B 5 137.5 107.5 142.5 112.5 {name=IDAC dir=inout}
L 7 120 110 140 110 {}
T {IDAC} 115 105 0 1 0.2 0.2 {}
B 5 137.5 137.5 142.5 142.5 {name=VTARGET dir=out}
L 7 120 140 140 140 {}
T {VTARGET} 115 135 0 1 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=CAL dir=in}
L 7 -140 -40 -120 -40 {}
T {CAL} -115 -45 0 0 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=CAL_N dir=in}
L 7 -140 -10 -120 -10 {}
T {CAL_N} -115 -15 0 0 0.2 0.2 {}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 60 -175 0 0 0.2 0.2 {}
