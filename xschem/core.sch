v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core: readout core, the drawn cell (amp, column sink, bias diode)} -600 -760 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=COL}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=INP}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=INN}
C {opin.sym} -600 -220 0 0 {name=p7 lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -300 0 0 {name=Mb
l=2u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mb 20/2: 10 uA, one finger for Mcol and one for Mnp; L 2 for accuracy} -140 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 -330 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -220 -300 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} -180 -270 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -180 -300 0 1 {name=l4 lab=VSS}
C {amp.sym} 500 -300 0 0 {name=xamp}
C {lab_pin.sym} 500 -390 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 500 -210 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 400 -340 0 0 {name=l7 lab=IBIAS}
C {lab_pin.sym} 400 -310 0 0 {name=l8 lab=INP}
C {lab_pin.sym} 400 -280 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 600 -340 0 1 {name=l10 lab=OUT}
T {xamp: NBIAS on Mb's gate and drain} 640 -400 0 0 0.2 0.2 {}
C {colsrc.sym} 500 100 0 0 {name=xcolsrc}
C {lab_pin.sym} 420 70 0 0 {name=l11 lab=IBIAS}
C {lab_pin.sym} 580 70 0 1 {name=l12 lab=COL}
C {lab_pin.sym} 500 180 0 1 {name=l13 lab=VSS}
T {xcolsrc: NBIAS on Mb's gate and drain} 640 40 0 0 0.2 0.2 {}
