import pytest

from itarix.lanes import worst


@pytest.mark.parametrize("order", [1, -1])
def test_worst_smallest_margin_both_orders(order):
    lanes = [("r35", 61.0), ("r19", 48.5), ("r35_mean", 70.2)][::order]
    assert worst(lanes, larger_is_better=True) == ("r19", 48.5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_largest_voltage_both_orders(order):
    lanes = dict([("dark", 1.31), ("ovl_dark_start", 1.47), ("ovl", 1.42)][::order])
    assert worst(lanes, larger_is_better=False) == ("ovl_dark_start", 1.47)


@pytest.mark.parametrize("order", [1, -1])
def test_tie_goes_to_the_first_name(order):
    lanes = [("b", 1.0), ("a", 1.0)][::order]
    assert worst(lanes, larger_is_better=False) == ("a", 1.0)


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        worst({"a": 1.0, "b": float("nan")}, larger_is_better=True)
    with pytest.raises(ValueError):
        worst({}, larger_is_better=True)
