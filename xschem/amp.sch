v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amp: two-stage Miller amplifier of the readout core, 5 pF at unity gain} -60 -680 0 0 0.3 0.3 {}
C {iopin.sym} -40 -560 0 1 {name=p1 lab=VDD}
C {iopin.sym} -40 0 0 1 {name=p2 lab=VSS}
C {ipin.sym} 20 -120 0 0 {name=p3 lab=NBIAS}
C {ipin.sym} 1280 -300 0 1 {name=p4 lab=INP}
C {ipin.sym} 680 -300 0 0 {name=p5 lab=INN}
C {opin.sym} 2220 -290 0 0 {name=p6 lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -120 0 0 {name=Mnp
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mnp 10/2: 5 uA into Mpb, half of Mb;
same L and finger as Mb} 210 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -460 0 0 {name=Mpb
l=1u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {Mpb 5/1: bias diode at 5 uA;
the finger of Mtail and Mld2} 210 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 -460 2 0 {name=Cpb
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
T {Cpb 26 x 26 um, 1.0 pF: holds pb
while OUT slews (I_2 sagged 18 %)} 650 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -460 0 0 {name=Mtail
l=1u
w=65u
ng=13
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {Mtail 13 x 5/1: I_tail 65 uA, SR ~33 V/us;
saturated to CM 1.9 V} 1070 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 1 {name=Min_p
l=0.5u
w=30u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {Min_p 30/0.5: gm ~300 uS, GBW ~24 MHz;
short L, small Cgs on the follower} 1240 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -300 0 0 {name=Min_n
l=0.5u
w=30u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {Min_n: as Min_p, common
centroid with it} 870 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -120 0 0 {name=Mld_b
l=1u
w=12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mld_b 12/1: L 1 for stage-1 gain;
common centroid with Mld_a} 1270 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -120 0 1 {name=Mld_a
l=1u
w=12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mld_a: mirror diode as
Mld_b, pole at d1
above 500 MHz} 835 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 -120 0 0 {name=Mcs
l=0.5u
w=200u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mcs 200/0.5: gm ~3.4 mS, p2 >= 3 GBW;
short L, C1 ~0.2 pF} 1990 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -460 0 0 {name=Mld2
l=1u
w=200u
ng=40
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {Mld2 40 x 5/1: I_2 ~215 uA,
rising SR ~32 V/us} 1990 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1530 -290 3 0 {name=Cc
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X}
T {Cc 36 x 36 um, 1.94 pF:
sets GBW and SR;
bottom plate on cz} 1400 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1650 -290 3 0 {name=Rz
w=2e-6
l=3.1e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
T {Rz 2 x 3.1 um, ~440 Ohm
= 1.5/gm(Mcs): zero far
out in the LHP (R9)} 1700 -275 0 0 0.2 0.2 {}
N -40 -560 120 -560 {lab=VDD}
N 120 -560 560 -560 {lab=VDD}
N 560 -560 980 -560 {lab=VDD}
N 980 -560 1900 -560 {lab=VDD}
N 120 -560 120 -490 {lab=VDD}
N 560 -560 560 -490 {lab=VDD}
N 980 -560 980 -490 {lab=VDD}
N 1900 -560 1900 -490 {lab=VDD}
N -40 0 120 0 {lab=VSS}
N 120 0 780 0 {lab=VSS}
N 780 0 1180 0 {lab=VSS}
N 1180 0 1900 0 {lab=VSS}
N 120 -90 120 0 {lab=VSS}
N 780 -90 780 0 {lab=VSS}
N 1180 -90 1180 0 {lab=VSS}
N 1900 -90 1900 0 {lab=VSS}
N 20 -120 80 -120 {lab=NBIAS}
N 120 -120 160 -120 {lab=VSS}
C {lab_pin.sym} 160 -120 0 1 {name=l1 lab=VSS}
N 120 -460 160 -460 {lab=VDD}
C {lab_pin.sym} 160 -460 0 1 {name=l2 lab=VDD}
N 120 -150 120 -400 {lab=pb}
N 120 -430 120 -400 {lab=pb}
N 80 -460 60 -460 {lab=pb}
N 60 -460 60 -400 {lab=pb}
N 60 -400 120 -400 {lab=pb}
N 120 -400 560 -400 {lab=pb}
N 560 -430 560 -400 {lab=pb}
N 560 -400 900 -400 {lab=pb}
C {lab_wire.sym} 760 -400 0 0 {name=l3 lab=pb}
N 900 -400 900 -460 {lab=pb}
N 900 -460 940 -460 {lab=pb}
N 900 -460 900 -520 {lab=pb}
N 900 -520 1840 -520 {lab=pb}
N 1840 -520 1840 -460 {lab=pb}
N 1840 -460 1860 -460 {lab=pb}
N 980 -460 1020 -460 {lab=VDD}
C {lab_pin.sym} 1020 -460 0 1 {name=l4 lab=VDD}
N 980 -430 980 -380 {lab=tail}
N 780 -380 850 -380 {lab=tail}
N 850 -380 980 -380 {lab=tail}
N 980 -380 1110 -380 {lab=tail}
C {lab_wire.sym} 1040 -380 0 0 {name=l5 lab=tail}
N 1110 -380 1180 -380 {lab=tail}
N 780 -330 780 -380 {lab=tail}
N 1180 -330 1180 -380 {lab=tail}
N 780 -300 850 -300 {lab=tail}
N 850 -300 850 -380 {lab=tail}
N 1180 -300 1110 -300 {lab=tail}
N 1110 -300 1110 -380 {lab=tail}
N 680 -300 740 -300 {lab=INN}
N 1220 -300 1280 -300 {lab=INP}
N 780 -270 780 -200 {lab=d1}
N 780 -200 780 -150 {lab=d1}
N 780 -200 980 -200 {lab=d1}
C {lab_wire.sym} 880 -200 0 0 {name=l6 lab=d1}
N 980 -200 980 -120 {lab=d1}
N 820 -120 980 -120 {lab=d1}
N 980 -120 1140 -120 {lab=d1}
N 780 -120 740 -120 {lab=VSS}
C {lab_pin.sym} 740 -120 0 0 {name=l7 lab=VSS}
N 1180 -120 1220 -120 {lab=VSS}
C {lab_pin.sym} 1220 -120 0 1 {name=l8 lab=VSS}
N 1180 -270 1180 -200 {lab=o1}
N 1180 -200 1180 -150 {lab=o1}
N 1180 -200 1460 -200 {lab=o1}
C {lab_wire.sym} 1320 -200 0 0 {name=l9 lab=o1}
N 1460 -200 1840 -200 {lab=o1}
N 1840 -200 1840 -120 {lab=o1}
N 1840 -120 1860 -120 {lab=o1}
N 1460 -200 1460 -290 {lab=o1}
N 1460 -290 1500 -290 {lab=o1}
N 1560 -290 1620 -290 {lab=cz}
C {lab_wire.sym} 1590 -290 0 0 {name=l10 lab=cz}
N 1680 -290 1900 -290 {lab=OUT}
N 1900 -430 1900 -290 {lab=OUT}
N 1900 -290 1900 -150 {lab=OUT}
N 1900 -290 2220 -290 {lab=OUT}
N 1900 -460 1940 -460 {lab=VDD}
C {lab_pin.sym} 1940 -460 0 1 {name=l11 lab=VDD}
N 1900 -120 1940 -120 {lab=VSS}
C {lab_pin.sym} 1940 -120 0 1 {name=l12 lab=VSS}
