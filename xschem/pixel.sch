v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pixel: n-channel sample-and-hold pixel, select on the follower's drain} -140 -500 0 0 0.3 0.3 {}
C {iopin.sym} 1780 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -120 -400 0 1 {name=p2 lab=VRST}
C {iopin.sym} -120 -200 0 1 {name=p3 lab=PD}
C {ipin.sym} -80 -300 0 0 {name=p4 lab=DRST}
C {ipin.sym} 800 -300 0 0 {name=p5 lab=CRST}
C {ipin.sym} 440 -120 0 0 {name=p6 lab=SMP}
C {ipin.sym} 1300 -320 0 0 {name=p7 lab=RSEL}
C {iopin.sym} 1780 -120 0 0 {name=p8 lab=COL}
C {iopin.sym} -120 -60 0 1 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=Mrst_pd
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mrst_pd (M1) 1/0.6: off at VAB, the PD clamp;
W for 20 uA with PD above -0.1 V at ss_hot} 110 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -300 0 0 {name=Mrst_h
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mrst_h (M2) 0.3/0.5: least junction on hold;
flushes 250 fF in 80 ns} 990 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -180 3 0 {name=Msmp
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Msmp (M4) 0.3/2: off leak into an
over-lit PD <= 1 pA at ff_hot (R4)} 580 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -130 0 0 {name=Csh
model=cap_cmim
w=12.9e-6
l=12.9e-6
m=1
spiceprefix=X}
T {Csh (C1) 12.9 x 12.9 um, 230-280 fF
by corner (model bench): kT/C 147 uV
at ff_hot} 1040 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 -200 0 0 {name=Msf
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Msf (M5) 2/1: L 1 halves DIBL, so the gain
varies less over the span} 1480 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 -320 0 0 {name=Msel
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Msel (M9) 2/0.45: on the drain, its drop
costs Vds headroom, not COL} 1480 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/dantenna.sym} 20 -130 0 0 {name=Dpd
model=dantenna
l=18.5u
w=18.5u
spiceprefix=X
}
T {Dpd: the photodiode, n+ on p-substrate;
342 um2 sets C_pd for the span at the
clamp (F13)} 110 -170 0 0 0.2 0.2 {}
N -120 -400 20 -400 {lab=VRST}
N 20 -400 900 -400 {lab=VRST}
N 20 -400 20 -330 {lab=VRST}
N 900 -400 900 -330 {lab=VRST}
N -80 -300 -20 -300 {lab=DRST}
N 20 -300 60 -300 {lab=VSS}
C {lab_pin.sym} 60 -300 0 1 {name=l1 lab=VSS}
N 20 -270 20 -200 {lab=PD}
N -120 -200 20 -200 {lab=PD}
N 20 -200 20 -160 {lab=PD}
N 20 -200 490 -200 {lab=PD}
N 20 -100 20 -60 {lab=VSS}
N -120 -60 20 -60 {lab=VSS}
N 20 -60 900 -60 {lab=VSS}
N 520 -200 520 -290 {lab=VSS}
C {lab_pin.sym} 520 -290 0 1 {name=l2 lab=VSS}
N 440 -120 520 -120 {lab=SMP}
N 520 -120 520 -160 {lab=SMP}
N 550 -200 900 -200 {lab=hold}
C {lab_wire.sym} 1000 -200 0 0 {name=l3 lab=hold}
N 900 -200 1000 -200 {lab=hold}
N 1000 -200 1360 -200 {lab=hold}
N 900 -270 900 -200 {lab=hold}
N 900 -200 900 -160 {lab=hold}
N 900 -100 900 -60 {lab=VSS}
N 800 -300 860 -300 {lab=CRST}
N 900 -300 940 -300 {lab=VSS}
C {lab_pin.sym} 940 -300 0 1 {name=l4 lab=VSS}
N 1300 -320 1360 -320 {lab=RSEL}
N 1400 -320 1440 -320 {lab=VSS}
C {lab_pin.sym} 1440 -320 0 1 {name=l5 lab=VSS}
N 1400 -350 1400 -400 {lab=VDD}
N 1400 -400 1780 -400 {lab=VDD}
N 1400 -290 1400 -260 {lab=sfd}
C {lab_wire.sym} 1400 -260 0 0 {name=l6 lab=sfd}
N 1400 -260 1400 -230 {lab=sfd}
N 1400 -200 1440 -200 {lab=VSS}
C {lab_pin.sym} 1440 -200 0 1 {name=l7 lab=VSS}
N 1400 -170 1400 -120 {lab=COL}
N 1400 -120 1780 -120 {lab=COL}
