v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amp: two-stage Miller amplifier of the readout core, 5 pF at unity gain} -600 -760 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=NBIAS}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=INP}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=INN}
C {opin.sym} -600 -250 0 0 {name=p6 lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -400 0 0 {name=Mnp
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mnp 10/2: 5 uA into Mpb, half of Mb; same L and finger as Mb} -140 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 -430 0 1 {name=l1 lab=pb}
C {lab_pin.sym} -220 -400 0 0 {name=l2 lab=NBIAS}
C {lab_pin.sym} -180 -370 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -180 -400 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -150 0 0 {name=Mpb
l=1u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {Mpb 5/1: bias diode at 5 uA; the finger of Mtail and Mld2} -140 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 -120 0 1 {name=l5 lab=pb}
C {lab_pin.sym} -220 -150 0 0 {name=l6 lab=pb}
C {lab_pin.sym} -180 -180 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -180 -150 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} -200 100 0 0 {name=Cpb
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
T {Cpb 26 x 26 um, 1.0 pF: holds pb while OUT slews (I_2 sagged 18 %)} -140 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 70 0 1 {name=l9 lab=pb}
C {lab_pin.sym} -200 130 0 1 {name=l10 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=Mtail
l=1u
w=65u
ng=13
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {Mtail 13 x 5/1: I_tail 65 uA, SR ~33 V/us; saturated to CM 1.9 V} 460 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -370 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 380 -400 0 0 {name=l12 lab=pb}
C {lab_pin.sym} 420 -430 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 420 -400 0 1 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -150 0 0 {name=Min_p
l=0.5u
w=30u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {Min_p 30/0.5: gm ~300 uS, GBW ~24 MHz; short L, small Cgs on the follower} 460 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -120 0 1 {name=l15 lab=o1}
C {lab_pin.sym} 380 -150 0 0 {name=l16 lab=INP}
C {lab_pin.sym} 420 -180 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 420 -150 0 1 {name=l18 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -150 0 0 {name=Min_n
l=0.5u
w=30u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {Min_n: as Min_p, common centroid with it} 1060 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -120 0 1 {name=l19 lab=d1}
C {lab_pin.sym} 980 -150 0 0 {name=l20 lab=INN}
C {lab_pin.sym} 1020 -180 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 1020 -150 0 1 {name=l22 lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=Mld_b
l=1u
w=12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mld_b 12/1: L 1 for stage-1 gain; common centroid with Mld_a} 460 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 70 0 1 {name=l23 lab=o1}
C {lab_pin.sym} 380 100 0 0 {name=l24 lab=d1}
C {lab_pin.sym} 420 130 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=Mld_a
l=1u
w=12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mld_a: mirror diode as Mld_b, pole at d1 above 500 MHz} 1060 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 70 0 1 {name=l27 lab=d1}
C {lab_pin.sym} 980 100 0 0 {name=l28 lab=d1}
C {lab_pin.sym} 1020 130 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1020 100 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 100 0 0 {name=Mcs
l=0.5u
w=200u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mcs 200/0.5: gm ~3.4 mS, p2 >= 3 GBW; short L, C1 ~0.2 pF} 1660 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 70 0 1 {name=l31 lab=OUT}
C {lab_pin.sym} 1580 100 0 0 {name=l32 lab=o1}
C {lab_pin.sym} 1620 130 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1620 100 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -400 0 0 {name=Mld2
l=1u
w=200u
ng=40
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {Mld2 40 x 5/1: I_2 ~215 uA, rising SR ~32 V/us} 1660 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -370 0 1 {name=l35 lab=OUT}
C {lab_pin.sym} 1580 -400 0 0 {name=l36 lab=pb}
C {lab_pin.sym} 1620 -430 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1620 -400 0 1 {name=l38 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1600 400 0 0 {name=Cc
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X}
T {Cc 36 x 36 um, 1.94 pF: sets GBW and SR; bottom plate on cz} 1660 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 370 0 1 {name=l39 lab=o1}
C {lab_pin.sym} 1600 430 0 1 {name=l40 lab=cz}
C {sg13g2_pr/rppd.sym} 1600 700 0 0 {name=Rz
w=2e-6
l=3.1e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
T {Rz 2 x 3.1 um, ~440 Ohm = 1.5/gm(Mcs): zero far out in the LHP (R9)} 1660 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 670 0 1 {name=l41 lab=cz}
C {lab_pin.sym} 1600 730 0 1 {name=l42 lab=OUT}
