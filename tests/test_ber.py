# ==========================================================================
# test_ber.py  Sensitivity arithmetic and BER bathtub
# ==========================================================================
import numpy as np
import pytest
from synth import nrz

from itarix import ber, eye, prbs

UI = 1 / 3.5e9
START = 1e-9


def test_q_function_textbook_values():
    assert ber.q_function(0.0) == pytest.approx(0.5)
    assert ber.q_function(1.0) == pytest.approx(0.158655, rel=1e-5)
    assert ber.q_function(ber.Q_1E12) == pytest.approx(1.03e-12, rel=0.01)


# --------------------------------------------------------------------------
# sensitivity
# --------------------------------------------------------------------------
def test_sensitivity_known_answer():
    ipp, k = ber.sensitivity(400e-9, 40e-3, 50e-3)
    assert k == pytest.approx(0.8)
    assert ipp == pytest.approx(7.03e-6, rel=1e-9)


def test_an_ideal_eye_needs_two_q_sigma():
    ipp, k = ber.sensitivity(1e-6, 25e-3, 25e-3)
    assert k == pytest.approx(1.0)
    assert ipp == pytest.approx(14.06e-6, rel=1e-9)


@pytest.mark.parametrize("noise, opening, ideal", [
    (400e-9, -40e-3, 50e-3),       # swapped polarity reads as a negative opening
    (400e-9, 0.0, 50e-3),          # closed eye
    (float("nan"), 40e-3, 50e-3),
    (None, 40e-3, 50e-3),
    (400e-9, 40e-3, 0.0),
    (-400e-9, 40e-3, 50e-3),
    ("garbled", 40e-3, 50e-3),
])
def test_sensitivity_without_a_figure_fails(noise, opening, ideal):
    with pytest.raises(ber.BerError):
        ber.sensitivity(noise, opening, ideal)


# --------------------------------------------------------------------------
# bathtub
# --------------------------------------------------------------------------
def _record(high, low, polarity=1):
    bits = prbs.prbs(7, 160)
    t, v = nrz(bits, UI, START, 0.4 * UI, high, low, edge=0.3)
    return bits, t, polarity * v


def test_bathtub_known_levels():
    # '1' at 70.3 mV and '0' at -50 mV over 10 mV rms: Q(7.03) and Q(5) at mid-bit, weighted by one half
    bits, t, v = _record(0.0703, -0.05)
    phases, rates = ber.bathtub(t, v, bits, UI, START, 20, 127, 0.9 * UI, 0.01)
    assert len(phases) == 65 and phases[0] == pytest.approx(-0.5) and phases[-1] == pytest.approx(0.5)
    flat = np.abs(phases) <= 0.3
    expected = 0.5 * (1.0327e-12 + 2.8665e-7)
    assert rates[flat] == pytest.approx(np.full(flat.sum(), expected), rel=1e-3)

    # at the bit boundary every transition sits at the midpoint, on one side of the decision
    assert rates[0] == pytest.approx(0.5, rel=1e-6)
    assert rates[-1] == pytest.approx(0.5, rel=1e-6)
    edges = np.abs(phases) > 0.36
    assert np.all(rates[edges] > 10 * expected)


def test_bathtub_of_a_swapped_polarity_is_all_errors():
    bits, t, v = _record(0.0703, -0.05, polarity=-1)
    _, rates = ber.bathtub(t, v, bits, UI, START, 20, 127, 0.9 * UI, 0.01)
    assert np.all(rates > 0.99)


def test_bathtub_short_record_fails():
    bits, t, v = _record(0.0703, -0.05)
    half = len(t) // 2
    with pytest.raises(eye.EyeError):
        ber.bathtub(t[:half], v[:half], bits, UI, START, 20, 127, 0.9 * UI, 0.01)


def test_bathtub_garbled_record_fails():
    bits, t, v = _record(0.0703, -0.05)
    v = v.copy()
    v[len(v) // 3] = np.nan
    with pytest.raises(ber.BerError):
        ber.bathtub(t, v, bits, UI, START, 20, 127, 0.9 * UI, 0.01)


@pytest.mark.parametrize("sigma", [0.0, -0.01, float("nan"), None])
def test_bathtub_without_noise_fails(sigma):
    bits, t, v = _record(0.0703, -0.05)
    with pytest.raises(ber.BerError):
        ber.bathtub(t, v, bits, UI, START, 20, 127, 0.9 * UI, sigma)


def test_bathtub_of_one_level_fails():
    bits, t, v = _record(0.0703, -0.05)
    ones = np.ones_like(bits)
    with pytest.raises(ber.BerError):
        ber.bathtub(t, v, ones, UI, START, 20, 127, 0.9 * UI, 0.01)


# --------------------------------------------------------------------------
# eye centre
# --------------------------------------------------------------------------
@pytest.mark.parametrize("delay", [0.5, 0.9, 1.3])
def test_centre_is_mid_bit_wherever_the_search_starts(delay):
    # boundaries 0.4 UI after each bit enters, so the open eye is centred 0.9 UI after it
    bits, t, v = _record(0.1, -0.1)
    found = ber.centre(t, v, bits, UI, START, 20, 127, delay * UI)
    assert found / UI == pytest.approx(0.9, abs=1 / 64)


def test_centre_of_a_closed_eye_fails():
    bits, t, v = _record(0.1, -0.1, polarity=-1)
    with pytest.raises(ber.BerError, match="not open"):
        ber.centre(t, v, bits, UI, START, 20, 127, 0.9 * UI)


def test_centre_of_a_short_record_fails():
    bits, t, v = _record(0.1, -0.1)
    half = len(t) // 2
    with pytest.raises(eye.EyeError):
        ber.centre(t[:half], v[:half], bits, UI, START, 20, 127, 0.9 * UI)
