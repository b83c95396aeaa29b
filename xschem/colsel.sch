v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {colsel: hv transmission gate from COL to BUS} -500 -700 0 0 0.3 0.3 {}
C {iopin.sym} -500 -350 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -320 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -290 0 0 {name=p3 lab=CSEL}
C {ipin.sym} -500 -260 0 0 {name=p4 lab=CSELB}
C {iopin.sym} -500 -230 0 0 {name=p5 lab=COL}
C {iopin.sym} -500 -200 0 0 {name=p6 lab=BUS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=Msw_n
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=COL}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=CSEL}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=BUS}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSS}
T {Msw_n 1/0.45: passes the span bottom; narrow for little charge and junction} 60 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -50 0 0 {name=Msw_p
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -80 0 1 {name=l5 lab=BUS}
C {lab_pin.sym} -20 -50 0 0 {name=l6 lab=CSELB}
C {lab_pin.sym} 20 -20 0 1 {name=l7 lab=COL}
C {lab_pin.sym} 20 -50 0 1 {name=l8 lab=VDD}
T {Msw_p 2/0.4: passes the top, where Msw_n has body effect} 60 -110 0 0 0.2 0.2 {}
