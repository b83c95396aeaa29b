v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {colsrc: the column current source, one hv NMOS sink on COL, mirrored 1:1 from the core's bias diode Mb.
I_col 10 uA at IBIAS 10 uA (budget 5-10 uA): the pixel follower's current on a read; it also pulls COL
and BUS down on a falling step. COL goes as low as 0.32 V (span bottom, ss_cold, pm bench at 10 uA):
Vdsat <= 0.2 V; Mcol sinks 9.6 uA at 0.32 V and 10.1 uA at 1.0 V (ss_cold).
Supply 3.0-3.6 V, -20 to 85 C. Checked by: pm (COL levels), power, settle, inl.
Ports: NBIAS COL VSS. Matched: Mcol with the core's Mb (same W/L, same fingers, common centroid).
Written by xschem/gen/core.py: edit that and rerun it, not this sheet.} -600 -560 0 0 0.3 0.3 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=NBIAS}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=COL}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=Mcol
l=2u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Mcol: W/L 20/2 (2 fingers), as Mb: 10 uA. Vdsat ~0.16 V at 0.5 uA/um,
so I_col holds down to COL 0.32 V; L 2 um: high output resistance,
I_col barely moves over the span (follower gain, INL).} 60 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=COL}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=NBIAS}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VSS}
