# ==========================================================================
# test_clamp.py  clamp current from its nodes
# ==========================================================================
import numpy as np
import pytest

from itarix import clamp


def test_two_units_at_27_c():
    # 2 units: 680 ohm, so 68 mV is 100 uA
    assert clamp.current([0.568], [0.5], 2, 27.0)[0] == pytest.approx(100e-6, rel=1e-9)


def test_units_and_temperature_scale_the_resistance():
    hot = clamp.series_resistance(1, 85.0)
    assert hot == pytest.approx(1360 * (1 + 2.975e-3 * 58 + 4.63e-6 * 58 ** 2), rel=1e-12)
    assert clamp.series_resistance(8, 85.0) == pytest.approx(hot / 8, rel=1e-12)
    assert clamp.current([0.1], [0.0], 2, 85.0)[0] == pytest.approx(2 * clamp.current([0.1], [0.0], 1, 85.0)[0])


def test_reverse_drop_reads_negative():
    assert clamp.current(np.array([0.0, 0.1]), np.array([0.1, 0.1]), 2, 27.0)[0] < 0


@pytest.mark.parametrize("anode,inner,units", [([0.1, 0.2], [0.1], 2), ([], [], 2), ([0.1], [0.0], 0),
                                               ([np.nan], [0.0], 2)])
def test_garbled_input_fails(anode, inner, units):
    with pytest.raises(clamp.ClampError):
        clamp.current(anode, inner, units, 27.0)
