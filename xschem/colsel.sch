v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {colsel: hv transmission gate from COL to BUS} -240 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -340 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 -310 0 1 {name=p2 lab=VSS}
C {ipin.sym} -100 -260 0 0 {name=p3 lab=CSEL}
C {ipin.sym} -100 260 0 0 {name=p4 lab=CSELB}
C {iopin.sym} -160 0 0 1 {name=p5 lab=COL}
C {iopin.sym} 160 0 0 0 {name=p6 lab=BUS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 3 1 {name=Msw_n
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Msw_n 1/0.45: passes the span bottom;
narrow for little charge and junction} 80 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 1 1 {name=Msw_p
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {Msw_p 2/0.4: passes the top,
where Msw_n has body effect} 80 215 0 0 0.2 0.2 {}
N -160 0 -60 0 {lab=COL}
N -60 -180 -60 0 {lab=COL}
N -60 0 -60 180 {lab=COL}
N -60 -180 -30 -180 {lab=COL}
N -60 180 -30 180 {lab=COL}
N 60 0 160 0 {lab=BUS}
N 60 -180 60 0 {lab=BUS}
N 60 0 60 180 {lab=BUS}
N 30 -180 60 -180 {lab=BUS}
N 30 180 60 180 {lab=BUS}
N -100 -260 0 -260 {lab=CSEL}
N 0 -260 0 -220 {lab=CSEL}
N -100 260 0 260 {lab=CSELB}
N 0 220 0 260 {lab=CSELB}
N 0 -180 0 -90 {lab=VSS}
C {lab_pin.sym} 0 -90 0 1 {name=l1 lab=VSS}
N 0 180 0 90 {lab=VDD}
C {lab_pin.sym} 0 90 0 1 {name=l2 lab=VDD}
