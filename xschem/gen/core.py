"""Writes xschem/amp.sch, colsrc.sch, core.sch and their symbols amp.sym,
colsrc.sym, core.sym: the readout core and the two cells it instantiates.
The symbols come first: core.sch wires its instances at their pin points.
Run from anywhere: python3 xschem/gen/core.py"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from sheet import Sheet, banner, symbol  # noqa: E402

XSCHEM = os.path.dirname(HERE)
SCRIPT = "core.py"
BANNER = banner(SCRIPT)


def write(path, s):
    with open(path, "w") as f:
        f.write(s)


# Ports: (name, dir, side of the symbol); the order is the .subckt order.
AMP_PORTS = [("VDD", "inout", "T"), ("VSS", "inout", "B"), ("NBIAS", "in", "L"),
             ("INP", "in", "L"), ("INN", "in", "L"), ("OUT", "out", "R")]
COLSRC_PORTS = [("NBIAS", "in", "L"), ("COL", "inout", "R"), ("VSS", "inout", "B")]
CORE_PORTS = [("VDD", "inout", "T"), ("VSS", "inout", "B"), ("IBIAS", "in", "L"),
              ("COL", "inout", "L"), ("INP", "in", "L"), ("INN", "in", "L"), ("OUT", "out", "R")]

AMP_HEADER = """\
amp: two-stage Miller output amplifier of the readout core, all sg13_hv, into 5 pF at unity gain.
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
Mpb/Mtail/Mld2 one 5 um finger pitch, same L; Mnp matches the core's Mb (same L, 10 um fingers).
""" + BANNER

COLSRC_HEADER = """\
colsrc: the column current source, one hv NMOS sink on COL, mirrored 1:1 from the core's bias diode Mb.
I_col 10 uA at IBIAS 10 uA (budget 5-10 uA): the pixel follower's current on a read; it also pulls COL
and BUS down on a falling step. COL goes as low as 0.32 V (span bottom, ss_cold, pm bench at 10 uA):
Vdsat <= 0.2 V; Mcol sinks 9.6 uA at 0.32 V and 10.1 uA at 1.0 V (ss_cold).
Supply 3.0-3.6 V, -20 to 85 C. Checked by: pm (COL levels), power, settle, inl.
Ports: NBIAS COL VSS. Matched: Mcol with the core's Mb (same W/L, same fingers, common centroid).
""" + BANNER

CORE_HEADER = """\
core: the readout core, the drawn cell: amp (two-stage Miller) + colsrc (column sink) + bias diode Mb.
Bias: IBIAS = 10 uA from the bench, a current source from VDD into IBIAS; Mb is the diode that makes NBIAS
(= IBIAS). Mirrors: colsrc I_col 10 uA (1:1), amp pb branch 5 uA (1:2), I_tail 65 uA, I_2 ~215 uA.
Power at tt: VDD x (amp ~290 uA) + VDD x IBIAS ~1.0 mW (limit 3 mW); I_col comes from the pixel's VDD.
In a read: COL = the selected pixel's follower output; INP = BUS (COL through colsel); INN = OUT.
Supply 3.0-3.6 V, -20 to 85 C. Checked by: pm, power (this cell), settle, inl, spread, typ (channel).
Ports: VDD VSS IBIAS COL INP INN OUT.
Layout (issue 2), matched groups, each common centroid: Min_p/Min_n; Mld_a/Mld_b; Mb/Mcol/Mnp (same L 2 um,
10 um fingers); Mpb/Mtail/Mld2 (same L 1 um, 5 um fingers). Cc bottom plate on cz (behind Rz).
""" + BANNER


def amp():
    sym, pxy = symbol(AMP_PORTS, script=SCRIPT)
    write(os.path.join(XSCHEM, "amp.sym"), sym)
    a = Sheet()
    a.text(-600, -760, AMP_HEADER, 0.3)
    a.pins(AMP_PORTS, -600, -400)
    a.mos("sg13_hv_nmos", -200, -400, "Mnp", "pb", "NBIAS", "VSS", "VSS", "10u", "2u", 1,
          "Mnp: W/L 10/2, half of Mb (20/2): 5 uA into Mpb.\n"
          "L 2 um as Mb: mirror ratio holds over Vds.")
    a.mos("sg13_hv_pmos", -200, -150, "Mpb", "pb", "pb", "VDD", "VDD", "5u", "1u", 1,
          "Mpb: PMOS bias diode, one 5/1 finger at 5 uA;\n"
          "the unit of Mtail (x13) and Mld2 (x40).")
    a.cap(-200, 100, "Cpb", "pb", "VDD", "26e-6", "26e-6",
          "Cpb: 1.0 pF pb-VDD (cap_cmim 26 x 26 um). Holds pb while OUT and tail\n"
          "slew 1.5 V through Cgd of Mld2/Mtail: without it I_2 sagged 18 %\n"
          "and SR up fell to 26 V/us.")
    a.mos("sg13_hv_pmos", 400, -400, "Mtail", "tail", "pb", "VDD", "VDD", "65u", "1u", 13,
          "Mtail: 13 x 5/1 fingers: I_tail 65 uA. SR = I_tail/Cc ~33 V/us;\n"
          "Vsd ~0.25 V: CM up to 1.9 V at 3.6 V stays saturated.")
    a.mos("sg13_hv_pmos", 400, -150, "Min_p", "o1", "INP", "tail", "tail", "30u", "0.5u", 6,
          "Min_p: 30/0.5 (6 fingers), 32 uA: gm ~300 uS, GBW = gm/Cc ~24 MHz.\n"
          "L 0.5 um keeps Cgs small: INP is driven by a ~10 kOhm follower, and a\n"
          "60/1 pair lost 10 deg PM through Cgs (docs/failures.md). Body at tail:\n"
          "lower Vsg, CM top 1.9 V at VDD 3.6 V. Matched with Min_n.")
    a.mos("sg13_hv_pmos", 1000, -150, "Min_n", "d1", "INN", "tail", "tail", "30u", "0.5u", 6,
          "Min_n: as Min_p, common centroid with it.")
    a.mos("sg13_hv_nmos", 400, 100, "Mld_b", "o1", "d1", "VSS", "VSS", "12u", "1u", 2,
          "Mld_b: 12/1 (2 fingers) at 30 uA; L 1 um for stage-1 gain (A0 >= 69 dB\n"
          "at CM 0.45 V). Matched with Mld_a (common centroid).")
    a.mos("sg13_hv_nmos", 1000, 100, "Mld_a", "d1", "d1", "VSS", "VSS", "12u", "1u", 2,
          "Mld_a: mirror diode, as Mld_b; pole at d1 above 500 MHz.")
    a.mos("sg13_hv_nmos", 1600, 100, "Mcs", "OUT", "o1", "VSS", "VSS", "200u", "0.5u", 20,
          "Mcs: 200/0.5 (20 fingers) at ~215 uA: weak-moderate inversion, gm ~3.4 mS\n"
          "(2.9 mS ss_hot) puts p2 = gm/(C_L + C1 + C1 C_L/Cc) at >= 3 GBW at the slow\n"
          "corners. Short L keeps C1 ~0.2 pF; Vdsat ~0.15 V: saturated at OUT 0.45 V.")
    a.mos("sg13_hv_pmos", 1600, -400, "Mld2", "OUT", "pb", "VDD", "VDD", "200u", "1u", 40,
          "Mld2: 40 x 5/1 fingers, I_2 ~215 uA (CLM lifts 200 to 215). Rising SR\n"
          "= (I_2 - I_tail)/5 pF ~32 V/us; Vsd >= 1.1 V at OUT 1.9 V.")
    a.cap(1600, 400, "Cc", "o1", "cz", "36e-6", "36e-6",
          "Cc: Miller cap, cap_cmim 36 x 36 um, 1.94 pF (+-10 % wcs/bcs).\n"
          "Top plate on o1, bottom plate on cz (its substrate parasitic sits\n"
          "behind Rz, not on o1). Sets GBW with gm(Min) and SR with I_tail.")
    a.res(1600, 700, "Rz", "cz", "OUT", "VSS", "2e-6", "3.1e-6",
          "Rz: rppd 2 x 3.1 um, ~440 Ohm = 1.5/gm(Mcs) at tt: left-half-plane zero\n"
          "at ~2 gm/Cc (~550 MHz), no cancellation of p2 (R9). W 2 um: +-0.01 um\n"
          "width spread matters less.")
    a.write(os.path.join(XSCHEM, "amp.sch"))
    return pxy


def colsrc():
    sym, pxy = symbol(COLSRC_PORTS, 60, script=SCRIPT)
    write(os.path.join(XSCHEM, "colsrc.sym"), sym)
    c = Sheet()
    c.text(-600, -560, COLSRC_HEADER, 0.3)
    c.pins(COLSRC_PORTS, -600, -400)
    c.mos("sg13_hv_nmos", 0, -200, "Mcol", "COL", "NBIAS", "VSS", "VSS", "20u", "2u", 2,
          "Mcol: W/L 20/2 (2 fingers), as Mb: 10 uA. Vdsat ~0.16 V at 0.5 uA/um,\n"
          "so I_col holds down to COL 0.32 V; L 2 um: high output resistance,\n"
          "I_col barely moves over the span (follower gain, INL).")
    c.write(os.path.join(XSCHEM, "colsrc.sch"))
    return pxy


def core(amp_pxy, cs_pxy):
    sym, _ = symbol(CORE_PORTS, script=SCRIPT)
    write(os.path.join(XSCHEM, "core.sym"), sym)
    k = Sheet()
    k.text(-600, -760, CORE_HEADER, 0.3)
    k.pins(CORE_PORTS, -600, -400)
    k.mos("sg13_hv_nmos", -200, -300, "Mb", "IBIAS", "IBIAS", "VSS", "VSS", "20u", "2u", 2,
          "Mb: bias diode, W/L 20/2 (2 fingers) at IBIAS 10 uA: Vgs ~0.72 V (tt),\n"
          "0.5 uA/um as Mcol, so colsrc mirrors 1:1; L 2 um for mirror accuracy.")
    k.sub("amp.sym", 500, -300, "xamp", ["VDD", "VSS", "IBIAS", "INP", "INN", "OUT"], amp_pxy)
    k.text(640, -400, "xamp: amp, NBIAS = IBIAS (Mb's gate and drain).")
    k.sub("colsrc.sym", 500, 100, "xcolsrc", ["IBIAS", "COL", "VSS"], cs_pxy)
    k.text(640, 40, "xcolsrc: colsrc, NBIAS = IBIAS.")
    k.write(os.path.join(XSCHEM, "core.sch"))


def main():
    core(amp(), colsrc())


if __name__ == "__main__":
    main()
