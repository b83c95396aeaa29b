v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core: readout core, the drawn cell (amp, column sink, bias diode)} -440 -640 0 0 0.3 0.3 {}
C {iopin.sym} -400 -560 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 -530 0 1 {name=p2 lab=VSS}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} 760 -150 0 0 {name=p4 lab=COL}
C {ipin.sym} 250 -390 0 0 {name=p5 lab=INP}
C {ipin.sym} 250 -360 0 0 {name=p6 lab=INN}
C {opin.sym} 760 -420 0 0 {name=p7 lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -300 0 0 {name=Mb
l=2u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mb 20/2: 10 uA, one finger for Mcol
and one for Mnp; L 2 for accuracy} -100 -340 0 0 0.2 0.2 {}
C {amp.sym} 400 -380 0 0 {name=xamp}
T {xamp: NBIAS on Mb's gate and drain} 520 -480 0 0 0.2 0.2 {}
C {colsrc.sym} 400 -120 0 0 {name=xcolsrc}
T {xcolsrc: NBIAS on Mb's gate and drain} 500 -120 0 0 0.2 0.2 {}
N -400 -420 -180 -420 {lab=IBIAS}
N -180 -420 -180 -360 {lab=IBIAS}
N -180 -360 -180 -330 {lab=IBIAS}
N -220 -300 -240 -300 {lab=IBIAS}
N -240 -300 -240 -360 {lab=IBIAS}
N -240 -360 -180 -360 {lab=IBIAS}
N -180 -420 160 -420 {lab=IBIAS}
N 160 -420 300 -420 {lab=IBIAS}
N 160 -420 160 -150 {lab=IBIAS}
N 160 -150 320 -150 {lab=IBIAS}
N -180 -270 -180 -240 {lab=VSS}
C {lab_pin.sym} -180 -240 0 1 {name=l1 lab=VSS}
N -180 -300 -140 -300 {lab=VSS}
C {lab_pin.sym} -140 -300 0 1 {name=l2 lab=VSS}
N 250 -390 300 -390 {lab=INP}
N 250 -360 300 -360 {lab=INN}
N 500 -420 760 -420 {lab=OUT}
N 400 -470 400 -500 {lab=VDD}
C {lab_pin.sym} 400 -500 0 1 {name=l3 lab=VDD}
N 400 -290 400 -260 {lab=VSS}
C {lab_pin.sym} 400 -260 0 1 {name=l4 lab=VSS}
N 480 -150 760 -150 {lab=COL}
N 400 -40 400 -10 {lab=VSS}
C {lab_pin.sym} 400 -10 0 1 {name=l5 lab=VSS}
