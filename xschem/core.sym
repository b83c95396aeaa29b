v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
L 7 0 -110 0 -90 {}
T {VDD} 5 -85 0 0 0.2 0.2 {}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
L 7 0 90 0 110 {}
T {VSS} 5 70 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=IBIAS dir=in}
L 7 -100 -60 -80 -60 {}
T {IBIAS} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=COL dir=inout}
L 7 -100 -30 -80 -30 {}
T {COL} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INP dir=in}
L 7 -100 0 -80 0 {}
T {INP} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=INN dir=in}
L 7 -100 30 -80 30 {}
T {INN} -75 24 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=OUT dir=out}
L 7 80 -60 100 -60 {}
T {OUT} 75 -66 0 1 0.2 0.2 {}
T {@symname} -60 -120 0 0 0.25 0.25 {}
T {@name} -60 95 0 0 0.25 0.25 {}
