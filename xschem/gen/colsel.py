"""Writes xschem/colsel.sch: the hv column-select transmission gate.
xschem/colsel.sym is hand-drawn (CSEL and CSELB on top beside VDD) and not written here.
Run from anywhere: python3 xschem/gen/colsel.py"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from sheet import Sheet, banner  # noqa: E402

XSCHEM = os.path.dirname(HERE)

HEADER = """\
colsel: hv transmission gate from a pixel column COL (0.45-1.9 V) to the amp input BUS.
On: CSEL = VDD, CSELB = VSS. Off (idle): CSEL = VSS, CSELB = VDD. NMOS body VSS, PMOS body VDD.
Ron 1.6-4.3 kOhm over COL 0.45-1.9 V at ss_cold (VDD 3.0 V), 1.8-2.4 kOhm at ff_hot: with ~100 fF
on BUS the switch's time constant is < 0.5 ns against the 150 ns settle budget.
An idle copy adds ~1.5 fF of junction to BUS (15 idle: ~22 fF); off-leak 14 pA at ff_hot, 1.9 V across
(15 idle through an on-switch: < 1 uV on BUS).
Turn-off injection: ~0.5-1 fC onto COL (driven by the follower and column source, not hold),
1.3-2.3 fC onto BUS (after the sample instant). Checked by: settle, spread (in the channel).
Ports: VDD VSS CSEL CSELB COL BUS.
""" + banner("colsel.py")

PORTS = [("VDD", "inout"), ("VSS", "inout"), ("CSEL", "in"), ("CSELB", "in"),
         ("COL", "inout"), ("BUS", "inout")]


def main():
    sh = Sheet(labels_top_down=True, note_after_labels=True)
    sh.text(-500, -700, HEADER, 0.3)
    sh.pins(PORTS, -500, -350)
    sh.mos("sg13_hv_nmos", 0, -300, "Msw_n", "COL", "CSEL", "BUS", "VSS", "1u", "0.45u", 1,
           "Msw_n: W/L 1/0.45 (min L): carries COL at the span bottom (Vgs up to\n"
           "2.55 V); 1 um keeps its channel charge ~1 fC and its junction on BUS small.")
    sh.mos("sg13_hv_pmos", 0, -50, "Msw_p", "COL", "CSELB", "BUS", "VDD", "2u", "0.4u", 1,
           "Msw_p: W/L 2/0.4 (min L): carries the column's top (1.9 V at ff_hot) where\n"
           "Msw_n has body effect; 2x Msw_n for hole mobility; caps Ron at 4.3 kOhm.")
    sh.write(os.path.join(XSCHEM, "colsel.sch"))


if __name__ == "__main__":
    main()
