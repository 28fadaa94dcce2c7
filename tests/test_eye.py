# ==========================================================================
# test_eye.py  eye opening, bit errors and bit levels
# ==========================================================================
import numpy as np
import pytest
from synth import nrz

from itarix import eye, prbs

UI = 1 / 3.5e9


def _record(amplitude, disturbance, delay, polarity=1):
    bits = prbs.prbs(7, 160)
    k = np.arange(len(bits))
    high = amplitude - disturbance * (k % 3 == 0)
    low = -amplitude + disturbance * (k % 2 == 0)
    t, v = nrz(bits, UI, 1e-9, delay, high, low, edge=0.3)
    return bits, t, polarity * v


@pytest.mark.parametrize("amplitude,disturbance", [(0.1, 0.0), (0.1, 0.02), (0.05, 0.04)])
def test_known_opening(amplitude, disturbance):
    bits, t, v = _record(amplitude, disturbance, delay=1.3 * UI)
    e = eye.measure(t, v, bits, UI, 1e-9, skip=20, count=127)
    assert e.opening == pytest.approx(2 * (amplitude - disturbance), abs=1e-9)
    assert e.errors == 0


def test_closed_eye_counts_errors():
    bits, t, v = _record(0.1, 0.02, delay=0.5 * UI)
    v = v.copy()
    # one bit flipped in the record: the eye closes and errors are read
    sel = (t >= 1e-9 + 40.5 * UI) & (t <= 1e-9 + 41.5 * UI)
    v[sel] = -v[sel]
    e = eye.measure(t, v, bits, UI, 1e-9, skip=20, count=127)
    assert e.opening <= 1e-9
    assert e.errors >= 1


def test_swapped_polarity_is_never_an_open_eye():
    bits, t, v = _record(0.1, 0.0, delay=0.5 * UI, polarity=-1)
    e = eye.measure(t, v, bits, UI, 1e-9, skip=20, count=127)
    assert e.opening < 0
    assert e.errors > 50


def test_record_too_short_fails():
    bits, t, v = _record(0.1, 0.0, delay=0.5 * UI)
    with pytest.raises(eye.EyeError):
        eye.measure(t[: len(t) // 2], v[: len(t) // 2], bits, UI, 1e-9, skip=20, count=127)


def test_levels_at_the_eye_centre():
    bits, t, v = _record(0.1, 0.02, delay=1.3 * UI)
    e = eye.measure(t, v, bits, UI, 1e-9, skip=20, count=127)
    zeros, ones = eye.levels(t, v, bits, UI, 1e-9, 20, 127, e.delay)
    assert len(zeros) + len(ones) == 127
    assert len(ones) == int(np.count_nonzero(bits[20:147]))
    assert zeros.max() == pytest.approx(-0.08, abs=1e-9)
    assert zeros.min() == pytest.approx(-0.1, abs=1e-9)
    assert ones.min() == pytest.approx(0.08, abs=1e-9)
    assert ones.max() == pytest.approx(0.1, abs=1e-9)


def test_levels_of_a_swapped_record_change_sides():
    bits, t, v = _record(0.1, 0.0, delay=0.5 * UI, polarity=-1)
    zeros, ones = eye.levels(t, v, bits, UI, 1e-9, 20, 127, 1.0 * UI)
    assert zeros.min() > 0.09 and ones.max() < -0.09


def test_levels_of_a_short_record_fail():
    bits, t, v = _record(0.1, 0.0, delay=0.5 * UI)
    with pytest.raises(eye.EyeError):
        eye.levels(t[: len(t) // 2], v[: len(t) // 2], bits, UI, 1e-9, 20, 127, 0.5 * UI)
