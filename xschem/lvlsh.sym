v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
B 5 -22.5 -92.5 -17.5 -87.5 {name=VDD dir=inout}
L 7 -20 -90 -20 -70 {}
T {VDD} -15 -65 0 0 0.2 0.2 {}
B 5 17.5 -92.5 22.5 -87.5 {name=VDDD dir=inout}
L 7 20 -90 20 -70 {}
T {VDDD} 25 -65 0 0 0.2 0.2 {}
B 5 -22.5 87.5 -17.5 92.5 {name=VSS dir=inout}
L 7 -20 90 -20 70 {}
T {VSS} -15 50 0 0 0.2 0.2 {}
B 5 17.5 87.5 22.5 92.5 {name=VLO dir=inout}
L 7 20 90 20 70 {}
T {VLO} 25 50 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
L 7 -80 0 -60 0 {}
T {IN} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT dir=out}
L 7 80 -20 60 -20 {}
T {OUT} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=OUTB dir=out}
L 7 80 20 60 20 {}
T {OUTB} 55 14 0 1 0.2 0.2 {}
T {@symname} -40 -100 0 0 0.25 0.25 {}
T {@name} -40 75 0 0 0.25 0.25 {}
