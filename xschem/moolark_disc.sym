v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -200 120 -200 {}
L 4 120 -200 120 200 {}
L 4 120 200 -120 200 {}
L 4 -120 200 -120 -200 {}
L 4 -40 -40 -40 40 {}
L 4 -40 -40 40 0 {}
L 4 -40 40 40 0 {}
B 5 -2.5 -222.5 2.5 -217.5 {name=VDD dir=inout}
L 7 0 -220 0 -200 {}
T {VDD} -10 -195 0 0 0.2 0.2 {}
B 5 -2.5 217.5 2.5 222.5 {name=VSS dir=inout}
L 7 0 200 0 220 {}
T {VSS} -10 175 0 0 0.2 0.2 {}
B 5 -142.5 -152.5 -137.5 -147.5 {name=OUT dir=in}
L 7 -140 -150 -120 -150 {}
T {OUT} -115 -155 0 0 0.2 0.2 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=VREF dir=in}
L 7 -140 -120 -120 -120 {}
T {VREF} -115 -125 0 0 0.2 0.2 {}
B 5 -142.5 -92.5 -137.5 -87.5 {name=ITHR dir=inout}
L 7 -140 -90 -120 -90 {}
T {ITHR} -115 -95 0 0 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=IBIAS dir=inout}
L 7 -140 -60 -120 -60 {}
T {IBIAS} -115 -65 0 0 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=CAL dir=in}
L 7 -140 -30 -120 -30 {}
T {CAL} -115 -35 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=THR0 dir=in}
L 7 -140 0 -120 0 {}
T {THR0} -115 -5 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=THR1 dir=in}
L 7 -140 30 -120 30 {}
T {THR1} -115 25 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=THR2 dir=in}
L 7 -140 60 -120 60 {}
T {THR2} -115 55 0 0 0.2 0.2 {}
B 5 -142.5 87.5 -137.5 92.5 {name=THR3 dir=in}
L 7 -140 90 -120 90 {}
T {THR3} -115 85 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=THR4 dir=in}
L 7 -140 120 -120 120 {}
T {THR4} -115 115 0 0 0.2 0.2 {}
B 5 -142.5 147.5 -137.5 152.5 {name=THR5 dir=in}
L 7 -140 150 -120 150 {}
T {THR5} -115 145 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=HIT dir=out}
L 7 120 0 140 0 {}
T {HIT} 115 -5 0 1 0.2 0.2 {}
T {@symname} -60 -185 0 0 0.2 0.2 {}
T {@name} 60 -225 0 0 0.2 0.2 {}
