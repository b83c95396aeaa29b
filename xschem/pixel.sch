v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pixel: n-channel sample-and-hold pixel, select on the follower's drain} -400 -700 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VRST}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=PD}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=DRST}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=CRST}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=SMP}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=RSEL}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=COL}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=Mrst_pd
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mrst_pd (M1) 1/0.6: off at VAB, the PD clamp; W for 20 uA with PD above -0.1 V at ss_hot} 60 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VRST}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=DRST}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=PD}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=Mrst_h
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mrst_h (M2) 0.3/0.5: least junction on hold; flushes 250 fF in 80 ns} 60 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=VRST}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=CRST}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=hold}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=Msmp
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Msmp (M4) 0.3/2: off leak into an over-lit PD <= 1 pA at ff_hot (R4)} 60 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 1 {name=l9 lab=PD}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=SMP}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=hold}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=Csh
model=cap_cmim
w=12.9e-6
l=12.9e-6
m=1
spiceprefix=X}
T {Csh (C1) 12.9 x 12.9 um, 230-280 fF by corner (model bench): kT/C 147 uV at ff_hot} 60 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 270 0 1 {name=l13 lab=hold}
C {lab_pin.sym} 0 330 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -300 0 0 {name=Msf
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Msf (M5) 2/1: L 1 halves DIBL, so the gain varies less over the span} 660 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -330 0 1 {name=l15 lab=sfd}
C {lab_pin.sym} 580 -300 0 0 {name=l16 lab=hold}
C {lab_pin.sym} 620 -270 0 1 {name=l17 lab=COL}
C {lab_pin.sym} 620 -300 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=Msel
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Msel (M9) 2/0.45: on the drain, its drop costs Vds headroom, not COL} 660 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -130 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 580 -100 0 0 {name=l20 lab=RSEL}
C {lab_pin.sym} 620 -70 0 1 {name=l21 lab=sfd}
C {lab_pin.sym} 620 -100 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/dantenna.sym} 600 300 0 0 {name=Dpd
model=dantenna
l=18.5u
w=18.5u
spiceprefix=X
}
T {Dpd: the photodiode, n+ on p-substrate; 342 um2 sets C_pd for the span at the clamp (F13)} 660 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 270 0 1 {name=l23 lab=PD}
C {lab_pin.sym} 600 330 0 1 {name=l24 lab=VSS}
