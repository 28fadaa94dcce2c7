import numpy as np
import pytest

from itarix import raw


def test_binary_and_ascii_agree(raw_cases):
    b = raw.last(raw_cases / "rc_binary.raw")
    a = raw.last(raw_cases / "rc_ascii.raw")
    assert b.name.startswith("Transient")
    assert b.points == a.points > 100
    assert np.allclose(b["v(b)"], a["v(b)"], rtol=1e-12, atol=1e-15)
    assert np.allclose(b["time"], a["time"])


def test_complex_ac(raw_cases):
    p = raw.last(raw_cases / "rc_ac.raw")
    assert p.complex
    h = p["v(b)"]
    f = p["frequency"]
    pole = 1 / (2 * np.pi * 1e3 * 100e-15)
    assert np.allclose(np.abs(h), 1 / np.sqrt(1 + (f / pole) ** 2), rtol=1e-6)


def test_missing_vector_is_an_error(raw_cases):
    with pytest.raises(raw.RawError):
        raw.last(raw_cases / "rc_binary.raw")["v(zz)"]


@pytest.mark.parametrize("name", ["truncated_binary.raw", "truncated_ascii.raw", "wrong_count_ascii.raw",
                                  "garbled_flags_binary.raw", "garbled_number_ascii.raw", "empty.raw"])
def test_bad_files_fail(raw_cases, name):
    with pytest.raises(raw.RawError):
        raw.read(raw_cases / name)
