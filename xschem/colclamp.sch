v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {colclamp: keeps COL above the span's bottom during a read; a dummy follower whose hold is vg} -600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=CSEL}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=COL}
C {sg13g2_pr/rhigh.sym} 0 -300 0 0 {name=Rtop
w=1e-6
l=10e-6
model=rhigh
body=VSS
spiceprefix=X
b=19
m=1
}
T {Rtop 20 x 10/1 um, with Rbot vg = VDD/3: 0.3 V of hold below the span bottom at ss_cold, 3.0 V} 60 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -270 0 1 {name=l2 lab=vg}
C {sg13g2_pr/rhigh.sym} 0 -100 0 0 {name=Rbot
w=1e-6
l=10e-6
model=rhigh
body=VSS
spiceprefix=X
b=9
m=1
}
T {Rbot 10 x 10/1 um: the segment of Rtop, so the ratio holds over corners; 7 uA at tt} 60 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -130 0 1 {name=l3 lab=vg}
C {lab_pin.sym} 0 -70 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=Cvg
model=cap_cmim
w=20e-6
l=33e-6
m=1
spiceprefix=X}
T {Cvg 20 x 33 um, 1 pF: holds vg while the clamp's gate charge swings at CSEL} 60 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 70 0 1 {name=l5 lab=vg}
C {lab_pin.sym} 0 130 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -300 0 0 {name=Men
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Men 2/0.45 as the pixel's Msel: the clamp acts only while CSEL is high, so COL still idles at 0 V} 660 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -330 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l8 lab=CSEL}
C {lab_pin.sym} 620 -270 0 1 {name=l9 lab=cd}
C {lab_pin.sym} 620 -300 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=Mcl
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mcl 2/1 as Msf: a clamped COL reads like a hold at vg, over corners and supply} 660 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -130 0 1 {name=l11 lab=cd}
C {lab_pin.sym} 580 -100 0 0 {name=l12 lab=vg}
C {lab_pin.sym} 620 -70 0 1 {name=l13 lab=COL}
C {lab_pin.sym} 620 -100 0 1 {name=l14 lab=VSS}
