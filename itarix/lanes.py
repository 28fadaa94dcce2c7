# ==========================================================================
# lanes.py  worst of several lanes
# ==========================================================================
"""The worst of several lanes (ranges, input levels, records), whatever order they come in."""


def worst(figures, larger_is_better):
    """(lane, value) of the worst figure. figures: a mapping or (lane, value) pairs.
    Ties go to the lane whose name sorts first, so the pick never depends on the order."""
    items = list(figures.items() if hasattr(figures, "items") else figures)
    if not items:
        raise ValueError("no lanes to pick from")
    for lane, value in items:
        if value is None or value != value:
            raise ValueError(f"lane {lane} has no figure")
    key = (lambda kv: (kv[1], kv[0])) if larger_is_better else (lambda kv: (-kv[1], kv[0]))
    return min(items, key=key)
