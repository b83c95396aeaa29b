v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
L 7 0 -90 0 -70 {}
T {VDD} 5 -65 0 0 0.2 0.2 {}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
L 7 0 70 0 90 {}
T {VSS} 5 50 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IRAMP dir=in}
L 7 -100 -40 -80 -40 {}
T {IRAMP} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=RST dir=in}
L 7 -100 -10 -80 -10 {}
T {RST} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=STEP dir=in}
L 7 -100 20 -80 20 {}
T {STEP} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=FAST dir=in}
L 7 -100 50 -80 50 {}
T {FAST} -75 44 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=RAMP dir=out}
L 7 80 -40 100 -40 {}
T {RAMP} 75 -46 0 1 0.2 0.2 {}
T {@symname} -60 -100 0 0 0.25 0.25 {}
T {@name} -60 75 0 0 0.25 0.25 {}
