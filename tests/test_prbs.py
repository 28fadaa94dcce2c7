# ==========================================================================
# test_prbs.py  PRBS patterns and stimulus includes
# ==========================================================================
import numpy as np

from itarix import prbs


def test_prbs7_period_and_balance():
    b = prbs.prbs(7, 254)
    assert np.array_equal(b[:127], b[127:])
    assert int(b[:127].sum()) == 64
    # the longest run of ones is 7, of zeros 6
    s = "".join(map(str, b[:127])) * 2
    assert "1" * 7 in s and "1" * 8 not in s and "0" * 6 in s and "0" * 7 not in s


def test_prbs15_period():
    b = prbs.prbs(15, 2 * 32767)
    assert np.array_equal(b[:32767], b[32767:])
    assert int(b[:32767].sum()) == 16384


def test_pwl_starts_at_mean_and_has_edges():
    bits = prbs.prbs(7, 10)
    t, v = prbs.pwl(bits, 1e-9, 0.0, 20e-6, 0.1e-9, 5e-9)
    assert v[0] == v[1] == 20e-6 * bits.mean()
    assert np.all(np.diff(t) > 0)
    assert set(np.round(v[2:] / 1e-6, 6)) <= {0.0, 20.0}


def test_bench_includes_match_generator():
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    for path, (high, count, dark_start, comment) in prbs.INCLUDES.items():
        text = prbs.include_text(path, high, prbs.prbs(7, count), None, comment, dark_start)
        assert (root / path).read_text() == text, f"{path} differs from its generator: run python3 -m itarix.prbs"


def test_bursts_hold_between_and_carry_the_bits():
    t, v = prbs.bursts(3, 5, 1e-6, 1e-3, 0.5e-3, 10e-9)
    assert np.all(np.diff(t) > 0)
    assert v[0] == v[1] == 0.0
    assert set(np.round(v[2:] / 1e-3, 9)) <= {0.0, 0.5, 1.0}
    held = (t > 10e-9 + 0.5e-6) & (t < 10e-9 + 0.9e-6)
    assert np.all(v[held] == 0.5e-3)
    # the bursts continue one sequence: edges between 1 mA and 0 match the bits' transitions
    bits = prbs.prbs(7, 15)
    flips = sum(bits[k] != bits[k - 1] for k in range(1, 15) if k % 5)
    inside = sum(1 for a, b in zip(v[:-1], v[1:]) if {a, b} == {0.0, 1e-3})
    assert inside == flips


def test_acquisition_include_matches_generator():
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    for path, args in prbs.ACQUISITION.items():
        assert (root / path).read_text() == prbs.acquisition_text(*args), f"{path} differs: run python3 -m itarix.prbs"
