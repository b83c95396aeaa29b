"""Writes xschem/lvlsh.sch: the hv level-shifting driver.
xschem/lvlsh.sym is hand-drawn (VDD and VDDD side by side on top) and not written here.
Run from anywhere: python3 xschem/gen/lvlsh.py"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from sheet import Sheet, banner  # noqa: E402

XSCHEM = os.path.dirname(HERE)

HEADER = """\
lvlsh: hv level-shifting driver. IN (VDDD logic, 1.08-1.32 V) -> OUT in phase, OUTB its complement,
swinging VLO..VDD (VDD 3.0-3.6 V, -20 to 85 C). VLO = VSS for most drivers; the DRST driver takes
VLO = VAB ~0.85 V (anti-blooming off level); the output NMOS body stays at VSS.
Two lv inverters on VDDD (inb, ind) drive the hv latch pull-downs Mpd_a/Mpd_b; the cross-coupled hv
PMOS Mpu_a/Mpu_b are current-limited by their long channel, so the pull-downs win at VDDD 1.08 V,
ss, -20 C (design review R6). The output inverters' NMOS sources sit on VLO.
No static current once switched: one side of the latch is always off (rest VDD + VDDD current 5.6 nA
at ff_hot, leakage). Defined start: IN low holds Mpd_b on, so nb = 0, na = VDD, OUT = VLO from
power-up. Loads: up to 16 pixel gates + column wire, ~100 fF; sized for 150 fF on OUT and on OUTB.
Checked by: bench lvlsh (every corner, both edges of OUT and OUTB <= 10 ns, VLO = 0 and 0.85 V).
Ports: VDD VDDD VSS VLO IN OUT OUTB.
""" + banner("lvlsh.py")

PORTS = [("VDD", "inout"), ("VDDD", "inout"), ("VSS", "inout"), ("VLO", "inout"),
         ("IN", "in"), ("OUT", "out"), ("OUTB", "out")]

# (model, name, x, y, W, L, D, G, S, B, why). Columns: lv input inverters
# (IN -> inb -> ind), hv latch, hv output inverters.
DEVICES = [
    ("sg13_lv_pmos", "Minv1_p", -300, -500, "1u", "0.13u", "inb", "IN", "VDDD", "VDDD",
     "Minv1_p/Minv1_n, input inverter (lv, VDDD): W/L 1/0.13 and 0.5/0.13:\n"
     "loads IN with ~2 fF; drives Mpd_b (4 um) in well under 100 ps."),
    ("sg13_lv_nmos", "Minv1_n", -300, -300, "0.5u", "0.13u", "inb", "IN", "VSS", "VSS",
     "lv NMOS of the input inverter: 0.5/0.13, P/N 2:1 for mobility."),
    ("sg13_lv_pmos", "Minv2_p", -300, -50, "1u", "0.13u", "ind", "inb", "VDDD", "VDDD",
     "Minv2_p/Minv2_n, second lv inverter: same sizes; ind drives Mpd_a,\n"
     "so both latch sides see the same edge and delays stay matched."),
    ("sg13_lv_nmos", "Minv2_n", -300, 150, "0.5u", "0.13u", "ind", "inb", "VSS", "VSS",
     "lv NMOS of the second inverter: 0.5/0.13."),
    ("sg13_hv_pmos", "Mpu_a", 300, -500, "0.3u", "1.5u", "na", "nb", "VDD", "VDD",
     "Mpu_a/Mpu_b, cross-coupled hv PMOS: W/L 0.3/1.5 (min W, long L) limits\n"
     "them to ~15-17 uA at Vsg 3.0 V, ss_cold: the pull-down wins by ~6.5x;\n"
     "L not longer: it alone charges na/nb on the slow edge (~20 fF)."),
    ("sg13_hv_nmos", "Mpd_a", 300, -300, "4u", "0.45u", "na", "ind", "VSS", "VSS",
     "Mpd_a/Mpd_b, hv latch pull-downs: W/L 4/0.45: 110 uA at Vgs 1.08 V,\n"
     "ss, -20 C (overdrive ~0.26 V); flips down to VDDD 0.85 V at ss_cold (8 ns)."),
    ("sg13_hv_pmos", "Mpu_b", 300, -50, "0.3u", "1.5u", "nb", "na", "VDD", "VDD",
     "Mpu_b: as Mpu_a (matched latch half)."),
    ("sg13_hv_nmos", "Mpd_b", 300, 150, "4u", "0.45u", "nb", "inb", "VSS", "VSS",
     "Mpd_b: as Mpd_a (matched latch half)."),
    ("sg13_hv_pmos", "Mout_p", 900, -500, "3u", "0.4u", "OUT", "na", "VDD", "VDD",
     "Mout_p/Moutb_p, output PMOS: W/L 3/0.4 (min L): charges 150 fF by\n"
     "1.5 V in ~1 ns at ss; wider would only load the slow latch node."),
    ("sg13_hv_nmos", "Mout_n", 900, -300, "1.5u", "0.45u", "OUT", "na", "VLO", "VSS",
     "Mout_n/Moutb_n, output NMOS: W/L 1.5/0.45, source on VLO, body VSS:\n"
     "Vgs >= 2.15 V even at VLO = 0.85 V; discharges 150 fF in ~1 ns."),
    ("sg13_hv_pmos", "Moutb_p", 900, -50, "3u", "0.4u", "OUTB", "nb", "VDD", "VDD",
     "Moutb_p: as Mout_p (OUTB from nb)."),
    ("sg13_hv_nmos", "Moutb_n", 900, 150, "1.5u", "0.45u", "OUTB", "nb", "VLO", "VSS",
     "Moutb_n: as Mout_n (source on VLO, body VSS)."),
]


def main():
    sh = Sheet(labels_top_down=True, note_after_labels=True)
    sh.text(-700, -900, HEADER, 0.3)
    sh.pins(PORTS, -700, -500)
    for model, name, x, y, w, l, d, g, s, b, why in DEVICES:
        sh.mos(model, x, y, name, d, g, s, b, w, l, 1, why)
    sh.write(os.path.join(XSCHEM, "lvlsh.sch"))


if __name__ == "__main__":
    main()
