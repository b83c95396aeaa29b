v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvlsh: hv level-shifting driver, VDDD logic in, VLO..VDD out} -700 -900 0 0 0.3 0.3 {}
C {iopin.sym} -700 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -470 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -700 -440 0 0 {name=p3 lab=VSS}
C {iopin.sym} -700 -410 0 0 {name=p4 lab=VLO}
C {ipin.sym} -700 -380 0 0 {name=p5 lab=IN}
C {opin.sym} -700 -350 0 0 {name=p6 lab=OUT}
C {opin.sym} -700 -320 0 0 {name=p7 lab=OUTB}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -500 0 0 {name=Minv1_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -280 -530 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} -320 -500 0 0 {name=l2 lab=IN}
C {lab_pin.sym} -280 -470 0 1 {name=l3 lab=inb}
C {lab_pin.sym} -280 -500 0 1 {name=l4 lab=VDDD}
T {Minv1_p 1/0.13: ~2 fF on IN, drives Mpd_b in under 100 ps} -240 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=Minv1_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -280 -330 0 1 {name=l5 lab=inb}
C {lab_pin.sym} -320 -300 0 0 {name=l6 lab=IN}
C {lab_pin.sym} -280 -270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -280 -300 0 1 {name=l8 lab=VSS}
T {Minv1_n 0.5/0.13: P/N 2:1 for mobility} -240 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -50 0 0 {name=Minv2_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -280 -80 0 1 {name=l9 lab=VDDD}
C {lab_pin.sym} -320 -50 0 0 {name=l10 lab=inb}
C {lab_pin.sym} -280 -20 0 1 {name=l11 lab=ind}
C {lab_pin.sym} -280 -50 0 1 {name=l12 lab=VDDD}
T {Minv2_p: as Minv1_p, so both latch sides see matched edges} -240 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 150 0 0 {name=Minv2_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -280 120 0 1 {name=l13 lab=ind}
C {lab_pin.sym} -320 150 0 0 {name=l14 lab=inb}
C {lab_pin.sym} -280 180 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -280 150 0 1 {name=l16 lab=VSS}
T {Minv2_n: as Minv1_n} -240 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -500 0 0 {name=Mpu_a
l=1.5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -530 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 280 -500 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 320 -470 0 1 {name=l19 lab=na}
C {lab_pin.sym} 320 -500 0 1 {name=l20 lab=VDD}
T {Mpu_a 0.3/1.5: ~16 uA at ss_cold, so the pull-down wins ~6.5x} 360 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -300 0 0 {name=Mpd_a
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -330 0 1 {name=l21 lab=na}
C {lab_pin.sym} 280 -300 0 0 {name=l22 lab=ind}
C {lab_pin.sym} 320 -270 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 320 -300 0 1 {name=l24 lab=VSS}
T {Mpd_a 4/0.45: 110 uA at Vgs 1.08 V, ss_cold; flips down to VDDD 0.85 V} 360 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -50 0 0 {name=Mpu_b
l=1.5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -80 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 280 -50 0 0 {name=l26 lab=na}
C {lab_pin.sym} 320 -20 0 1 {name=l27 lab=nb}
C {lab_pin.sym} 320 -50 0 1 {name=l28 lab=VDD}
T {Mpu_b: as Mpu_a, matched latch half} 360 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 150 0 0 {name=Mpd_b
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 120 0 1 {name=l29 lab=nb}
C {lab_pin.sym} 280 150 0 0 {name=l30 lab=inb}
C {lab_pin.sym} 320 180 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 320 150 0 1 {name=l32 lab=VSS}
T {Mpd_b: as Mpd_a, matched latch half} 360 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -500 0 0 {name=Mout_p
l=0.4u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -530 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 880 -500 0 0 {name=l34 lab=na}
C {lab_pin.sym} 920 -470 0 1 {name=l35 lab=OUT}
C {lab_pin.sym} 920 -500 0 1 {name=l36 lab=VDD}
T {Mout_p 3/0.4: 150 fF by 1.5 V in ~1 ns at ss} 960 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -300 0 0 {name=Mout_n
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -330 0 1 {name=l37 lab=OUT}
C {lab_pin.sym} 880 -300 0 0 {name=l38 lab=na}
C {lab_pin.sym} 920 -270 0 1 {name=l39 lab=VLO}
C {lab_pin.sym} 920 -300 0 1 {name=l40 lab=VSS}
T {Mout_n 1.5/0.45: source on VLO, Vgs >= 1.8 V with VLO at VAB} 960 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -50 0 0 {name=Moutb_p
l=0.4u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -80 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 880 -50 0 0 {name=l42 lab=nb}
C {lab_pin.sym} 920 -20 0 1 {name=l43 lab=OUTB}
C {lab_pin.sym} 920 -50 0 1 {name=l44 lab=VDD}
T {Moutb_p: as Mout_p} 960 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 150 0 0 {name=Moutb_n
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 120 0 1 {name=l45 lab=OUTB}
C {lab_pin.sym} 880 150 0 0 {name=l46 lab=nb}
C {lab_pin.sym} 920 180 0 1 {name=l47 lab=VLO}
C {lab_pin.sym} 920 150 0 1 {name=l48 lab=VSS}
T {Moutb_n: as Mout_n} 960 90 0 0 0.2 0.2 {}
