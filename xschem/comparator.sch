v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: auto-zeroed column comparator of the single-slope ADC, output on VDDD} -400 -820 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 1 {name=p1 lab=VDD}
C {iopin.sym} 840 -700 0 1 {name=p2 lab=VDDD}
C {iopin.sym} -400 0 0 1 {name=p3 lab=VSS}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=CONV}
C {ipin.sym} -100 -480 0 0 {name=p5 lab=AZ}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=COL}
C {ipin.sym} -160 -120 0 0 {name=p7 lab=RAMP}
C {opin.sym} 1280 -560 0 0 {name=p8 lab=OUT}

T {input switch and coupling} -400 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -320 3 1 {name=Msin
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Msin 2/0.45: S_in, C1 on COL only while
CONV is high (0/VDD); ~1 kOhm when on, so
COL's swings reach C1 well inside AZ} -420 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -160 -300 1 0 {name=C1a
model=cap_cmim
w=19e-6
l=35e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -160 -220 1 0 {name=C1b
model=cap_cmim
w=19e-6
l=35e-6
m=1
spiceprefix=X}
T {C1a, C1b 19 x 35 um, 1.0 pF each:
C1 = 2 pF for AZ's kT/C} -400 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -60 -200 0 0 {name=C2a
model=cap_cmim
w=19e-6
l=35e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 20 -200 0 0 {name=C2b
model=cap_cmim
w=19e-6
l=35e-6
m=1
spiceprefix=X}
T {C2a, C2b as C1a, C1b: C2 = C1, RAMP 1:1 against COL.
Drawn as a common centroid C1a C2a C2b C1b, with x on
the top plates (C1/C2 sigma ~0.05 %)} 60 -150 0 0 0.2 0.2 {}
N -400 -300 -330 -300 {lab=COL}
N -270 -300 -220 -300 {lab=a}
N -220 -300 -190 -300 {lab=a}
N -220 -300 -220 -220 {lab=a}
N -220 -220 -190 -220 {lab=a}
C {lab_wire.sym} -240 -300 0 0 {name=l1 lab=a}
N -300 -300 -300 -260 {lab=VSS}
C {lab_pin.sym} -300 -260 0 0 {name=l2 lab=VSS}
N -400 -380 -300 -380 {lab=CONV}
N -300 -380 -300 -340 {lab=CONV}
N -130 -300 -100 -300 {lab=x}
N -130 -220 -100 -220 {lab=x}
N -100 -220 -100 -300 {lab=x}
N -100 -300 -60 -300 {lab=x}
N -60 -300 0 -300 {lab=x}
N 0 -300 120 -300 {lab=x}
C {lab_wire.sym} 60 -300 0 0 {name=l3 lab=x}
N -60 -300 -60 -260 {lab=x}
N -60 -260 -60 -230 {lab=x}
N -60 -260 20 -260 {lab=x}
N 20 -260 20 -230 {lab=x}
N -160 -120 -60 -120 {lab=RAMP}
N -60 -170 -60 -120 {lab=RAMP}
N -60 -120 20 -120 {lab=RAMP}
N 20 -170 20 -120 {lab=RAMP}

T {preamplifier, auto-zeroed} 0 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 -300 0 0 {name=M1
l=1u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {M1 4 x 10/1: gm ~170 uS at 9 uA,
gain ~90 at the trip point;
the comparator's main noise} 200 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -500 0 0 {name=Mp1
l=20u
w=2u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {Mp1 4 x 0.5/20, gate on VSS: ~9 uA load
with no bias line to carry noise;
long, so its own noise is small} 200 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -440 3 1 {name=Maz
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Maz 0.6/0.45: AZ (0/VDD) shorts x to o1;
~3 kOhm, small for little injection} -380 -550 0 0 0.2 0.2 {}
N -100 -480 40 -480 {lab=AZ}
N 40 -480 40 -460 {lab=AZ}
N 40 -420 40 -390 {lab=VSS}
C {lab_pin.sym} 40 -390 0 0 {name=l4 lab=VSS}
N 10 -420 0 -420 {lab=x}
N 0 -420 0 -300 {lab=x}
N 70 -420 160 -420 {lab=o1}
N 160 -470 160 -420 {lab=o1}
N 160 -420 160 -400 {lab=o1}
N 160 -400 160 -330 {lab=o1}
C {lab_wire.sym} 100 -420 0 0 {name=l5 lab=o1}
N 160 -270 160 -240 {lab=VSS}
C {lab_pin.sym} 160 -240 0 0 {name=l21 lab=VSS}
N 160 -300 200 -300 {lab=VSS}
C {lab_pin.sym} 200 -300 0 1 {name=l6 lab=VSS}
N 160 -530 160 -600 {lab=VDD}
N 160 -500 200 -500 {lab=VDD}
C {lab_pin.sym} 200 -500 0 1 {name=l7 lab=VDD}
N 120 -500 80 -500 {lab=VSS}
C {lab_pin.sym} 80 -500 0 0 {name=l8 lab=VSS}

T {gain stage} 500 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -400 0 0 {name=M2
l=1u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {M2 12/1: a fifth over its share of M1,
so o2 stays low while AZ is closed;
~70 uV of offset at x} 580 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -560 0 0 {name=Mp2
l=20u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {Mp2 0.5/20: one finger of Mp1, ~2.3 uA,
so the stage trips where AZ left o1} 600 -600 0 0 0.2 0.2 {}
N 160 -400 240 -400 {lab=o1}
N 240 -400 520 -400 {lab=o1}
C {sg13g2_pr/cap_cmim.sym} 240 -370 0 0 {name=Co1
model=cap_cmim
w=9e-6
l=9e-6
m=1
spiceprefix=X}
T {Co1 9 x 9 um, 0.12 pF: band
limit, <= 35 uV at COL} 270 -360 0 0 0.2 0.2 {}
N 240 -340 240 -320 {lab=VSS}
C {lab_pin.sym} 240 -320 0 0 {name=l24 lab=VSS}
N 560 -370 560 -340 {lab=VSS}
C {lab_pin.sym} 560 -340 0 0 {name=l22 lab=VSS}
N 560 -400 600 -400 {lab=VSS}
C {lab_pin.sym} 600 -400 0 1 {name=l9 lab=VSS}
N 560 -590 560 -600 {lab=VDD}
N 560 -560 600 -560 {lab=VDD}
C {lab_pin.sym} 600 -560 0 1 {name=l10 lab=VDD}
N 520 -560 480 -560 {lab=VSS}
C {lab_pin.sym} 480 -560 0 0 {name=l11 lab=VSS}
N 560 -530 560 -480 {lab=o2}
N 560 -480 560 -430 {lab=o2}
N 560 -480 920 -480 {lab=o2}
C {lab_wire.sym} 740 -480 0 0 {name=l12 lab=o2}

T {level shift to VDDD} 920 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -480 0 0 {name=Mls
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mls 1/0.45: gate takes o2 up to VDD,
drain stays below VDDD} 980 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -640 0 0 {name=Mpl
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {Mpl 0.15/10: ~0.5 uA pull-up,
flowing only while OUT is high} 780 -680 0 1 0.2 0.2 {}
N 960 -450 960 -420 {lab=VSS}
C {lab_pin.sym} 960 -420 0 0 {name=l23 lab=VSS}
N 960 -480 1000 -480 {lab=VSS}
C {lab_pin.sym} 1000 -480 0 1 {name=l13 lab=VSS}
N 960 -670 960 -700 {lab=VDDD}
N 960 -640 1000 -640 {lab=VDDD}
C {lab_pin.sym} 1000 -640 0 1 {name=l14 lab=VDDD}
N 920 -640 880 -640 {lab=VSS}
C {lab_pin.sym} 880 -640 0 0 {name=l15 lab=VSS}
N 960 -610 960 -560 {lab=n3}
N 960 -560 960 -510 {lab=n3}
N 960 -560 1080 -560 {lab=n3}
C {lab_wire.sym} 1020 -560 0 0 {name=l16 lab=n3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -620 0 0 {name=Mop
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -500 0 0 {name=Mon
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {Mop 2/0.13, Mon 1/0.13: OUT rises
at the flip, sub-ns edges for the bridge} 1200 -660 0 0 0.2 0.2 {}
N 1080 -560 1080 -620 {lab=n3}
N 1080 -620 1100 -620 {lab=n3}
N 1080 -560 1080 -500 {lab=n3}
N 1080 -500 1100 -500 {lab=n3}
N 1140 -650 1140 -700 {lab=VDDD}
N 1140 -620 1180 -620 {lab=VDDD}
C {lab_pin.sym} 1180 -620 0 1 {name=l17 lab=VDDD}
N 1140 -590 1140 -560 {lab=OUT}
N 1140 -560 1140 -530 {lab=OUT}
N 1140 -560 1280 -560 {lab=OUT}
N 1140 -470 1140 -440 {lab=VSS}
N 1140 -500 1180 -500 {lab=VSS}
C {lab_pin.sym} 1180 -500 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1140 -440 0 0 {name=l19 lab=VSS}

N -400 -600 160 -600 {lab=VDD}
N 160 -600 560 -600 {lab=VDD}
N 840 -700 960 -700 {lab=VDDD}
N 960 -700 1140 -700 {lab=VDDD}
N -400 0 -340 0 {lab=VSS}
C {lab_pin.sym} -340 0 0 1 {name=l20 lab=VSS}
