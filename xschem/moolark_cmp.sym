v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 7 0 -80 0 -60 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 7 0 60 0 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
L 7 -100 -40 -80 -40 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INN dir=in}
L 7 -100 0 -80 0 {}
B 5 -102.5 37.5 -97.5 42.5 {name=CLK dir=in}
L 7 -100 40 -80 40 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUTP dir=out}
L 7 80 0 100 0 {}
T {VDD} 5 -57.5 0 0 0.2 0.2 {}
T {VSS} 5 42.5 0 0 0.2 0.2 {}
T {INP} -75 -47.5 0 0 0.2 0.2 {}
T {INN} -75 -7.5 0 0 0.2 0.2 {}
T {CLK} -75 32.5 0 0 0.2 0.2 {}
T {OUTP} 75 -7.5 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=CLR dir=in}
L 7 80 40 100 40 {}
T {CLR} 75 32.5 0 1 0.2 0.2 {}
T {@symname} -45 -30 0 0 0.25 0.25 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
