# ==========================================================================
# offset.py  dark output offset
# ==========================================================================
"""Output offset: the time-weighted mean of v(outp) - v(outn) over the last part of a dark record."""
import numpy as np


class OffsetError(ValueError):
    """The record cannot give an offset."""


def mean_over_last(t, v, window):
    """Mean of v over [t_end - window, t_end], by the trapezoid rule on the simulator's own steps."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if len(t) < 2 or np.any(np.diff(t) <= 0):
        raise OffsetError("time must rise over at least two points")
    start = t[-1] - window
    if start < t[0]:
        raise OffsetError(f"the record lasts {t[-1] - t[0]:.3g} s, less than the {window:.3g} s window")
    inside = t > start
    tt = np.concatenate(([start], t[inside]))
    vv = np.concatenate(([np.interp(start, t, v)], v[inside]))
    return float(np.sum((vv[1:] + vv[:-1]) / 2 * np.diff(tt)) / window)
