import numpy as np
import pytest
from synth import nrz

from itarix import duty, eye, prbs

UI = 1 / 3.5e9


def _record(stretch):
    bits = prbs.prbs(7, 160)
    t, v = nrz(bits, UI, 1e-9, 0.5 * UI, np.full(len(bits), 0.25), np.full(len(bits), -0.25), edge=0.2,
               stretch=stretch)
    return bits, t, v


def test_clean_record_is_fifty_percent():
    bits, t, v = _record(0.0)
    assert duty.measure(t, v, bits, UI, 1e-9, 20, 127, 0.5 * UI + 0.5 * UI) == pytest.approx(50.0, abs=0.01)


def test_pulse_width_distortion_is_not_diluted():
    # every high run 0.08 UI long, every low run 0.08 UI short: a lone 1 and 0 read 1.08 and 0.92 UI
    bits, t, v = _record(0.04)
    d = duty.measure(t, v, bits, UI, 1e-9, 20, 127, 1.0 * UI)
    assert d == pytest.approx(54.0, abs=0.05)


def test_missing_crossing_fails():
    bits, t, v = _record(0.0)
    v = v.copy()
    # a lone bit that never crosses: find a run of length one and hold the record flat across it
    k = next(j for j in range(30, 120) if bits[j] != bits[j - 1] and bits[j] != bits[j + 1])
    sel = (t > 1e-9 + (k - 0.2) * UI) & (t < 1e-9 + (k + 1.8) * UI)
    v[sel] = 0.25 if bits[k - 1] else -0.25
    with pytest.raises(duty.DutyError):
        duty.measure(t, v, bits, UI, 1e-9, 20, 127, 1.0 * UI)


def test_extra_crossing_fails():
    bits, t, v = _record(0.0)
    v = v.copy()
    k = next(j for j in range(30, 120) if bits[j] == bits[j + 1] == bits[j + 2])
    sel = (t > 1e-9 + (k + 1.3) * UI) & (t < 1e-9 + (k + 1.5) * UI)
    v[sel] = -v[sel]
    with pytest.raises(duty.DutyError):
        duty.measure(t, v, bits, UI, 1e-9, 20, 127, 1.0 * UI)


def test_swapped_polarity_fails():
    bits, t, v = _record(0.0)
    with pytest.raises(duty.DutyError):
        duty.measure(t, -v, bits, UI, 1e-9, 20, 127, 1.0 * UI)


def test_eye_delay_feeds_duty():
    bits, t, v = _record(0.0)
    e = eye.measure(t, v, bits, UI, 1e-9, 20, 127)
    assert duty.measure(t, v, bits, UI, 1e-9, 20, 127, e.delay) == pytest.approx(50.0, abs=0.01)
