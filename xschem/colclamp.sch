v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {colclamp: keeps COL from falling far below the span during a read; a dummy follower whose hold is vg} -200 -720 0 0 0.3 0.3 {}
C {iopin.sym} -160 -640 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 -610 0 1 {name=p2 lab=VSS}
C {ipin.sym} 480 -460 0 0 {name=p3 lab=CSEL}
C {ipin.sym} 960 -460 0 0 {name=p5 lab=CRST}
C {iopin.sym} 1300 -160 0 0 {name=p4 lab=COL}
C {sg13g2_pr/rhigh.sym} 0 -420 0 1 {name=Rtop
w=1e-6
l=10e-6
model=rhigh
body=VSS
spiceprefix=X
b=19
m=1
}
T {Rtop 20 x 10/1 um, with Rbot vg = VDD/3:
0.3 V of hold below the span bottom
at ss_cold, 3.0 V} 40 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -180 0 1 {name=Rbot
w=1e-6
l=10e-6
model=rhigh
body=VSS
spiceprefix=X
b=9
m=1
}
T {Rbot 10 x 10/1 um: the segment of
Rtop, so the ratio holds over corners;
7 uA at tt} 40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 -200 0 0 {name=Cvg
model=cap_cmim
w=20e-6
l=33e-6
m=1
spiceprefix=X}
T {Cvg 20 x 33 um, 1 pF: holds
vg while the clamp's gate
charge swings at CSEL} 420 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -460 0 0 {name=Men
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Men 2/0.45 as the pixel's Msel: the clamp
acts only while CSEL or CRST is high,
so COL idles at 0 V} 680 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -240 0 0 {name=Mcl
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mcl 2/1 as Msf: a clamped COL reads
like a hold at vg, over corners
and supply} 800 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -460 0 0 {name=Mfr
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mfr 2/0.45 beside Men: CRST's flush drops
all sixteen holds at once, and their
followers would pull COL and the idle
sfd nodes below ground} 1160 -510 0 0 0.2 0.2 {}
N 0 -450 0 -480 {lab=VDD}
C {lab_pin.sym} 0 -480 0 1 {name=l1 lab=VDD}
N 0 -390 0 -300 {lab=vg}
N 0 -300 0 -210 {lab=vg}
N 0 -300 320 -300 {lab=vg}
C {lab_wire.sym} 160 -300 0 0 {name=l2 lab=vg}
N 320 -300 320 -230 {lab=vg}
N 320 -300 640 -300 {lab=vg}
N 640 -300 640 -240 {lab=vg}
N 640 -240 660 -240 {lab=vg}
N 0 -150 0 -120 {lab=VSS}
C {lab_pin.sym} 0 -120 0 1 {name=l3 lab=VSS}
N 320 -170 320 -140 {lab=VSS}
C {lab_pin.sym} 320 -140 0 1 {name=l4 lab=VSS}
N 580 -490 580 -520 {lab=VDD}
C {lab_pin.sym} 580 -520 0 1 {name=l5 lab=VDD}
N 480 -460 540 -460 {lab=CSEL}
N 580 -460 620 -460 {lab=VSS}
C {lab_pin.sym} 620 -460 0 1 {name=l6 lab=VSS}
N 580 -430 580 -380 {lab=cd}
N 580 -380 700 -380 {lab=cd}
C {lab_wire.sym} 640 -380 0 0 {name=l7 lab=cd}
N 700 -380 1060 -380 {lab=cd}
N 1060 -430 1060 -380 {lab=cd}
N 700 -380 700 -270 {lab=cd}
N 700 -240 740 -240 {lab=VSS}
C {lab_pin.sym} 740 -240 0 1 {name=l8 lab=VSS}
N 700 -210 700 -160 {lab=COL}
N 700 -160 1300 -160 {lab=COL}
N 1060 -490 1060 -520 {lab=VDD}
C {lab_pin.sym} 1060 -520 0 1 {name=l9 lab=VDD}
N 960 -460 1020 -460 {lab=CRST}
N 1060 -460 1100 -460 {lab=VSS}
C {lab_pin.sym} 1100 -460 0 1 {name=l10 lab=VSS}
