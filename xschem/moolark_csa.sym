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
L 4 120 -150 120 150 {}
L 4 120 150 -120 150 {}
L 4 -120 150 -120 -150 {}
B 5 -2.5 -172.5 2.5 -167.5 {name=VDD dir=inout}
L 7 0 -170 0 -150 {}
T {VDD} -10 -145 0 0 0.2 0.2 {}
B 5 -2.5 167.5 2.5 172.5 {name=VSS dir=inout}
L 7 0 150 0 170 {}
T {VSS} -10 130 0 0 0.2 0.2 {}
B 5 -142.5 -132.5 -137.5 -127.5 {name=IN dir=in}
L 7 -140 -130 -120 -130 {}
T {IN} -115 -135 0 0 0.2 0.2 {}
B 5 137.5 -132.5 142.5 -127.5 {name=OUT dir=out}
L 7 120 -130 140 -130 {}
T {OUT} 115 -135 0 1 0.2 0.2 {}
B 5 137.5 -117.5 142.5 -112.5 {name=FB dir=inout}
L 7 120 -115 140 -115 {}
T {FB} 115 -120 0 1 0.2 0.2 {}
B 5 137.5 -102.5 142.5 -97.5 {name=VS dir=inout}
L 7 120 -100 140 -100 {}
T {VS} 115 -105 0 1 0.2 0.2 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=VDAC dir=in}
L 7 -140 -100 -120 -100 {}
T {VDAC} -115 -105 0 0 0.2 0.2 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=IBIAS dir=inout}
L 7 -140 -70 -120 -70 {}
T {IBIAS} -115 -75 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=VCASN dir=in}
L 7 -140 -40 -120 -40 {}
T {VCASN} -115 -45 0 0 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=VCASP dir=in}
L 7 -140 -10 -120 -10 {}
T {VCASP} -115 -15 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=IPR dir=inout}
L 7 -140 20 -120 20 {}
T {IPR} -115 15 0 0 0.2 0.2 {}
B 5 -142.5 47.5 -137.5 52.5 {name=VPR dir=inout}
L 7 -140 50 -120 50 {}
T {VPR} -115 45 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=IRST dir=inout}
L 7 -140 80 -120 80 {}
T {IRST} -115 75 0 0 0.2 0.2 {}
B 5 -142.5 107.5 -137.5 112.5 {name=CAL dir=in}
L 7 -140 110 -120 110 {}
T {CAL} -115 105 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=CAL_N dir=in}
L 7 -140 140 -120 140 {}
T {CAL_N} -115 135 0 0 0.2 0.2 {}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 60 -175 0 0 0.2 0.2 {}
