"""Known-answer tests of the deck flattener behind the stress bench (lavra.netlist)."""
import pytest

from lavra import netlist

DECK = """stress test deck
.subckt inv A Y VDD VSS w={2*1u}
XMn Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
XMp Y A VDD VDD sg13_hv_pmos
+ w=2u l=0.45u
Cy Y VSS 1f
.ends inv
.subckt pair IN OUT VDD
X1 IN mid VDD 0 inv
X2 mid OUT VDD 0 inv
.ends
* top
Vdd vdd 0 3.3
Xp in out vdd pair
Rload out 0 1k
"""


def test_flatten_names_nodes_as_ngspice():
    devices = netlist.flatten(netlist.logical_lines(DECK))
    got = {name: (kind, nodes) for name, kind, nodes in devices}
    assert got["xp.x1.xmn"] == ("sg13_hv_nmos", ["xp.mid", "in", "0", "0"])
    assert got["xp.x2.xmp"] == ("sg13_hv_pmos", ["out", "xp.mid", "vdd", "vdd"])
    assert got["xp.x2.cy"] == ("c", ["out", "0"])
    assert got["rload"] == ("r", ["out", "0"])
    assert "vdd" not in got  # sources are the bench's, not devices
    assert len(devices) == 7


@pytest.mark.parametrize("bad", [
    DECK.replace(".ends inv\n", ""),                       # no .ends
    DECK.replace("X2 mid OUT VDD 0 inv", "X2 mid OUT inv"),  # wrong node count
    DECK.replace("w={2*1u}", "w={2*1u"),                   # unbalanced brace
    "title\n+ w=1u\n",                                     # continuation first
    "title\nVdd vdd 0 1\n",                                # no device
])
def test_flatten_refuses_a_garbled_deck(bad):
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(netlist.logical_lines(bad))


def test_missing_deck_and_include_fail(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.read_deck(tmp_path / "none.sp")
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.include cells.spice\nR1 a 0 1k\n")
    with pytest.raises(netlist.NetlistError):
        netlist.read_deck(deck)
    (tmp_path / "cells.spice").write_text("* cells\nR2 a b 1k\n")
    assert [d[0] for d in netlist.flatten(netlist.read_deck(deck))] == ["r2", "r1"]


EXTRACTED = """extracted pair, flat, devices renumbered and a drain and source swapped
.subckt pair IN OUT VDD
X0 mid IN 0 0 sg13_hv_nmos w=1u l=0.45u
X1 VDD mid OUT VDD sg13_hv_pmos w=2u l=0.45u
X2 OUT mid 0 0 sg13_hv_nmos w=1u l=0.45u
X3 mid IN VDD VDD sg13_hv_pmos w=2u l=0.45u
.ends
"""


def test_extracted_devices_take_their_schematic_names():
    schematic = netlist.cell_devices(netlist.logical_lines(DECK), "pair")
    extracted = netlist.cell_devices(netlist.logical_lines(EXTRACTED), "pair")
    names = netlist.schematic_names(extracted, schematic)
    assert names == {"x0": "x1.xmn", "x1": "x2.xmp", "x2": "x2.xmn", "x3": "x1.xmp"}


def test_extracted_device_with_no_schematic_match_fails():
    schematic = netlist.cell_devices(netlist.logical_lines(DECK), "pair")
    stray = EXTRACTED.replace("X3 mid IN VDD", "X3 mid OUT VDD")
    extracted = netlist.cell_devices(netlist.logical_lines(stray), "pair")
    with pytest.raises(netlist.NetlistError):
        netlist.schematic_names(extracted, schematic)
    assert netlist.schematic_names(extracted, schematic, only={"x0"}) == {"x0": "x1.xmn"}


SIZED = """sized pair: the schematic with fingers and a capacitor
.subckt cell A B VSS
XMn A B VSS VSS sg13_hv_nmos w=4u l=0.5u ng=2 m=1
XC1 A VSS cap_cmim w=10e-6 l=10e-6 m=1
.ends
"""
DRAWN = """drawn: two fingers, the capacitor, a dummy and a parasitic capacitance
.subckt cell A B VSS
X0 A B VSS VSS sg13_hv_nmos w=2u l=0.5u
X1 VSS B A VSS sg13_hv_nmos w=2u l=0.5u
X2 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u
X3 A VSS cap_cmim w=10u l=10u
C0 A B 1f
.ends
"""


def _sized(text):
    return netlist.cell_devices(netlist.logical_lines(text), "cell", sizes=True)


def test_drawn_fingers_add_up_to_their_schematic_device():
    names = netlist.match_devices(_sized(DRAWN), _sized(SIZED))
    assert names == {"x0": "xmn", "x1": "xmn", "x2": netlist.DUMMY, "x3": "xc1"}


@pytest.mark.parametrize("slip", [
    ("X1 VSS B A VSS sg13_hv_nmos w=2u", "X1 VSS B A VSS sg13_hv_nmos w=1u"),   # a finger short
    ("X1 VSS B A VSS sg13_hv_nmos w=2u l=0.5u", "X1 VSS B A VSS sg13_hv_nmos w=2u l=1u"),
    ("X3 A VSS cap_cmim w=10u", "X3 A VSS cap_cmim w=5u"),
    ("X3 A VSS cap_cmim", "X3 A B cap_cmim"),                                   # wrong net
])
def test_drawn_devices_that_do_not_match_fail(slip):
    with pytest.raises(netlist.NetlistError):
        netlist.match_devices(_sized(DRAWN.replace(*slip)), _sized(SIZED))


def test_a_subcircuit_first_definition_is_kept_as_in_ngspice():
    deck = "title\n.subckt a X\nR1 X 0 1k\n.ends\n.subckt a X\nR2 X 0 2k\n.ends\nX1 n a\n"
    assert [d[0] for d in netlist.flatten(netlist.logical_lines(deck))] == ["x1.r1"]
