import numpy as np
import pytest

from itarix import offset


def test_mean_over_uneven_steps():
    # a 0.8 mV offset under a 5 mV ripple of whole periods, on uneven time steps
    rng = np.random.default_rng(7)
    t = np.sort(np.concatenate(([0.0, 2e-6], rng.uniform(0, 2e-6, 4000))))
    v = 0.8e-3 + 5e-3 * np.sin(2 * np.pi * 10e6 * t)
    assert offset.mean_over_last(t, v, 1e-6) == pytest.approx(0.8e-3, abs=2e-6)


def test_only_the_last_window_counts():
    t = np.linspace(0, 2e-6, 2001)
    v = np.where(t < 1e-6, 0.1, -1e-3)   # a start-up transient, then the settled offset
    assert offset.mean_over_last(t, v, 1e-6) == pytest.approx(-1e-3, abs=1e-6)


def test_short_record_fails():
    t = np.linspace(0, 0.5e-6, 100)
    with pytest.raises(offset.OffsetError):
        offset.mean_over_last(t, np.zeros_like(t), 1e-6)
