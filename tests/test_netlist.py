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
