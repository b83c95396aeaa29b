v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ramp: Miller integrator of the column ADC, shared by every column} -20 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -100 -600 0 1 {name=p1 lab=VDD}
C {iopin.sym} -100 -40 0 1 {name=p2 lab=VSS}
C {ipin.sym} -100 -300 0 0 {name=p3 lab=IRAMP}
C {ipin.sym} 1700 -900 3 0 {name=p4 lab=RST}
C {ipin.sym} 400 145 0 0 {name=p5 lab=STEP}
C {ipin.sym} 1380 -830 0 0 {name=p6 lab=FAST}
C {opin.sym} 2100 -400 0 0 {name=p7 lab=RAMP}
N -100 -600 -40 -600 {lab=VDD}
C {lab_pin.sym} -40 -600 0 1 {name=l1 lab=VDD}
N -100 -40 -40 -40 {lab=VSS}
C {lab_pin.sym} -40 -40 0 1 {name=l2 lab=VSS}

T {bias from IRAMP} 0 -350 0 0 0.25 0.25 {}
N -100 -300 40 -300 {lab=IRAMP}
N 40 -300 120 -300 {lab=IRAMP}
N 120 -300 200 -300 {lab=IRAMP}
N 120 -300 120 -230 {lab=IRAMP}
N 200 -300 200 -200 {lab=IRAMP}
N 160 -200 200 -200 {lab=IRAMP}
N 200 -200 300 -200 {lab=IRAMP}
C {sg13g2_pr/cap_cmim.sym} 40 -270 0 0 {name=Cf
model=cap_cmim
w=115e-6
l=115e-6
m=1
spiceprefix=X}
T {Cf 115 x 115 um, 20 pF:
quiets the mirror gate} -150 -250 0 0 0.2 0.2 {}
N 40 -240 40 -200 {lab=VSS}
C {lab_pin.sym} 40 -200 0 0 {name=l3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 -200 0 1 {name=Mdi
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mdi 1/20: IRAMP diode, 1 uA;
long, so gm/I is low} 40 -150 0 0 0.2 0.2 {}
N 120 -200 80 -200 {lab=VSS}
C {lab_pin.sym} 80 -200 0 0 {name=l4 lab=VSS}
N 120 -170 120 -120 {lab=VSS}
C {lab_pin.sym} 120 -120 0 0 {name=l5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -200 0 0 {name=Mnb
l=20u
w=10u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mnb 10 x 1/20: 10 uA
into Mpb} 360 -150 0 0 0.2 0.2 {}
N 340 -200 380 -200 {lab=VSS}
C {lab_pin.sym} 380 -200 0 1 {name=l6 lab=VSS}
N 340 -170 340 -120 {lab=VSS}
C {lab_pin.sym} 340 -120 0 1 {name=l7 lab=VSS}
N 340 -230 340 -420 {lab=pb}
N 340 -450 340 -420 {lab=pb}
N 340 -420 420 -420 {lab=pb}
N 420 -420 420 -480 {lab=pb}
N 380 -480 420 -480 {lab=pb}
N 420 -480 480 -480 {lab=pb}
N 480 -480 480 -500 {lab=pb}
C {lab_wire.sym} 380 -420 0 0 {name=l8 lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -480 0 1 {name=Mpb
l=1u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {Mpb 2 x 5/1: bias diode at 10 uA;
the finger of Mtail, Mpr and Mld2} 160 -540 0 0 0.2 0.2 {}
N 340 -480 300 -480 {lab=VDD}
C {lab_pin.sym} 300 -480 0 0 {name=l9 lab=VDD}
N 340 -510 340 -560 {lab=VDD}
C {lab_pin.sym} 340 -560 0 0 {name=l10 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 480 -530 2 0 {name=Cpb
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
T {Cpb 1 pF: holds pb} 500 -560 0 0 0.2 0.2 {}
N 480 -560 480 -590 {lab=VDD}
C {lab_pin.sym} 480 -590 0 1 {name=l11 lab=VDD}

T {reference and step} 640 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -480 0 0 {name=Mpr
l=1u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {Mpr 4 x 5/1: 20 uA down the
reference, so rlo is low-impedance} 760 -540 0 0 0.2 0.2 {}
N 700 -480 680 -480 {lab=pb}
C {lab_pin.sym} 680 -480 0 0 {name=l12 lab=pb}
N 740 -480 780 -480 {lab=VDD}
C {lab_pin.sym} 780 -480 0 1 {name=l13 lab=VDD}
N 740 -510 740 -560 {lab=VDD}
C {lab_pin.sym} 740 -560 0 1 {name=l14 lab=VDD}
N 740 -450 740 -400 {lab=rhi}
N 740 -400 840 -400 {lab=rhi}
N 840 -400 1040 -400 {lab=rhi}
C {lab_wire.sym} 940 -400 0 0 {name=l15 lab=rhi}
C {sg13g2_pr/rppd.sym} 740 -370 0 0 {name=Rstep
w=1e-6
l=19.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
T {Rstep 1 x 19.7 um, 5.2 kOhm:
the 104 mV step at 20 uA} 560 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 -370 0 0 {name=Chi
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X}
T {Chi 5 pF across Rstep:
rhi rides on rlo} 860 -380 0 0 0.2 0.2 {}
N 740 -340 840 -340 {lab=rlo}
N 740 -340 740 -280 {lab=rlo}
N 740 -280 740 -250 {lab=rlo}
N 740 -280 800 -280 {lab=rlo}
N 800 -280 800 -220 {lab=rlo}
N 780 -220 800 -220 {lab=rlo}
N 800 -280 920 -280 {lab=rlo}
N 920 -280 1140 -280 {lab=rlo}
C {lab_wire.sym} 1000 -280 0 0 {name=l16 lab=rlo}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -220 0 1 {name=Mrd
l=1u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mrd 40/1: rlo ~0.7 V, where the
sink needs no more; 1/gm 3 kOhm} 560 -150 0 0 0.2 0.2 {}
N 740 -220 700 -220 {lab=VSS}
C {lab_pin.sym} 700 -220 0 0 {name=l17 lab=VSS}
N 740 -190 740 -170 {lab=VSS}
C {lab_pin.sym} 740 -170 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 920 -250 0 0 {name=Clo
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X}
T {Clo 5 pF: takes INP's charge
at the step} 935 -215 0 0 0.2 0.2 {}
N 920 -220 920 -180 {lab=VSS}
C {lab_pin.sym} 920 -180 0 1 {name=l19 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 -370 0 0 {name=Mshi
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mshi 2/0.45: INP to rhi
through AZ} 1060 -470 0 0 0.2 0.2 {}
N 1000 -370 980 -370 {lab=stepb}
C {lab_pin.sym} 980 -370 0 0 {name=l20 lab=stepb}
N 1040 -370 1070 -370 {lab=VSS}
C {lab_pin.sym} 1070 -370 0 1 {name=l21 lab=VSS}
N 1040 -340 1140 -340 {lab=INP}
N 1140 -340 1280 -340 {lab=INP}
C {lab_wire.sym} 1220 -340 0 0 {name=l22 lab=INP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -310 0 0 {name=Mslo
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mslo 2/0.45: INP to rlo
after the step} 1060 -250 0 0 0.2 0.2 {}
N 1100 -310 1080 -310 {lab=stepd}
C {lab_pin.sym} 1080 -310 0 0 {name=l23 lab=stepd}
N 1140 -310 1180 -310 {lab=VSS}
C {lab_pin.sym} 1180 -310 0 1 {name=l24 lab=VSS}

T {STEP: rhi lets go before rlo takes INP, both ways} 400 30 0 0 0.25 0.25 {}
N 400 145 480 145 {lab=STEP}
N 480 100 480 145 {lab=STEP}
N 480 145 480 190 {lab=STEP}
N 480 100 500 100 {lab=STEP}
N 480 190 500 190 {lab=STEP}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 100 0 0 {name=Mi1p
l=2u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {Mi1p, Mi2p 1/2: weak pull-ups,
so a switch turns on late} 340 240 0 0 0.2 0.2 {}
N 540 100 580 100 {lab=VDD}
C {lab_pin.sym} 580 100 0 1 {name=l25 lab=VDD}
N 540 70 540 50 {lab=VDD}
C {lab_pin.sym} 540 50 0 1 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 190 0 0 {name=Mi1n
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mi1n, Mi2n 2/0.45: strong pull-downs,
so a switch turns off early} 620 240 0 0 0.2 0.2 {}
N 540 190 580 190 {lab=VSS}
C {lab_pin.sym} 580 190 0 1 {name=l27 lab=VSS}
N 540 220 540 240 {lab=VSS}
C {lab_pin.sym} 540 240 0 1 {name=l28 lab=VSS}
N 540 130 540 145 {lab=stepb}
N 540 145 540 160 {lab=stepb}
N 540 145 680 145 {lab=stepb}
C {lab_wire.sym} 610 145 0 0 {name=l29 lab=stepb}
N 680 100 680 145 {lab=stepb}
N 680 145 680 190 {lab=stepb}
N 680 100 700 100 {lab=stepb}
N 680 190 700 190 {lab=stepb}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 100 0 0 {name=Mi2p
l=2u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 740 100 780 100 {lab=VDD}
C {lab_pin.sym} 780 100 0 1 {name=l30 lab=VDD}
N 740 70 740 50 {lab=VDD}
C {lab_pin.sym} 740 50 0 1 {name=l31 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 190 0 0 {name=Mi2n
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 740 190 780 190 {lab=VSS}
C {lab_pin.sym} 780 190 0 1 {name=l32 lab=VSS}
N 740 220 740 240 {lab=VSS}
C {lab_pin.sym} 740 240 0 1 {name=l33 lab=VSS}
N 740 130 740 145 {lab=stepd}
N 740 145 740 160 {lab=stepd}
N 740 145 840 145 {lab=stepd}
C {lab_pin.sym} 840 145 0 1 {name=l34 lab=stepd}

T {amplifier} 1300 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -480 0 0 {name=Mtail
l=1u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {Mtail 2 x 5/1: 10 uA} 1240 -530 0 0 0.2 0.2 {}
N 1380 -480 1360 -480 {lab=pb}
C {lab_pin.sym} 1360 -480 0 0 {name=l35 lab=pb}
N 1420 -480 1440 -480 {lab=VDD}
C {lab_pin.sym} 1440 -480 0 1 {name=l36 lab=VDD}
N 1420 -510 1420 -540 {lab=VDD}
C {lab_pin.sym} 1420 -540 0 1 {name=l37 lab=VDD}
N 1420 -450 1420 -420 {lab=tail}
N 1320 -420 1420 -420 {lab=tail}
N 1420 -420 1520 -420 {lab=tail}
C {lab_wire.sym} 1370 -420 0 0 {name=l63 lab=tail}
N 1320 -420 1320 -370 {lab=tail}
N 1520 -420 1520 -370 {lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -340 0 0 {name=Min_p
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {Min_p, Min_n 20/1: gm ~60 uS,
unity gain at 6-9 MHz with Cc} 1180 -450 0 0 0.2 0.2 {}
N 1320 -340 1350 -340 {lab=tail}
C {lab_pin.sym} 1350 -340 0 1 {name=l38 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -340 0 1 {name=Min_n
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1520 -340 1490 -340 {lab=tail}
C {lab_pin.sym} 1490 -340 0 0 {name=l39 lab=tail}
N 1320 -310 1320 -280 {lab=o1}
N 1320 -280 1320 -230 {lab=o1}
N 1320 -280 1700 -280 {lab=o1}
C {lab_wire.sym} 1420 -280 0 0 {name=l40 lab=o1}
N 1520 -310 1520 -260 {lab=d1}
N 1520 -260 1520 -230 {lab=d1}
N 1420 -260 1520 -260 {lab=d1}
C {lab_wire.sym} 1470 -260 0 0 {name=l64 lab=d1}
N 1420 -260 1420 -200 {lab=d1}
N 1360 -200 1420 -200 {lab=d1}
N 1420 -200 1480 -200 {lab=d1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 -200 0 1 {name=Mld_b
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mld_a, Mld_b 2/1: mirror load} 1360 -120 0 0 0.2 0.2 {}
N 1320 -200 1290 -200 {lab=VSS}
C {lab_pin.sym} 1290 -200 0 0 {name=l41 lab=VSS}
N 1320 -170 1320 -140 {lab=VSS}
C {lab_pin.sym} 1320 -140 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -200 0 0 {name=Mld_a
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1520 -200 1550 -200 {lab=VSS}
C {lab_pin.sym} 1550 -200 0 1 {name=l43 lab=VSS}
N 1520 -170 1520 -140 {lab=VSS}
C {lab_pin.sym} 1520 -140 0 1 {name=l44 lab=VSS}
N 1700 -280 1700 -330 {lab=o1}
N 1700 -280 1700 -200 {lab=o1}
N 1700 -200 1780 -200 {lab=o1}
C {sg13g2_pr/cap_cmim.sym} 1730 -330 3 0 {name=Cc
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
T {Cc 26 x 26 um, 1.0 pF} 1660 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1790 -330 3 0 {name=Rz
w=1e-6
l=70e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
T {Rz 1 x 70 um, 18 kOhm: zero on the
second pole with 20 pF on RAMP} 1840 -320 0 0 0.2 0.2 {}
C {lab_wire.sym} 1760 -330 0 0 {name=l45 lab=cz}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -200 0 0 {name=Mcs
l=0.5u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mcs 40/0.5: gm ~1 mS} 1850 -170 0 0 0.2 0.2 {}
N 1820 -200 1850 -200 {lab=VSS}
C {lab_pin.sym} 1850 -200 0 1 {name=l46 lab=VSS}
N 1820 -170 1820 -140 {lab=VSS}
C {lab_pin.sym} 1820 -140 0 1 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -480 0 0 {name=Mld2
l=1u
w=60u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {Mld2 12 x 5/1: 60 uA} 1850 -520 0 0 0.2 0.2 {}
N 1780 -480 1760 -480 {lab=pb}
C {lab_pin.sym} 1760 -480 0 0 {name=l48 lab=pb}
N 1820 -480 1850 -480 {lab=VDD}
C {lab_pin.sym} 1850 -480 0 1 {name=l49 lab=VDD}
N 1820 -510 1820 -540 {lab=VDD}
C {lab_pin.sym} 1820 -540 0 1 {name=l50 lab=VDD}
N 1820 -450 1820 -400 {lab=RAMP}
N 1820 -400 1820 -330 {lab=RAMP}
N 1820 -330 1820 -230 {lab=RAMP}
N 1820 -400 2000 -400 {lab=RAMP}
N 2000 -400 2100 -400 {lab=RAMP}

T {integrator} 1560 -960 0 0 0.25 0.25 {}
N 2000 -400 2000 -700 {lab=RAMP}
N 2000 -700 2000 -800 {lab=RAMP}
N 1730 -700 2000 -700 {lab=RAMP}
N 1730 -800 2000 -800 {lab=RAMP}
N 1560 -340 1600 -340 {lab=INN}
N 1600 -340 1600 -620 {lab=INN}
N 1600 -620 1600 -700 {lab=INN}
N 1600 -700 1600 -740 {lab=INN}
N 1600 -740 1600 -800 {lab=INN}
N 1600 -700 1670 -700 {lab=INN}
N 1600 -800 1670 -800 {lab=INN}
C {lab_wire.sym} 1600 -660 0 0 {name=l51 lab=INN}
C {sg13g2_pr/cap_cmim.sym} 1700 -700 3 0 {name=Cr
model=cap_cmim
w=123.5e-6
l=123.5e-6
m=1
spiceprefix=X}
T {Cr 123.5 x 123.5 um, 22.9 pF: 0.71 V in
4096 counts at 1 uA; bottom plate on RAMP} 1720 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -820 1 0 {name=Mrst
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mrst 4/0.45: 0.4 kOhm, empties Cr
in ~100 ns} 1760 -880 0 0 0.2 0.2 {}
N 1700 -840 1700 -900 {lab=RST}
N 1700 -800 1700 -770 {lab=VSS}
C {lab_pin.sym} 1700 -770 0 1 {name=l52 lab=VSS}
N 1600 -620 1680 -620 {lab=INN}
N 1680 -620 1680 -590 {lab=INN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 -560 0 0 {name=Msk
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Msk 1/20: the ramp
current, 1:1 with Mdi} 1710 -590 0 0 0.2 0.2 {}
N 1640 -560 1620 -560 {lab=IRAMP}
C {lab_pin.sym} 1620 -560 0 0 {name=l53 lab=IRAMP}
N 1680 -560 1710 -560 {lab=VSS}
C {lab_pin.sym} 1710 -560 0 1 {name=l54 lab=VSS}
N 1680 -530 1680 -510 {lab=VSS}
C {lab_pin.sym} 1680 -510 0 1 {name=l55 lab=VSS}
N 1580 -740 1600 -740 {lab=INN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 -760 1 0 {name=Mfast
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mfast, Mdump 1/0.45: Mfk's 3 uA
into INN in 10-bit mode,
else to VDD, so Mfk never
leaves saturation} 1240 -960 0 0 0.2 0.2 {}
N 1550 -780 1550 -790 {lab=FAST}
C {lab_pin.sym} 1550 -790 0 1 {name=l56 lab=FAST}
N 1550 -740 1550 -720 {lab=VSS}
C {lab_pin.sym} 1550 -720 0 1 {name=l57 lab=VSS}
N 1500 -800 1500 -740 {lab=fast_d}
N 1500 -740 1500 -660 {lab=fast_d}
C {lab_wire.sym} 1500 -700 0 0 {name=l65 lab=fast_d}
N 1500 -740 1520 -740 {lab=fast_d}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -630 0 0 {name=Mfk
l=20u
w=3u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mfk 3 x 1/20} 1380 -600 0 0 0.2 0.2 {}
N 1460 -630 1440 -630 {lab=IRAMP}
C {lab_pin.sym} 1440 -630 0 0 {name=l58 lab=IRAMP}
N 1500 -630 1530 -630 {lab=VSS}
C {lab_pin.sym} 1530 -630 0 1 {name=l59 lab=VSS}
N 1500 -600 1500 -580 {lab=VSS}
C {lab_pin.sym} 1500 -580 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -830 0 0 {name=Mdump
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1380 -830 1460 -830 {lab=FAST}
N 1500 -830 1530 -830 {lab=VDD}
C {lab_pin.sym} 1530 -830 0 1 {name=l61 lab=VDD}
N 1500 -860 1500 -880 {lab=VDD}
C {lab_pin.sym} 1500 -880 0 1 {name=l62 lab=VDD}
