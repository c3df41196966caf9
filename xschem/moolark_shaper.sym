v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 -40 -40 -40 40 {}
L 4 -40 -40 40 0 {}
L 4 -40 40 40 0 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
L 7 0 -120 0 -100 {}
T {VDD} -10 -95 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
L 7 0 100 0 120 {}
T {VSS} -10 75 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=IN dir=in}
L 7 -120 -60 -100 -60 {}
T {IN} -95 -65 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out}
L 7 100 0 120 0 {}
T {OUT} 95 -5 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=FB dir=inout}
L 7 100 30 120 30 {}
T {FB} 95 25 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VREF dir=in}
L 7 -120 0 -100 0 {}
T {VREF} -95 -5 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=IBIAS dir=inout}
L 7 -120 60 -100 60 {}
T {IBIAS} -95 55 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=CAL dir=in}
L 7 -120 80 -100 80 {}
T {CAL} -95 75 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=CAL_N dir=in}
L 7 -120 90 -100 90 {}
T {CAL_N} -95 85 0 0 0.2 0.2 {}
T {@symname} -60 -85 0 0 0.2 0.2 {}
T {@name} -60 105 0 0 0.2 0.2 {}
