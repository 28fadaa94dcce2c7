# ==========================================================================
# eye.py  eye opening and bit errors
# ==========================================================================
"""Eye opening and bit errors of a differential record against the sent pattern.

Opening at a sampling instant: the lowest sample of a sent '1' minus the highest sample of a sent '0'.
The instant (bit latency and phase) is the one with the largest opening; bit errors are the bits
decided wrongly there, with the decision at 0 V differential. A swapped polarity therefore reads as a
negative opening and as errors, never as an open eye.
"""
from dataclasses import dataclass

import numpy as np

STEPS_PER_UI = 64


class EyeError(ValueError):
    """The record cannot be judged: too short, or not covering the analysed bits."""


@dataclass
class Eye:
    opening: float      # V
    delay: float        # s, from a bit's start at the input to its sampling instant
    errors: int
    bits: int


def sample(t, v, instants):
    if instants[0] < t[0] or instants[-1] > t[-1]:
        raise EyeError(f"record {t[0]:.3e} to {t[-1]:.3e} s does not cover {instants[0]:.3e} to {instants[-1]:.3e} s")
    return np.interp(instants, t, v)


def _analysed(t, v, bits, skip, count):
    """The record as arrays, and which of bits[skip:skip+count] are '1'."""
    t, v, bits = np.asarray(t, float), np.asarray(v, float), np.asarray(bits)
    if skip + count > len(bits):
        raise EyeError(f"{skip + count} bits asked of a {len(bits)}-bit pattern")
    sent = bits[skip:skip + count].astype(bool)
    if sent.all() or not sent.any():
        raise EyeError("the analysed bits hold only one level")
    return t, v, sent


def measure(t, v, bits, ui, start, skip, count, max_latency=3):
    """Judge bits[skip:skip+count]; bit k enters at start + k*ui. Delays up to max_latency UI are tried."""
    t, v, sent = _analysed(t, v, bits, skip, count)
    k = np.arange(skip, skip + count)
    best = None
    for step in range(max_latency * STEPS_PER_UI):
        delay = step * ui / STEPS_PER_UI
        s = sample(t, v, start + k * ui + delay)
        opening = s[sent].min() - s[~sent].max()
        if best is None or opening > best[0]:
            best = (opening, delay, s)
    opening, delay, s = best
    errors = int(np.count_nonzero((s > 0) != sent))
    return Eye(float(opening), float(delay), errors, count)


def levels(t, v, bits, ui, start, skip, count, delay):
    """(samples of the sent '0' bits, samples of the sent '1' bits) of bits[skip:skip+count], each
    taken `delay` after the bit enters at start + k*ui."""
    t, v, sent = _analysed(t, v, bits, skip, count)
    s = sample(t, v, start + np.arange(skip, skip + count) * ui + delay)
    return s[~sent], s[sent]
