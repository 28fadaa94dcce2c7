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
