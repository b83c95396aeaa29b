v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=NBIAS dir=in}
L 7 -80 -30 -60 -30 {}
T {NBIAS} -55 -36 0 0 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=COL dir=inout}
L 7 60 -30 80 -30 {}
T {COL} 55 -36 0 1 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 7 0 60 0 80 {}
T {VSS} 5 40 0 0 0.2 0.2 {}
T {@symname} -40 -90 0 0 0.25 0.25 {}
T {@name} -40 65 0 0 0.25 0.25 {}
