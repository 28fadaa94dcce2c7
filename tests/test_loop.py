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
