v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {colsrc: column current sink, mirrored 1:2 from the core's bias diode Mb} -600 -560 0 0 0.3 0.3 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=NBIAS}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=COL}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=Mcol
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mcol 10/2: 5 uA keeps over-lit reads off the buffer's floor (F11); matches Mb} 60 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=COL}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=NBIAS}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VSS}
