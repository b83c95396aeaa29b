v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 60 -110 60 110 {}
L 4 60 110 -60 110 {}
L 4 -60 110 -60 -110 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=VDD dir=inout}
L 7 0 -130 0 -110 {}
T {VDD} 5 -105 0 0 0.2 0.2 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=VRST dir=inout}
L 7 -80 -90 -60 -90 {}
T {VRST} -55 -96 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=PD dir=inout}
L 7 -80 -60 -60 -60 {}
T {PD} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=DRST dir=in}
L 7 -80 -30 -60 -30 {}
T {DRST} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CRST dir=in}
L 7 -80 0 -60 0 {}
T {CRST} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=SMP dir=in}
L 7 -80 30 -60 30 {}
T {SMP} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=RSEL dir=in}
L 7 -80 60 -60 60 {}
T {RSEL} -55 54 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=COL dir=inout}
L 7 60 0 80 0 {}
T {COL} 55 -6 0 1 0.2 0.2 {}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
L 7 0 110 0 130 {}
T {VSS} 5 90 0 0 0.2 0.2 {}
T {@symname} -40 -140 0 0 0.25 0.25 {}
T {@name} -40 115 0 0 0.25 0.25 {}
