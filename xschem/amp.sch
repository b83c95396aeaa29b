v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amp: two-stage Miller output amplifier of the readout core, all sg13_hv, into 5 pF at unity gain.
Stage 1: hv PMOS pair Min_p/Min_n (bodies on their own well, tied to tail) with NMOS mirror load Mld_a/Mld_b.
Stage 2: NMOS common source Mcs with PMOS current-source load Mld2. Cc (cap_cmim, bottom plate on cz)
in series with Rz (rppd) ~1.5/gm(Mcs): the zero sits in the left half-plane, far out; no pole-zero
cancellation (design review R9). PMOS bias pb made here from NBIAS: Mnp sinks 5 uA from diode Mpb.
Currents at IBIAS 10 uA: pb 5 uA, I_tail 65 uA, I_2 ~215 uA; with IBIAS ~1.0 mW at tt (3.3 V).
Sized for: GBW ~24 MHz (19 MHz ss_hot), p2 >= 3 GBW at the slow corners, PM >= 69 deg every corner
with INP driven by a pixel follower, SR >= 25 V/us both ways (I_tail/Cc and (I_2 - I_tail)/5 pF),
A0 >= 63 dB for CM 0.45..1.9 V (gain error <= 0.07 %).
Supply 3.0-3.6 V, -20 to 85 C. Checked by: pm (phase margin at span top/mid/bottom), power, settle, inl.
Ports: VDD VSS NBIAS INP INN OUT. Matched: Min_p/Min_n common centroid; Mld_a/Mld_b common centroid;
Mpb/Mtail/Mld2 one 5 um finger pitch, same L; Mnp matches the core's Mb (same L, 10 um fingers).} -600 -760 0 0 0.3 0.3 {}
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
T {Mnp: W/L 10/2, half of Mb (20/2): 5 uA into Mpb.
L 2 um as Mb: mirror ratio holds over Vds.} -140 -460 0 0 0.2 0.2 {}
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
T {Mpb: PMOS bias diode, one 5/1 finger at 5 uA;
the unit of Mtail (x13) and Mld2 (x40).} -140 -210 0 0 0.2 0.2 {}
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
T {Cpb: 1.0 pF pb-VDD (cap_cmim 26 x 26 um). Holds pb while OUT and tail
slew 1.5 V through Cgd of Mld2/Mtail: without it I_2 sagged 18 %
and SR up fell to 26 V/us.} -140 40 0 0 0.2 0.2 {}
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
T {Mtail: 13 x 5/1 fingers: I_tail 65 uA. SR = I_tail/Cc ~33 V/us;
Vsd ~0.25 V: CM up to 1.9 V at 3.6 V stays saturated.} 460 -460 0 0 0.2 0.2 {}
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
T {Min_p: 30/0.5 (6 fingers), 32 uA: gm ~300 uS, GBW = gm/Cc ~24 MHz.
L 0.5 um keeps Cgs small: INP is driven by a ~10 kOhm follower, and a
60/1 pair lost 10 deg PM through Cgs (doc/failures.md). Body at tail:
lower Vsg, CM top 1.9 V at VDD 3.6 V. Matched with Min_n.} 460 -210 0 0 0.2 0.2 {}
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
T {Min_n: as Min_p, common centroid with it.} 1060 -210 0 0 0.2 0.2 {}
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
T {Mld_b: 12/1 (2 fingers) at 30 uA; L 1 um for stage-1 gain (A0 >= 69 dB
at CM 0.45 V). Matched with Mld_a (common centroid).} 460 40 0 0 0.2 0.2 {}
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
T {Mld_a: mirror diode, as Mld_b; pole at d1 above 500 MHz.} 1060 40 0 0 0.2 0.2 {}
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
T {Mcs: 200/0.5 (20 fingers) at ~215 uA: weak-moderate inversion, gm ~3.4 mS
(2.9 mS ss_hot) puts p2 = gm/(C_L + C1 + C1 C_L/Cc) at >= 3 GBW at the slow
corners. Short L keeps C1 ~0.2 pF; Vdsat ~0.15 V: saturated at OUT 0.45 V.} 1660 40 0 0 0.2 0.2 {}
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
T {Mld2: 40 x 5/1 fingers, I_2 ~215 uA (CLM lifts 200 to 215). Rising SR
= (I_2 - I_tail)/5 pF ~32 V/us; Vsd >= 1.1 V at OUT 1.9 V.} 1660 -460 0 0 0.2 0.2 {}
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
T {Cc: Miller cap, cap_cmim 36 x 36 um, 1.94 pF (+-10 % wcs/bcs).
Top plate on o1, bottom plate on cz (its substrate parasitic sits
behind Rz, not on o1). Sets GBW with gm(Min) and SR with I_tail.} 1660 340 0 0 0.2 0.2 {}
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
T {Rz: rppd 2 x 3.1 um, ~440 Ohm = 1.5/gm(Mcs) at tt: left-half-plane zero
at ~2 gm/Cc (~550 MHz), no cancellation of p2 (R9). W 2 um: +-0.01 um
width spread matters less.} 1660 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 670 0 1 {name=l41 lab=cz}
C {lab_pin.sym} 1600 730 0 1 {name=l42 lab=OUT}
