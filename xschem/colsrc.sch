v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {colsrc: column current sink, mirrored 1:2 from the core's bias diode Mb} -160 -380 0 0 0.3 0.3 {}
C {ipin.sym} -100 -200 0 0 {name=p1 lab=NBIAS}
C {iopin.sym} 400 -280 0 0 {name=p2 lab=COL}
C {iopin.sym} 400 -120 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=Mcol
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mcol 10/2: 5 uA lowers the follower's Vgs,
lifting over-lit reads (F11); matches Mb} 120 -230 0 0 0.2 0.2 {}
N -100 -200 -20 -200 {lab=NBIAS}
N 20 -230 20 -280 {lab=COL}
N 20 -280 400 -280 {lab=COL}
N 20 -170 20 -120 {lab=VSS}
N 20 -120 400 -120 {lab=VSS}
N 20 -200 60 -200 {lab=VSS}
C {lab_pin.sym} 60 -200 0 1 {name=l1 lab=VSS}
