# ==========================================================================
# test_loop.py  loop-gain and margin measurement
# ==========================================================================
import numpy as np
import pytest

from itarix import loop


def _three_crossings(f):
    """A loop gain like R6's: a two-pole amplifier whose gain a bond-wire resonance near 10 GHz lifts
    back above unity, so |T| crosses 1 near 5.1, 8.7 and 10.9 GHz, with about 93, 105 and 28 degrees."""
    s = 2j * np.pi * f
    main = 20 / ((1 + s / (2 * np.pi * 0.25e9)) * (1 + s / (2 * np.pi * 20e9)))
    w0, q = 2 * np.pi * 10e9, 8
    band = (s / w0 / q) / (1 + s / w0 / q + (s / w0) ** 2)
    return main * (1 + 3 * band)


def test_worst_of_three_crossings():
    f = np.logspace(6, np.log10(200e9), 4000)
    T = _three_crossings(f)
    found = loop.margins(f, T)
    assert len(found) == 3
    assert found[0][1] > 90
    assert loop.worst_margin(f, T) == pytest.approx(27.7, abs=0.5)
    assert loop.worst_margin(f, T) == pytest.approx(found[2][1])


def test_single_pole_margin():
    f = np.logspace(3, 10, 2000)
    T = 1000 / (1 + 1j * f / 1e4)
    assert loop.worst_margin(f, T) == pytest.approx(90.06, abs=0.1)


def test_no_crossing_fails():
    f = np.logspace(3, 10, 100)
    with pytest.raises(loop.LoopError):
        loop.worst_margin(f, 0.5 / (1 + 1j * f / 1e6))


def test_sweep_ending_above_unity_fails():
    f = np.logspace(3, 6, 100)
    with pytest.raises(loop.LoopError):
        loop.worst_margin(f, 1e4 / (1 + 1j * f / 1e3) ** 1)


def test_middlebrook_recovers_loop_gain():
    # a break between a back side (Thevenin -A v behind Zb) and a forward side loaded by Zf:
    # voltage injection reads Tv = A + Zb/Zf, current injection Ti = (1 + A) Zf/Zb, and the true
    # loop gain is A Zf / (Zf + Zb)
    A = np.array([10 + 2j, 0.5 - 1j, 300 * np.exp(-2.5j)])
    zb = np.array([50.0, 20 - 30j, 5 + 1j])
    zf = np.array([400.0, 1000 + 10j, 80 - 60j])
    tv = A + zb / zf
    ti = (1 + A) * zf / zb
    assert np.allclose(loop.middlebrook(tv, ti), A * zf / (zf + zb))


def test_margin_of_a_crossing_with_positive_phase():
    # |T| = 1 at 1 GHz with a phase of +15 degrees (or -345): 165 degrees from -1
    f = np.array([0.5e9, 1e9, 2e9])
    T = np.array([2.0, 1.0, 0.5]) * np.exp(1j * np.radians(-345.0))
    assert loop.margins(f, T)[0][1] == pytest.approx(165.0, abs=0.5)


# ---------------- readings of one break ----------------

def _readings(A, zb, zf, amplitude=1.0):
    """What the two injections read at a break between a back side (Thevenin -A v behind Zb) and a
    forward side loaded by Zf: v_fwd, v_back and the injecting source's current (ngspice's sign,
    into its + pin on the forward side) under 1 V, and that current under `amplitude` A."""
    i = (1 + 0j) / (zf + zb - A * zf)   # from v_f - v_b = 1, v_f = i zf, v_b = -A v_f - i zb
    v_fwd, v_back = i * zf, -A * i * zf - i * zb
    v = amplitude / (1 / zf + (1 + A) / zb)
    return v_fwd, v_back, -(v / zf)


