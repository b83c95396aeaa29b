v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
L 7 0 -70 0 -50 {}
T {VDD} 5 -45 0 0 0.2 0.2 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
L 7 0 70 0 50 {}
T {VSS} 5 30 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CSEL dir=in}
L 7 -80 0 -60 0 {}
T {CSEL} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=CRST dir=in}
L 7 -80 30 -60 30 {}
T {CRST} -55 24 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=COL dir=inout}
L 7 80 0 60 0 {}
T {COL} 55 -6 0 1 0.2 0.2 {}
T {@symname} -40 -80 0 0 0.25 0.25 {}
T {@name} -40 55 0 0 0.25 0.25 {}
