v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvlsh: hv level-shifting driver, VDDD logic in, VLO..VDD out} -160 -900 0 0 0.3 0.3 {}
T {The two NANDs are cross-coupled, so a pull-down turns off only after the other one is on
(make before break). The low latch node stays held while the other node falls 3.6 V, which
would otherwise kick it 0.3 V below VSS through the latch PMOS's gate-drain charge (F16).
The outputs hang on their own inverters, so that a line moved from outside cannot reach the
latch through the output devices' gate-drain charge.} -160 -840 0 0 0.2 0.2 {}
C {iopin.sym} -140 -720 0 1 {name=p1 lab=VDD}
C {iopin.sym} -140 -690 0 1 {name=p2 lab=VDDD}
C {iopin.sym} -140 -660 0 1 {name=p3 lab=VSS}
C {iopin.sym} 3560 -320 0 0 {name=p4 lab=VLO}
C {ipin.sym} -140 -440 0 0 {name=p5 lab=IN}
C {opin.sym} 3560 -440 0 0 {name=p6 lab=OUT}
C {opin.sym} 3560 -140 0 0 {name=p7 lab=OUTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=Minv_p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {Minv_p 0.6/0.13: P/N 2:1 for mobility;
drives two lv gates} 120 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -380 0 0 {name=Minv_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {Minv_n 0.3/0.13} 120 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -500 0 0 {name=Mga_p1
l=0.25u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {Mga_p1, Mga_p2 0.15/0.25: minimum W;
turn Mpd on in ~0.5 ns, and a faster edge
lifts the high latch node over VDD through
Mpd's Cgd. L 0.25 so the stacked gate
contacts keep their metal 1 space} 560 -565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -500 0 1 {name=Mga_p2
l=0.25u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -380 0 1 {name=Mga_n1
l=0.25u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {Mga_n1, Mga_n2 0.3/0.25: switches only,
Mlimit sets the turn-off slope;
L as the pull-ups} 560 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -260 0 0 {name=Mga_n2
l=0.25u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -500 0 1 {name=Mgb_p1
l=0.25u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {Mgb_*: as Mga_*, the other half} 1250 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -500 0 0 {name=Mgb_p2
l=0.25u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -380 0 0 {name=Mgb_n1
l=0.25u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -260 0 1 {name=Mgb_n2
l=0.25u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -140 0 0 {name=Mlimit
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {Mlimit 0.15/1, gate on VDDD: 13-17 uA,
so a pull-down gate falls in ~1 ns and Mpd
lets go only after the other latch node is
down; a switching gate of this size would
kick its drain 0.15 V} 1120 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 -500 0 0 {name=Mpu_a
l=1.5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {Mpu_a 0.3/1.5: ~17 uA at ss_cold,
so the pull-down wins ~6.5x} 1900 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 -380 0 0 {name=Mpd_a
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mpd_a 4/0.45: 110 uA at Vgs 1.08 V,
ss_cold; flips down to VDDD 0.85 V} 1900 -415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -500 0 0 {name=Mpu_b
l=1.5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {Mpu_b: as Mpu_a, matched latch half} 2320 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -380 0 0 {name=Mpd_b
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mpd_b: as Mpd_a, matched latch half} 2320 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 -500 0 0 {name=Mdrv_p
l=0.8u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {Mdrv_p 0.5/0.8, Mdrv_n 0.3/0.6: the latch drives
only these gates, so a line pulled by its pixels
(VRST when DRST opens the resets) no longer
reaches it through Mout's Cgd. Weak against
Mout's gates, so that out_gate's edge kicks an
unloaded OUT (VRST's, DRST's OUTB) under
0.1 V past the rail} 2770 -565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 -380 0 0 {name=Mdrv_n
l=0.6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 -200 0 0 {name=Mdrvb_p
l=0.8u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {Mdrvb_*: as Mdrv_*} 2770 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 -80 0 0 {name=Mdrvb_n
l=0.6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 -500 0 0 {name=Mout_p
l=0.4u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {Mout_p 5/0.4: holds the line at VDD while
out_gate rises and Mout_n waits for
VAB + Vth; its gate slows out_gate} 3240 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 -380 0 0 {name=Mout_n
l=0.45u
w=2.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mout_n 2.5/0.45: source on VLO,
Vgs >= 1.8 V with VLO at VAB; P/N 2:1} 3240 -415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 -200 0 0 {name=Moutb_p
l=0.4u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {Moutb_p: as Mout_p} 3240 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 -80 0 0 {name=Moutb_n
l=0.45u
w=2.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Moutb_n: as Mout_n} 3240 -95 0 0 0.2 0.2 {}
N -140 -440 -80 -440 {lab=IN}
N -80 -440 -40 -440 {lab=IN}
N -40 -500 -40 -440 {lab=IN}
N -40 -440 -40 -380 {lab=IN}
N -40 -500 -20 -500 {lab=IN}
N -40 -380 -20 -380 {lab=IN}
N -80 -440 -80 -620 {lab=IN}
N -80 -620 1640 -620 {lab=IN}
N 1640 -620 1640 -500 {lab=IN}
N 1620 -500 1640 -500 {lab=IN}
N 1640 -500 1640 -260 {lab=IN}
N 1180 -260 1640 -260 {lab=IN}
N 20 -530 20 -550 {lab=VDDD}
C {lab_pin.sym} 20 -550 0 1 {name=l1 lab=VDDD}
N 20 -500 60 -500 {lab=VDDD}
C {lab_pin.sym} 60 -500 0 1 {name=l2 lab=VDDD}
N 20 -350 20 -330 {lab=VSS}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=VSS}
N 20 -380 60 -380 {lab=VSS}
C {lab_pin.sym} 60 -380 0 1 {name=l4 lab=VSS}
N 20 -470 20 -440 {lab=inb}
N 20 -440 20 -410 {lab=inb}
N 20 -440 80 -440 {lab=inb}
C {lab_wire.sym} 80 -440 0 0 {name=l5 lab=inb}
N 80 -440 380 -440 {lab=inb}
N 380 -500 380 -440 {lab=inb}
N 380 -440 380 -260 {lab=inb}
N 380 -500 420 -500 {lab=inb}
N 380 -260 860 -260 {lab=inb}
N 460 -530 460 -550 {lab=VDDD}
C {lab_pin.sym} 460 -550 0 1 {name=l6 lab=VDDD}
N 460 -500 500 -500 {lab=VDDD}
C {lab_pin.sym} 500 -500 0 1 {name=l7 lab=VDDD}
N 900 -530 900 -550 {lab=VDDD}
C {lab_pin.sym} 900 -550 0 1 {name=l8 lab=VDDD}
N 900 -500 860 -500 {lab=VDDD}
C {lab_pin.sym} 860 -500 0 0 {name=l9 lab=VDDD}
N 460 -470 460 -440 {lab=gate_a}
N 460 -440 900 -440 {lab=gate_a}
N 900 -470 900 -440 {lab=gate_a}
N 900 -440 900 -410 {lab=gate_a}
C {lab_wire.sym} 500 -440 0 0 {name=l10 lab=gate_a}
N 900 -440 1100 -440 {lab=gate_a}
N 1100 -500 1100 -440 {lab=gate_a}
N 1100 -440 1100 -380 {lab=gate_a}
N 1100 -500 1080 -500 {lab=gate_a}
N 1100 -380 1080 -380 {lab=gate_a}
N 1100 -380 1100 -320 {lab=gate_a}
N 1100 -320 1740 -320 {lab=gate_a}
N 1740 -320 1740 -380 {lab=gate_a}
N 1740 -380 1760 -380 {lab=gate_a}
N 900 -380 860 -380 {lab=VSS}
C {lab_pin.sym} 860 -380 0 0 {name=l11 lab=VSS}
N 900 -350 900 -320 {lab=stack_a}
C {lab_wire.sym} 900 -320 0 0 {name=l12 lab=stack_a}
N 900 -320 900 -290 {lab=stack_a}
N 900 -260 940 -260 {lab=VSS}
C {lab_pin.sym} 940 -260 0 1 {name=l13 lab=VSS}
N 940 -500 940 -420 {lab=gate_b}
N 940 -420 940 -380 {lab=gate_b}
N 940 -420 1140 -420 {lab=gate_b}
N 1140 -470 1140 -440 {lab=gate_b}
N 1140 -440 1140 -420 {lab=gate_b}
N 1140 -420 1140 -410 {lab=gate_b}
N 1140 -440 1580 -440 {lab=gate_b}
C {lab_wire.sym} 1460 -440 0 0 {name=l14 lab=gate_b}
N 1580 -470 1580 -440 {lab=gate_b}
N 1580 -440 1680 -440 {lab=gate_b}
N 1680 -440 1680 -300 {lab=gate_b}
N 1680 -300 2180 -300 {lab=gate_b}
N 2180 -300 2180 -380 {lab=gate_b}
N 2180 -380 2200 -380 {lab=gate_b}
N 1140 -530 1140 -550 {lab=VDDD}
C {lab_pin.sym} 1140 -550 0 1 {name=l15 lab=VDDD}
N 1140 -500 1180 -500 {lab=VDDD}
C {lab_pin.sym} 1180 -500 0 1 {name=l16 lab=VDDD}
N 1580 -530 1580 -550 {lab=VDDD}
C {lab_pin.sym} 1580 -550 0 1 {name=l17 lab=VDDD}
N 1580 -500 1540 -500 {lab=VDDD}
C {lab_pin.sym} 1540 -500 0 0 {name=l18 lab=VDDD}
N 1140 -380 1180 -380 {lab=VSS}
C {lab_pin.sym} 1180 -380 0 1 {name=l19 lab=VSS}
N 1140 -350 1140 -300 {lab=stack_b}
C {lab_wire.sym} 1140 -300 0 0 {name=l20 lab=stack_b}
N 1140 -300 1140 -290 {lab=stack_b}
N 1140 -260 1100 -260 {lab=VSS}
C {lab_pin.sym} 1100 -260 0 0 {name=l21 lab=VSS}
N 900 -230 900 -200 {lab=limit}
N 900 -200 1020 -200 {lab=limit}
C {lab_wire.sym} 960 -200 0 0 {name=l22 lab=limit}
N 1020 -200 1140 -200 {lab=limit}
N 1140 -230 1140 -200 {lab=limit}
N 1020 -200 1020 -170 {lab=limit}
N 980 -140 940 -140 {lab=VDDD}
C {lab_pin.sym} 940 -140 0 0 {name=l23 lab=VDDD}
N 1020 -140 1060 -140 {lab=VSS}
C {lab_pin.sym} 1060 -140 0 1 {name=l24 lab=VSS}
N 1020 -110 1020 -90 {lab=VSS}
C {lab_pin.sym} 1020 -90 0 1 {name=l25 lab=VSS}
N 1800 -530 1800 -550 {lab=VDD}
C {lab_pin.sym} 1800 -550 0 1 {name=l26 lab=VDD}
N 1800 -500 1840 -500 {lab=VDD}
C {lab_pin.sym} 1840 -500 0 1 {name=l27 lab=VDD}
N 1800 -380 1840 -380 {lab=VSS}
C {lab_pin.sym} 1840 -380 0 1 {name=l28 lab=VSS}
N 1800 -350 1800 -330 {lab=VSS}
C {lab_pin.sym} 1800 -330 0 1 {name=l29 lab=VSS}
N 1800 -470 1800 -440 {lab=na}
N 1800 -440 1800 -410 {lab=na}
N 1800 -440 2140 -440 {lab=na}
C {lab_wire.sym} 1860 -440 0 0 {name=l30 lab=na}
N 2140 -440 2140 -500 {lab=na}
N 2140 -500 2180 -500 {lab=na}
N 2140 -440 2140 -140 {lab=na}
N 2140 -140 2600 -140 {lab=na}
N 2220 -530 2220 -550 {lab=VDD}
C {lab_pin.sym} 2220 -550 0 1 {name=l31 lab=VDD}
N 2220 -500 2260 -500 {lab=VDD}
C {lab_pin.sym} 2260 -500 0 1 {name=l32 lab=VDD}
N 2220 -380 2260 -380 {lab=VSS}
C {lab_pin.sym} 2260 -380 0 1 {name=l33 lab=VSS}
N 2220 -350 2220 -330 {lab=VSS}
C {lab_pin.sym} 2220 -330 0 1 {name=l34 lab=VSS}
N 2220 -470 2220 -440 {lab=nb}
N 2220 -440 2220 -410 {lab=nb}
N 2220 -440 2560 -440 {lab=nb}
C {lab_wire.sym} 2280 -440 0 0 {name=l35 lab=nb}
N 2560 -440 2600 -440 {lab=nb}
N 2560 -440 2560 -580 {lab=nb}
N 2560 -580 1740 -580 {lab=nb}
N 1740 -580 1740 -500 {lab=nb}
N 1740 -500 1760 -500 {lab=nb}
N 2600 -500 2600 -440 {lab=nb}
N 2600 -440 2600 -380 {lab=nb}
N 2600 -500 2620 -500 {lab=nb}
N 2600 -380 2620 -380 {lab=nb}
N 2660 -530 2660 -550 {lab=VDD}
C {lab_pin.sym} 2660 -550 0 1 {name=l36 lab=VDD}
N 2660 -500 2700 -500 {lab=VDD}
C {lab_pin.sym} 2700 -500 0 1 {name=l37 lab=VDD}
N 2660 -380 2700 -380 {lab=VSS}
C {lab_pin.sym} 2700 -380 0 1 {name=l38 lab=VSS}
N 2660 -350 2660 -330 {lab=VSS}
C {lab_pin.sym} 2660 -330 0 1 {name=l39 lab=VSS}
N 2660 -470 2660 -440 {lab=out_gate}
N 2660 -440 2660 -410 {lab=out_gate}
N 2660 -440 2900 -440 {lab=out_gate}
C {lab_wire.sym} 2900 -440 0 0 {name=l40 lab=out_gate}
N 2900 -440 3060 -440 {lab=out_gate}
N 3060 -500 3060 -440 {lab=out_gate}
N 3060 -440 3060 -380 {lab=out_gate}
N 3060 -500 3100 -500 {lab=out_gate}
N 3060 -380 3100 -380 {lab=out_gate}
N 3140 -530 3140 -550 {lab=VDD}
C {lab_pin.sym} 3140 -550 0 1 {name=l41 lab=VDD}
N 3140 -500 3180 -500 {lab=VDD}
C {lab_pin.sym} 3180 -500 0 1 {name=l42 lab=VDD}
N 3140 -380 3180 -380 {lab=VSS}
C {lab_pin.sym} 3180 -380 0 1 {name=l43 lab=VSS}
N 3140 -470 3140 -440 {lab=OUT}
N 3140 -440 3140 -410 {lab=OUT}
N 3140 -440 3560 -440 {lab=OUT}
N 3140 -350 3140 -320 {lab=VLO}
N 3140 -320 3560 -320 {lab=VLO}
N 2600 -200 2600 -140 {lab=na}
N 2600 -140 2600 -80 {lab=na}
N 2600 -200 2620 -200 {lab=na}
N 2600 -80 2620 -80 {lab=na}
N 2660 -230 2660 -250 {lab=VDD}
C {lab_pin.sym} 2660 -250 0 1 {name=l44 lab=VDD}
N 2660 -200 2700 -200 {lab=VDD}
C {lab_pin.sym} 2700 -200 0 1 {name=l45 lab=VDD}
N 2660 -80 2700 -80 {lab=VSS}
C {lab_pin.sym} 2700 -80 0 1 {name=l46 lab=VSS}
N 2660 -50 2660 -30 {lab=VSS}
C {lab_pin.sym} 2660 -30 0 1 {name=l47 lab=VSS}
N 2660 -170 2660 -140 {lab=outb_gate}
N 2660 -140 2660 -110 {lab=outb_gate}
N 2660 -140 2900 -140 {lab=outb_gate}
C {lab_wire.sym} 2900 -140 0 0 {name=l48 lab=outb_gate}
N 2900 -140 3060 -140 {lab=outb_gate}
N 3060 -200 3060 -140 {lab=outb_gate}
N 3060 -140 3060 -80 {lab=outb_gate}
N 3060 -200 3100 -200 {lab=outb_gate}
N 3060 -80 3100 -80 {lab=outb_gate}
N 3140 -230 3140 -250 {lab=VDD}
C {lab_pin.sym} 3140 -250 0 1 {name=l49 lab=VDD}
N 3140 -200 3180 -200 {lab=VDD}
C {lab_pin.sym} 3180 -200 0 1 {name=l50 lab=VDD}
N 3140 -80 3180 -80 {lab=VSS}
C {lab_pin.sym} 3180 -80 0 1 {name=l51 lab=VSS}
N 3140 -170 3140 -140 {lab=OUTB}
N 3140 -140 3140 -110 {lab=OUTB}
N 3140 -140 3560 -140 {lab=OUTB}
N 3140 -50 3140 -30 {lab=VLO}
C {lab_pin.sym} 3140 -30 0 1 {name=l52 lab=VLO}