def test_injected_known_answer():
    A = np.array([40.0, 3 - 4j, 0.2 * np.exp(-3j)])
    zb = np.array([1e3, 50 + 20j, 10.0])
    zf = np.array([1e4, 5e3 - 1e3j, 2e5])
    truth = A * zf / (zf + zb)
    for amplitude in (1.0, 0.5):
        v_fwd, v_back, current = _readings(A, zb, zf, amplitude)
        assert np.allclose(loop.injected(v_fwd, v_back, current, amplitude), truth)
    # a current read with the wrong sign, or the two sides swapped, gives another loop gain
    v_fwd, v_back, current = _readings(A, zb, zf)
    assert not np.allclose(loop.injected(v_fwd, v_back, -current), truth)
    assert not np.allclose(loop.injected(v_back, v_fwd, current), truth)


# ---------------- breaking a net by name ----------------

BIAS = """* a regulator
.subckt reg vref out vdd gnd
XMa ld fb tail gnd sg13_hv_nmos w=10u l=1u
XMb pg vref tail gnd sg13_hv_nmos w=10u l=1u
XPass out pg vdd vdd sg13_hv_pmos w=10u l=0.4u m=80
XRa out fb gnd rppd w=1u l=63u
XRb fb gnd gnd rppd w=1u l=92u
XMd fb fb gnd gnd sg13_hv_nmos w=1u l=1u
.ends reg
"""


def test_break_net_moves_the_named_pin():
    from itarix import netlist
    cards = loop.break_net(netlist.cards(BIAS), "reg", "fb", ["xma"], "reg")
    assert "xma ld fb_brk tail gnd sg13_hv_nmos w=10u l=1u" in cards
    assert "xra out fb gnd rppd w=1u l=63u" in cards
    assert cards.index("vinj_reg fb_brk fb dc 0 ac 0") < cards.index(".ends reg")
    assert "iinj_reg 0 fb dc 0 ac 0" in cards


@pytest.mark.parametrize("subckt, net, moved, says", [
    ("nosuch", "fb", ["xma"], "no subckt"),
    ("reg", "fb", ["xmz"], "0 instances"),
    ("reg", "fb", ["xmb"], "on 0 pins"),
    ("reg", "fb", ["xmd"], "on 2 pins"),
    ("reg", "pg", ["xpass", "xmb"], "nothing is left"),
    ("reg", "fb", [], "nothing to move"),
])
def test_break_net_refuses_a_changed_circuit(subckt, net, moved, says):
    from itarix import netlist
    with pytest.raises(loop.LoopError, match=says):
        loop.break_net(netlist.cards(BIAS), subckt, net, moved, "t")


def test_break_net_refuses_a_taken_forward_net():
    from itarix import netlist
    with pytest.raises(loop.LoopError, match="fb_brk is already a net"):
        loop.break_net(netlist.cards(BIAS.replace("XMd fb fb", "XMd fb fb_brk")), "reg", "fb", ["xma"], "t")


def test_break_net_at_a_port():
    from itarix import netlist
    cards = loop.break_net(netlist.cards(BIAS.replace("XRb fb", "XRb vref")), "reg", "vref", ["xmb", "xrb"], "p")
    assert "xmb pg vref_brk tail gnd sg13_hv_nmos w=10u l=1u" in cards
    assert "vinj_p vref_brk vref dc 0 ac 0" in cards


def test_railed_only_well_below_unity_throughout():
    f = np.logspace(0, 10, 200)
    low = 0.003 / (1 + 1j * f / 1e6)
    assert loop.railed(low)
    assert not loop.railed(_three_crossings(np.logspace(6, np.log10(200e9), 400)))
    # a loop whose gain peaks near 1 without crossing is neither railed nor judged
    near = 0.87 / (1 + 1j * f / 1e6)
    assert not loop.railed(near)
    with pytest.raises(loop.LoopError):
        loop.worst_margin(f, near)
    # one point above -6 dB is enough to count as gain; -7 dB throughout is railed
    peak = low.copy()
    peak[100] = 0.6
    assert not loop.railed(peak)
    peak[100] = 0.45
    assert loop.railed(peak)
