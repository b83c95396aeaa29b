v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {colsel: hv transmission gate from a pixel column COL (0.45-1.9 V) to the amp input BUS.
On: CSEL = VDD, CSELB = VSS. Off (idle): CSEL = VSS, CSELB = VDD. NMOS body VSS, PMOS body VDD.
Ron 1.6-4.3 kOhm over COL 0.45-1.9 V at ss_cold (VDD 3.0 V), 1.8-2.4 kOhm at ff_hot: with ~100 fF
on BUS the switch's time constant is < 0.5 ns against the 150 ns settle budget.
An idle copy adds ~1.5 fF of junction to BUS (15 idle: ~22 fF); off-leak 14 pA at ff_hot, 1.9 V across
(15 idle through an on-switch: < 1 uV on BUS).
Turn-off injection: ~0.5-1 fC onto COL (driven by the follower and column source, not hold),
1.3-2.3 fC onto BUS (after the sample instant). Checked by: settle, spread (in the channel).
Ports: VDD VSS CSEL CSELB COL BUS.} -500 -700 0 0 0.3 0.3 {}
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
T {Msw_n: W/L 1/0.45 (min L): carries COL at the span bottom (Vgs up to
2.55 V); 1 um keeps its channel charge ~1 fC and its junction on BUS small.} 60 -360 0 0 0.2 0.2 {}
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
T {Msw_p: W/L 2/0.4 (min L): carries the column's top (1.9 V at ff_hot) where
Msw_n has body effect; 2x Msw_n for hole mobility; caps Ron at 4.3 kOhm.} 60 -110 0 0 0.2 0.2 {}
