v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvlsh: hv level-shifting driver, VDDD logic in, VLO..VDD out} -700 -900 0 0 0.3 0.3 {}
T {The two NANDs are cross-coupled, so a pull-down turns off only after the other one is on
(make before break). The low latch node stays held while the other node falls 3.6 V, which
would otherwise kick it 0.3 V below VSS through the latch PMOS's gate-drain charge (F16).
The outputs hang on their own inverters, so that a line moved from outside cannot reach the
latch through the output devices' gate-drain charge.} -700 -820 0 0 0.2 0.2 {}
C {iopin.sym} -700 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -470 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -700 -440 0 0 {name=p3 lab=VSS}
C {iopin.sym} -700 -410 0 0 {name=p4 lab=VLO}
C {ipin.sym} -700 -380 0 0 {name=p5 lab=IN}
C {opin.sym} -700 -350 0 0 {name=p6 lab=OUT}
C {opin.sym} -700 -320 0 0 {name=p7 lab=OUTB}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -500 0 0 {name=Minv_p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -280 -530 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} -320 -500 0 0 {name=l2 lab=IN}
C {lab_pin.sym} -280 -470 0 1 {name=l3 lab=inb}
C {lab_pin.sym} -280 -500 0 1 {name=l4 lab=VDDD}
T {Minv_p 0.6/0.13: P/N 2:1 for mobility; drives two lv gates} -240 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=Minv_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -280 -330 0 1 {name=l5 lab=inb}
C {lab_pin.sym} -320 -300 0 0 {name=l6 lab=IN}
C {lab_pin.sym} -280 -270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -280 -300 0 1 {name=l8 lab=VSS}
T {Minv_n 0.3/0.13} -240 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -500 0 0 {name=Mga_p1
l=0.25u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -530 0 1 {name=l9 lab=VDDD}
C {lab_pin.sym} 80 -500 0 0 {name=l10 lab=inb}
C {lab_pin.sym} 120 -470 0 1 {name=l11 lab=gate_a}
C {lab_pin.sym} 120 -500 0 1 {name=l12 lab=VDDD}
T {Mga_p1, Mga_p2 0.15/0.25: minimum W; turn Mpd on in ~0.5 ns, and a faster edge lifts the high latch node over VDD through Mpd's Cgd. L 0.25 so the stacked gate contacts keep their metal 1 space} 160 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=Mga_p2
l=0.25u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -330 0 1 {name=l13 lab=VDDD}
C {lab_pin.sym} 80 -300 0 0 {name=l14 lab=gate_b}
C {lab_pin.sym} 120 -270 0 1 {name=l15 lab=gate_a}
C {lab_pin.sym} 120 -300 0 1 {name=l16 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=Mga_n1
l=0.25u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -130 0 1 {name=l17 lab=gate_a}
C {lab_pin.sym} 80 -100 0 0 {name=l18 lab=gate_b}
C {lab_pin.sym} 120 -70 0 1 {name=l19 lab=stack_a}
C {lab_pin.sym} 120 -100 0 1 {name=l20 lab=VSS}
T {Mga_n1, Mga_n2 0.3/0.25: switches only, Mlimit sets the turn-off slope; L as the pull-ups} 160 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=Mga_n2
l=0.25u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 70 0 1 {name=l21 lab=stack_a}
C {lab_pin.sym} 80 100 0 0 {name=l22 lab=inb}
C {lab_pin.sym} 120 130 0 1 {name=l23 lab=limit}
C {lab_pin.sym} 120 100 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -500 0 0 {name=Mgb_p1
l=0.25u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -530 0 1 {name=l25 lab=VDDD}
C {lab_pin.sym} 680 -500 0 0 {name=l26 lab=IN}
C {lab_pin.sym} 720 -470 0 1 {name=l27 lab=gate_b}
C {lab_pin.sym} 720 -500 0 1 {name=l28 lab=VDDD}
T {Mgb_*: as Mga_*, the other half} 760 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=Mgb_p2
l=0.25u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -330 0 1 {name=l29 lab=VDDD}
C {lab_pin.sym} 680 -300 0 0 {name=l30 lab=gate_a}
C {lab_pin.sym} 720 -270 0 1 {name=l31 lab=gate_b}
C {lab_pin.sym} 720 -300 0 1 {name=l32 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=Mgb_n1
l=0.25u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -130 0 1 {name=l33 lab=gate_b}
C {lab_pin.sym} 680 -100 0 0 {name=l34 lab=gate_a}
C {lab_pin.sym} 720 -70 0 1 {name=l35 lab=stack_b}
C {lab_pin.sym} 720 -100 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=Mgb_n2
l=0.25u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 70 0 1 {name=l37 lab=stack_b}
C {lab_pin.sym} 680 100 0 0 {name=l38 lab=IN}
C {lab_pin.sym} 720 130 0 1 {name=l39 lab=limit}
C {lab_pin.sym} 720 100 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=Mlimit
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 270 0 1 {name=l41 lab=limit}
C {lab_pin.sym} 380 300 0 0 {name=l42 lab=VDDD}
C {lab_pin.sym} 420 330 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l44 lab=VSS}
T {Mlimit 0.15/1, gate on VDDD: 13-17 uA, so a pull-down gate falls in ~1 ns and Mpd lets go only after the other latch node is down; a switching gate of this size would kick its drain 0.15 V} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -500 0 0 {name=Mpu_a
l=1.5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -530 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1280 -500 0 0 {name=l46 lab=nb}
C {lab_pin.sym} 1320 -470 0 1 {name=l47 lab=na}
C {lab_pin.sym} 1320 -500 0 1 {name=l48 lab=VDD}
T {Mpu_a 0.3/1.5: ~17 uA at ss_cold, so the pull-down wins ~6.5x} 1360 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -300 0 0 {name=Mpd_a
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -330 0 1 {name=l49 lab=na}
C {lab_pin.sym} 1280 -300 0 0 {name=l50 lab=gate_a}
C {lab_pin.sym} 1320 -270 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1320 -300 0 1 {name=l52 lab=VSS}
T {Mpd_a 4/0.45: 110 uA at Vgs 1.08 V, ss_cold; flips down to VDDD 0.85 V} 1360 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -100 0 0 {name=Mpu_b
l=1.5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -130 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1280 -100 0 0 {name=l54 lab=na}
C {lab_pin.sym} 1320 -70 0 1 {name=l55 lab=nb}
C {lab_pin.sym} 1320 -100 0 1 {name=l56 lab=VDD}
T {Mpu_b: as Mpu_a, matched latch half} 1360 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 0 {name=Mpd_b
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 70 0 1 {name=l57 lab=nb}
C {lab_pin.sym} 1280 100 0 0 {name=l58 lab=gate_b}
C {lab_pin.sym} 1320 130 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1320 100 0 1 {name=l60 lab=VSS}
T {Mpd_b: as Mpd_a, matched latch half} 1360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -500 0 0 {name=Mdrv_p
l=0.8u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -530 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1580 -500 0 0 {name=l78 lab=nb}
C {lab_pin.sym} 1620 -470 0 1 {name=l79 lab=out_gate}
C {lab_pin.sym} 1620 -500 0 1 {name=l80 lab=VDD}
T {Mdrv_p 0.5/0.8, Mdrv_n 0.3/0.6: the latch drives only these gates, so a line pulled by its pixels (VRST when DRST opens the resets) no longer reaches it through Mout's Cgd. Weak against Mout's gates, so that out_gate's edge kicks an unloaded OUT (VRST's, DRST's OUTB) under 0.1 V past the rail} 1660 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -300 0 0 {name=Mdrv_n
l=0.6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -330 0 1 {name=l81 lab=out_gate}
C {lab_pin.sym} 1580 -300 0 0 {name=l82 lab=nb}
C {lab_pin.sym} 1620 -270 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1620 -300 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -100 0 0 {name=Mdrvb_p
l=0.8u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -130 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1580 -100 0 0 {name=l86 lab=na}
C {lab_pin.sym} 1620 -70 0 1 {name=l87 lab=outb_gate}
C {lab_pin.sym} 1620 -100 0 1 {name=l88 lab=VDD}
T {Mdrvb_*: as Mdrv_*} 1660 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 100 0 0 {name=Mdrvb_n
l=0.6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 70 0 1 {name=l89 lab=outb_gate}
C {lab_pin.sym} 1580 100 0 0 {name=l90 lab=na}
C {lab_pin.sym} 1620 130 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1620 100 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -500 0 0 {name=Mout_p
l=0.4u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -530 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1880 -500 0 0 {name=l62 lab=out_gate}
C {lab_pin.sym} 1920 -470 0 1 {name=l63 lab=OUT}
C {lab_pin.sym} 1920 -500 0 1 {name=l64 lab=VDD}
T {Mout_p 5/0.4: holds the line at VDD while out_gate rises and Mout_n waits for VAB + Vth; its gate slows out_gate} 2000 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -300 0 0 {name=Mout_n
l=0.45u
w=2.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -330 0 1 {name=l65 lab=OUT}
C {lab_pin.sym} 1880 -300 0 0 {name=l66 lab=out_gate}
C {lab_pin.sym} 1920 -270 0 1 {name=l67 lab=VLO}
C {lab_pin.sym} 1920 -300 0 1 {name=l68 lab=VSS}
T {Mout_n 2.5/0.45: source on VLO, Vgs >= 1.8 V with VLO at VAB; P/N 2:1} 2000 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -100 0 0 {name=Moutb_p
l=0.4u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -130 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1880 -100 0 0 {name=l70 lab=outb_gate}
C {lab_pin.sym} 1920 -70 0 1 {name=l71 lab=OUTB}
C {lab_pin.sym} 1920 -100 0 1 {name=l72 lab=VDD}
T {Moutb_p: as Mout_p} 2000 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 100 0 0 {name=Moutb_n
l=0.45u
w=2.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 70 0 1 {name=l73 lab=OUTB}
C {lab_pin.sym} 1880 100 0 0 {name=l74 lab=outb_gate}
C {lab_pin.sym} 1920 130 0 1 {name=l75 lab=VLO}
C {lab_pin.sym} 1920 100 0 1 {name=l76 lab=VSS}
T {Moutb_n: as Mout_n} 2000 40 0 0 0.2 0.2 {}
