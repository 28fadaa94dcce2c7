# ==========================================================================
# test_netlist.py  SPICE reading
# ==========================================================================
import pytest

from itarix import netlist
from itarix.netlist import npn_instances

TEXT = """
* two levels
.subckt leaf a b vdd gnd
XQ1 vdd a e gnd npn13G2 Nx=2
XR1 e gnd gnd rsil w=1u l=2u
XQ2 b
+ a e gnd npn13G2 Nx=1 ; continued
.ends
.subckt top in out vdd gnd
X1 in mid vdd gnd leaf
X2 mid out vdd gnd leaf
.ends
"""


def test_flat_names():
    found = npn_instances(TEXT, "xdut in out vdd 0 top")
    assert ("xdut.x1.xq1", "vdd", "in", "xdut.x1.e") in found
    assert ("xdut.x2.xq2", "out", "xdut.mid", "xdut.x2.e") in found
    assert len(found) == 4


# ---------------- subckts and instances by pin ----------------

FLAT = """
.subckt core in m vdd gnd
Xa_xq1 c in gnd gnd npn13G2 Nx=5
Xa_xq2 c in gnd gnd npn13G2 Nx=5
Xa_xcin in gnd cap_cmim w=5u l=5u
Xb_xm vdd g m vdd sg13_hv_pmos w=25u l=0.45u
Xb_xm_1 m g vdd vdd sg13_hv_pmos w=25u l=0.45u
Xb_xm_10 vdd g m vdd sg13_hv_pmos w=25u l=0.45u
Xb_xmx m g vdd vdd sg13_hv_pmos w=25u l=0.45u
.ends core
.subckt leaf a b
R1 a b 1k
.ends leaf
"""


def test_block_finds_one_subckt():
    from itarix.netlist import block, cards
    lines = cards(FLAT)
    start, end = block(lines, "leaf")
    assert lines[start] == ".subckt leaf a b" and lines[end] == ".ends leaf"


@pytest.mark.parametrize("text, says", [
    (FLAT, "no subckt nosuch"),
    (FLAT + ".subckt nosuch a\n.subckt other b\n.ends\n.ends\n", "never closed"),
    (FLAT + ".subckt nosuch a\nR1 a 0 1k\n", "never closed"),
    (FLAT + ".subckt nosuch a\n.ends\n.subckt nosuch b\n.ends\n", "defined 2 times"),
])
def test_block_refuses(text, says):
    from itarix.netlist import NetlistError, block, cards
    with pytest.raises(NetlistError, match=says):
        block(cards(text), "nosuch")


def test_on_pin_and_fingers():
    from itarix.netlist import cards, fingers, on_pin
    lines = cards(FLAT)
    assert on_pin(lines, "core", "in", 1, {"npn13g2"}) == ["xa_xq1", "xa_xq2"]
    assert on_pin(lines, "core", "in", 0, {"npn13g2"}) == []
    assert on_pin(lines, "core", "g", 1, {"sg13_hv_pmos"}) == ["xb_xm", "xb_xm_1", "xb_xm_10", "xb_xmx"]
    assert fingers(lines, "core", "xb_xm") == ["xb_xm", "xb_xm_1", "xb_xm_10"]
    assert fingers(lines, "core", "xb_xq") == []


def test_only_instance_finds_the_one_and_refuses_none_or_two():
    text = ".subckt top a b\nXa a b leaf\nXb a b other\n.ends top\n"
    cards = netlist.cards(text)
    assert cards[netlist.only_instance(cards, "top", "leaf")].startswith("xa")
    with pytest.raises(netlist.NetlistError, match="found 0"):
        netlist.only_instance(cards, "top", "missing")
    twice = netlist.cards(text.replace("Xb a b other", "Xb a b leaf"))
    with pytest.raises(netlist.NetlistError, match="found 2"):
        netlist.only_instance(twice, "top", "leaf")


def test_instances_carry_m_down_the_hierarchy():
    text = """
.subckt clamp a c gnd
XD a c gnd schottky_nbl1 Nx=1 m=2
.ends
.subckt top in out gnd
X1 out in gnd clamp m=3
XD9 in out gnd schottky_nbl1 Nx=1 m=8
.ends
"""
    found = {path: (nodes, params) for path, nodes, params in netlist.instances(text, "xdut in out 0 top", "schottky_nbl1")}
    assert found["xdut.x1.xd"][0] == ["out", "in", "0"]
    assert float(found["xdut.x1.xd"][1]["m"]) == 6
    assert float(found["xdut.xd9"][1]["m"]) == 8
    with pytest.raises(netlist.NetlistError):
        netlist.instances(text, "xdut in out 0 top", "npn13g2")
