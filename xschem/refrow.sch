v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {refrow: the ADC's dark reference, five dark pixels with their holds joined, read through one} -120 -1020 0 0 0.3 0.3 {}
C {iopin.sym} 3900 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -120 -900 0 1 {name=p2 lab=VRST}
C {iopin.sym} -120 -200 0 1 {name=p3 lab=PD}
C {ipin.sym} -80 -780 0 0 {name=p4 lab=DRST}
C {ipin.sym} 1400 -780 0 0 {name=p5 lab=CRST}
C {ipin.sym} 1120 -620 0 0 {name=p6 lab=SMP}
C {ipin.sym} 2620 -320 0 0 {name=p7 lab=RSEL}
C {iopin.sym} 3900 -120 0 0 {name=p8 lab=COL}
C {iopin.sym} -120 0 0 1 {name=p9 lab=VSS}
N -120 -900 2300 -900 {lab=VRST}
N -120 0 2300 0 {lab=VSS}
T {Mrst_pd1-5 1/0.6, the pixel's PD reset (M1), one per
photodiode so the reset current per fF is the pixel's} 40 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -780 0 0 {name=Mrst_pd1
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 -900 20 -810 {lab=VRST}
N 20 -750 20 -700 {lab=PD}
N -20 -780 -80 -780 {lab=DRST}
N 20 -780 60 -780 {lab=VSS}
C {lab_pin.sym} 60 -780 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -780 0 0 {name=Mrst_pd2
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 220 -900 220 -810 {lab=VRST}
N 220 -750 220 -700 {lab=PD}
N 180 -780 140 -780 {lab=DRST}
C {lab_pin.sym} 140 -780 0 0 {name=l2 lab=DRST}
N 220 -780 260 -780 {lab=VSS}
C {lab_pin.sym} 260 -780 0 1 {name=l3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -780 0 0 {name=Mrst_pd3
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 420 -900 420 -810 {lab=VRST}
N 420 -750 420 -700 {lab=PD}
N 380 -780 340 -780 {lab=DRST}
C {lab_pin.sym} 340 -780 0 0 {name=l4 lab=DRST}
N 420 -780 460 -780 {lab=VSS}
C {lab_pin.sym} 460 -780 0 1 {name=l5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -780 0 0 {name=Mrst_pd4
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 620 -900 620 -810 {lab=VRST}
N 620 -750 620 -700 {lab=PD}
N 580 -780 540 -780 {lab=DRST}
C {lab_pin.sym} 540 -780 0 0 {name=l6 lab=DRST}
N 620 -780 660 -780 {lab=VSS}
C {lab_pin.sym} 660 -780 0 1 {name=l7 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -780 0 0 {name=Mrst_pd5
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 820 -900 820 -810 {lab=VRST}
N 820 -750 820 -700 {lab=PD}
N 780 -780 740 -780 {lab=DRST}
C {lab_pin.sym} 740 -780 0 0 {name=l8 lab=DRST}
N 820 -780 860 -780 {lab=VSS}
C {lab_pin.sym} 860 -780 0 1 {name=l9 lab=VSS}
N 20 -700 1000 -700 {lab=PD}
N 1000 -700 1000 -200 {lab=PD}
N -120 -200 1000 -200 {lab=PD}
T {Dpd1-5 18.5 x 18.5 um, the pixel's photodiode. The layout
covers them with Metal5 on VSS, so they carry dark current
and no light. The sheet cannot show the shield.} 40 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/dantenna.sym} 20 -130 0 0 {name=Dpd1
model=dantenna
l=18.5u
w=18.5u
spiceprefix=X
}
N 20 -200 20 -160 {lab=PD}
N 20 -100 20 0 {lab=VSS}
C {sg13g2_pr/dantenna.sym} 220 -130 0 0 {name=Dpd2
model=dantenna
l=18.5u
w=18.5u
spiceprefix=X
}
N 220 -200 220 -160 {lab=PD}
N 220 -100 220 0 {lab=VSS}
C {sg13g2_pr/dantenna.sym} 420 -130 0 0 {name=Dpd3
model=dantenna
l=18.5u
w=18.5u
spiceprefix=X
}
N 420 -200 420 -160 {lab=PD}
N 420 -100 420 0 {lab=VSS}
C {sg13g2_pr/dantenna.sym} 620 -130 0 0 {name=Dpd4
model=dantenna
l=18.5u
w=18.5u
spiceprefix=X
}
N 620 -200 620 -160 {lab=PD}
N 620 -100 620 0 {lab=VSS}
C {sg13g2_pr/dantenna.sym} 820 -130 0 0 {name=Dpd5
model=dantenna
l=18.5u
w=18.5u
spiceprefix=X
}
N 820 -200 820 -160 {lab=PD}
N 820 -100 820 0 {lab=VSS}
T {Msmp1-5 0.3/2, the pixel's sample
switch (M4), one per photodiode, so
the SMP charge per fF of hold and the
off leak per fF are the pixel's} 1020 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -660 3 0 {name=Msmp1
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1000 -680 1170 -680 {lab=PD}
N 1230 -680 1400 -680 {lab=hold}
N 1200 -680 1200 -710 {lab=VSS}
C {lab_pin.sym} 1200 -710 0 1 {name=l10 lab=VSS}
N 1200 -640 1200 -620 {lab=SMP}
N 1200 -620 1120 -620 {lab=SMP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -540 3 0 {name=Msmp2
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1000 -560 1170 -560 {lab=PD}
N 1230 -560 1400 -560 {lab=hold}
N 1200 -560 1200 -590 {lab=VSS}
C {lab_pin.sym} 1200 -590 0 1 {name=l11 lab=VSS}
N 1200 -520 1200 -500 {lab=SMP}
C {lab_pin.sym} 1200 -500 0 0 {name=l12 lab=SMP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -420 3 0 {name=Msmp3
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1000 -440 1170 -440 {lab=PD}
N 1230 -440 1400 -440 {lab=hold}
N 1200 -440 1200 -470 {lab=VSS}
C {lab_pin.sym} 1200 -470 0 1 {name=l13 lab=VSS}
N 1200 -400 1200 -380 {lab=SMP}
C {lab_pin.sym} 1200 -380 0 0 {name=l14 lab=SMP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -300 3 0 {name=Msmp4
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1000 -320 1170 -320 {lab=PD}
N 1230 -320 1400 -320 {lab=hold}
N 1200 -320 1200 -350 {lab=VSS}
C {lab_pin.sym} 1200 -350 0 1 {name=l15 lab=VSS}
N 1200 -280 1200 -260 {lab=SMP}
C {lab_pin.sym} 1200 -260 0 0 {name=l16 lab=SMP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -180 3 0 {name=Msmp5
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1000 -200 1170 -200 {lab=PD}
N 1230 -200 1400 -200 {lab=hold}
N 1200 -200 1200 -230 {lab=VSS}
C {lab_pin.sym} 1200 -230 0 1 {name=l17 lab=VSS}
N 1200 -160 1200 -140 {lab=SMP}
C {lab_pin.sym} 1200 -140 0 0 {name=l18 lab=SMP}
N 1400 -700 1400 -200 {lab=hold}
N 1400 -700 2300 -700 {lab=hold}
T {Mrst_h1-5 0.3/0.5, the pixel's hold reset (M2), one per
capacitor, so the soft reset ends at the pixel's level} 1440 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -780 0 0 {name=Mrst_h1
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1500 -900 1500 -810 {lab=VRST}
N 1500 -750 1500 -700 {lab=hold}
N 1460 -780 1400 -780 {lab=CRST}
N 1500 -780 1540 -780 {lab=VSS}
C {lab_pin.sym} 1540 -780 0 1 {name=l19 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -780 0 0 {name=Mrst_h2
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1700 -900 1700 -810 {lab=VRST}
N 1700 -750 1700 -700 {lab=hold}
N 1660 -780 1620 -780 {lab=CRST}
C {lab_pin.sym} 1620 -780 0 0 {name=l20 lab=CRST}
N 1700 -780 1740 -780 {lab=VSS}
C {lab_pin.sym} 1740 -780 0 1 {name=l21 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 -780 0 0 {name=Mrst_h3
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1900 -900 1900 -810 {lab=VRST}
N 1900 -750 1900 -700 {lab=hold}
N 1860 -780 1820 -780 {lab=CRST}
C {lab_pin.sym} 1820 -780 0 0 {name=l22 lab=CRST}
N 1900 -780 1940 -780 {lab=VSS}
C {lab_pin.sym} 1940 -780 0 1 {name=l23 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 -780 0 0 {name=Mrst_h4
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2100 -900 2100 -810 {lab=VRST}
N 2100 -750 2100 -700 {lab=hold}
N 2060 -780 2020 -780 {lab=CRST}
C {lab_pin.sym} 2020 -780 0 0 {name=l24 lab=CRST}
N 2100 -780 2140 -780 {lab=VSS}
C {lab_pin.sym} 2140 -780 0 1 {name=l25 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 -780 0 0 {name=Mrst_h5
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2300 -900 2300 -810 {lab=VRST}
N 2300 -750 2300 -700 {lab=hold}
N 2260 -780 2220 -780 {lab=CRST}
C {lab_pin.sym} 2220 -780 0 0 {name=l26 lab=CRST}
N 2300 -780 2340 -780 {lab=VSS}
C {lab_pin.sym} 2340 -780 0 1 {name=l27 lab=VSS}
N 1400 -200 2680 -200 {lab=hold}
C {lab_wire.sym} 2500 -200 0 0 {name=l28 lab=hold}
T {Csh1-5 12.9 x 12.9 um, the pixel's hold (C1): five pixels'
holds, so kT/C is 1/sqrt(5) of a pixel's. Four would sit at
exactly half, with nothing to spare.} 1440 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -130 0 0 {name=Csh1
model=cap_cmim
w=12.9e-6
l=12.9e-6
m=1
spiceprefix=X}
N 1500 -200 1500 -160 {lab=hold}
N 1500 -100 1500 0 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1700 -130 0 0 {name=Csh2
model=cap_cmim
w=12.9e-6
l=12.9e-6
m=1
spiceprefix=X}
N 1700 -200 1700 -160 {lab=hold}
N 1700 -100 1700 0 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1900 -130 0 0 {name=Csh3
model=cap_cmim
w=12.9e-6
l=12.9e-6
m=1
spiceprefix=X}
N 1900 -200 1900 -160 {lab=hold}
N 1900 -100 1900 0 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2100 -130 0 0 {name=Csh4
model=cap_cmim
w=12.9e-6
l=12.9e-6
m=1
spiceprefix=X}
N 2100 -200 2100 -160 {lab=hold}
N 2100 -100 2100 0 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2300 -130 0 0 {name=Csh5
model=cap_cmim
w=12.9e-6
l=12.9e-6
m=1
spiceprefix=X}
N 2300 -200 2300 -160 {lab=hold}
N 2300 -100 2300 0 {lab=VSS}
T {Msf1-5 2/1 and Msel1-5 2/0.45, the pixel's follower (M5) and select (M9).
Only Msf1 is read, at the pixel's 5 uA and so at its Vgs. Msel2-5 stay off,
and their followers stay on the joined hold as in five pixels: a read
lifts the hold through the follower gates (about 42 mV in a pixel), and
the reference must be lifted by the same share.} 2620 -560 0 0 0.2 0.2 {}
N 2720 -400 3900 -400 {lab=VDD}
N 2720 -120 3900 -120 {lab=COL}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -200 0 0 {name=Msf1
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -320 0 0 {name=Msel1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2620 -320 2680 -320 {lab=RSEL}
N 2720 -320 2760 -320 {lab=VSS}
C {lab_pin.sym} 2760 -320 0 1 {name=l29 lab=VSS}
N 2720 -350 2720 -400 {lab=VDD}
N 2720 -290 2720 -260 {lab=sfd1}
C {lab_wire.sym} 2720 -260 0 0 {name=l30 lab=sfd1}
N 2720 -260 2720 -230 {lab=sfd1}
N 2720 -200 2760 -200 {lab=VSS}
C {lab_pin.sym} 2760 -200 0 1 {name=l31 lab=VSS}
N 2720 -170 2720 -120 {lab=COL}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -200 0 0 {name=Msf2
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -320 0 0 {name=Msel2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2980 -320 2940 -320 {lab=VSS}
C {lab_pin.sym} 2940 -320 0 0 {name=l32 lab=VSS}
N 3020 -320 3060 -320 {lab=VSS}
C {lab_pin.sym} 3060 -320 0 1 {name=l33 lab=VSS}
N 3020 -350 3020 -400 {lab=VDD}
N 3020 -290 3020 -230 {lab=sfd2}
C {lab_wire.sym} 3020 -260 0 0 {name=l34 lab=sfd2}
N 2980 -200 2940 -200 {lab=hold}
C {lab_pin.sym} 2940 -200 0 0 {name=l35 lab=hold}
N 3020 -200 3060 -200 {lab=VSS}
C {lab_pin.sym} 3060 -200 0 1 {name=l36 lab=VSS}
N 3020 -170 3020 -120 {lab=COL}
C {sg13g2_pr/sg13_hv_nmos.sym} 3260 -200 0 0 {name=Msf3
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3260 -320 0 0 {name=Msel3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3240 -320 3200 -320 {lab=VSS}
C {lab_pin.sym} 3200 -320 0 0 {name=l37 lab=VSS}
N 3280 -320 3320 -320 {lab=VSS}
C {lab_pin.sym} 3320 -320 0 1 {name=l38 lab=VSS}
N 3280 -350 3280 -400 {lab=VDD}
N 3280 -290 3280 -230 {lab=sfd3}
C {lab_wire.sym} 3280 -260 0 0 {name=l39 lab=sfd3}
N 3240 -200 3200 -200 {lab=hold}
C {lab_pin.sym} 3200 -200 0 0 {name=l40 lab=hold}
N 3280 -200 3320 -200 {lab=VSS}
C {lab_pin.sym} 3320 -200 0 1 {name=l41 lab=VSS}
N 3280 -170 3280 -120 {lab=COL}
C {sg13g2_pr/sg13_hv_nmos.sym} 3520 -200 0 0 {name=Msf4
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3520 -320 0 0 {name=Msel4
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3500 -320 3460 -320 {lab=VSS}
C {lab_pin.sym} 3460 -320 0 0 {name=l42 lab=VSS}
N 3540 -320 3580 -320 {lab=VSS}
C {lab_pin.sym} 3580 -320 0 1 {name=l43 lab=VSS}
N 3540 -350 3540 -400 {lab=VDD}
N 3540 -290 3540 -230 {lab=sfd4}
C {lab_wire.sym} 3540 -260 0 0 {name=l44 lab=sfd4}
N 3500 -200 3460 -200 {lab=hold}
C {lab_pin.sym} 3460 -200 0 0 {name=l45 lab=hold}
N 3540 -200 3580 -200 {lab=VSS}
C {lab_pin.sym} 3580 -200 0 1 {name=l46 lab=VSS}
N 3540 -170 3540 -120 {lab=COL}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 -200 0 0 {name=Msf5
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 -320 0 0 {name=Msel5
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3760 -320 3720 -320 {lab=VSS}
C {lab_pin.sym} 3720 -320 0 0 {name=l47 lab=VSS}
N 3800 -320 3840 -320 {lab=VSS}
C {lab_pin.sym} 3840 -320 0 1 {name=l48 lab=VSS}
N 3800 -350 3800 -400 {lab=VDD}
N 3800 -290 3800 -230 {lab=sfd5}
C {lab_wire.sym} 3800 -260 0 0 {name=l49 lab=sfd5}
N 3760 -200 3720 -200 {lab=hold}
C {lab_pin.sym} 3720 -200 0 0 {name=l50 lab=hold}
N 3800 -200 3840 -200 {lab=VSS}
C {lab_pin.sym} 3840 -200 0 1 {name=l51 lab=VSS}
N 3800 -170 3800 -120 {lab=COL}
