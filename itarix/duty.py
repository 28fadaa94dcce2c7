# ==========================================================================
# duty.py  duty cycle of a differential record
# ==========================================================================
"""Duty cycle of a differential record against the sent pattern.

Each run of equal sent bits is measured between its two zero crossings, in unit intervals, and the
sent number of bits is taken off: h is the mean excess of the high runs, l of the low runs.
Duty = 100 (1 + h) / (2 + h + l). Long runs therefore do not dilute a pulse-width distortion. A
crossing missing or extra against the sent transitions, or in the wrong direction, is an error.
"""
import numpy as np


class DutyError(ValueError):
    """The crossings do not match the sent pattern, so no duty cycle exists."""


def crossings(t, v, t0, t1):
    """Times and directions (+1 rising) of the zero crossings of v between t0 and t1."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    inside = (t >= t0) & (t <= t1)
    idx = np.nonzero(inside)[0]
    if len(idx) < 2:
        raise DutyError("the record does not cover the analysed bits")
    tt, vv = t[idx], v[idx]
    sign = vv > 0
    change = np.nonzero(sign[1:] != sign[:-1])[0]
    times = tt[change] - vv[change] * (tt[change + 1] - tt[change]) / (vv[change + 1] - vv[change])
    return times, np.where(sign[change + 1], 1, -1)


def measure(t, v, bits, ui, start, skip, count, delay):
    """Duty cycle in percent of bits[skip:skip+count], sampled `delay` after each bit's start
    (the eye's instant). Crossings are looked for between the first and last analysed sampling instants."""
    t = np.asarray(t, float)
    bits = np.asarray(bits).astype(int)
    if skip < 1 or skip + count > len(bits):
        raise DutyError("analysed bits out of the pattern")
    t0 = start + skip * ui + delay
    t1 = start + (skip + count - 1) * ui + delay
    if t0 < t[0] or t1 > t[-1]:
        raise DutyError("the record does not cover the analysed bits")
    times, dirs = crossings(t, v, t0, t1)
    sent = [j for j in range(skip + 1, skip + count) if bits[j] != bits[j - 1]]
    if len(times) != len(sent):
        raise DutyError(f"{len(times)} crossings against {len(sent)} sent transitions")
    expect_dirs = np.array([1 if bits[j] else -1 for j in sent])
    if np.any(dirs != expect_dirs):
        raise DutyError("a crossing goes the wrong way against the sent transition")
    expected = start + np.array(sent) * ui + delay - ui / 2
    if np.any(np.abs(times - expected) > ui / 2):
        raise DutyError("a crossing lies more than half a unit interval from its sent transition")
    high, low = [], []
    for a in range(len(sent) - 1):
        n = sent[a + 1] - sent[a]
        width = (times[a + 1] - times[a]) / ui
        (high if bits[sent[a]] else low).append(width - n)
    if not high or not low:
        raise DutyError("no whole high run and low run in the analysed bits")
    h, l = float(np.mean(high)), float(np.mean(low))
    return 100.0 * (1 + h) / (2 + h + l)
