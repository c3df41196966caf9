v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -130 120 -130 {}
L 4 120 -130 120 130 {}
L 4 120 130 -120 130 {}
L 4 -120 130 -120 -130 {}
B 5 -2.5 -152.5 2.5 -147.5 {name=VDD dir=inout}
L 7 0 -150 0 -130 {}
T {VDD} -10 -125 0 0 0.2 0.2 {}
B 5 -2.5 147.5 2.5 152.5 {name=VSS dir=inout}
L 7 0 130 0 150 {}
T {VSS} -10 110 0 0 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=IDAC dir=inout}
L 7 120 80 140 80 {}
T {IDAC} 115 75 0 1 0.2 0.2 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=B0 dir=in}
L 7 -140 -100 -120 -100 {}
T {B0} -115 -105 0 0 0.2 0.2 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=B1 dir=in}
L 7 -140 -70 -120 -70 {}
T {B1} -115 -75 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=B2 dir=in}
L 7 -140 -40 -120 -40 {}
T {B2} -115 -45 0 0 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=B3 dir=in}
L 7 -140 -10 -120 -10 {}
T {B3} -115 -15 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=B4 dir=in}
L 7 -140 20 -120 20 {}
T {B4} -115 15 0 0 0.2 0.2 {}
B 5 -142.5 47.5 -137.5 52.5 {name=B5 dir=in}
L 7 -140 50 -120 50 {}
T {B5} -115 45 0 0 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=VDAC dir=out}
L 7 120 -60 140 -60 {}
T {VDAC} 115 -65 0 1 0.2 0.2 {}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 60 -155 0 0 0.2 0.2 {}
