# ==========================================================================
# ber.py  Sensitivity and BER bathtub from a noiseless record
# ==========================================================================
"""Bit-error figures of a noiseless record with Gaussian noise added on paper.

Sensitivity: the peak-to-peak input whose eye, k times its ideal opening, is 2 Q sigma wide, with
sigma the input-referred rms noise. Bathtub: at each sampling phase the worst sent '1' and the
worst sent '0' are each taken a distance d from the 0 V decision, and
BER = (Q(d1 / sigma) + Q(d0 / sigma)) / 2, with '1' and '0' equally likely and sigma the rms
output noise. A closed side gives a negative distance, so its Q is above one half.
"""
import numpy as np
from scipy.special import erfc

from itarix import eye

Q_1E12 = 7.03       # Q(7.03) = 1.03e-12


class BerError(ValueError):
    """An input that gives no figure: a noise, opening or level that is missing, zero or negative."""


def q_function(x):
    return 0.5 * erfc(np.asarray(x, float) / np.sqrt(2))


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise BerError(f"{name} is {value!r}, not a number") from None
    if not np.isfinite(value) or value <= 0:
        raise BerError(f"{name} is {value!r}, not a positive number")
    return value


def sensitivity(noise_rms, opening, ideal, q=Q_1E12):
    """(peak-to-peak input, k) for the eye `opening` measured with an input whose ideal opening
    (its peak-to-peak times the midband transimpedance) is `ideal`; noise_rms is input-referred."""
    noise_rms = _positive("the input-referred noise", noise_rms)
    opening = _positive("the eye opening", opening)
    k = opening / _positive("the ideal opening", ideal)
    return 2 * q * noise_rms / k, k


def _analysed(bits, skip, count):
    bits = np.asarray(bits)
    if skip < 1 or skip + count > len(bits):
        raise BerError(f"bits {skip} to {skip + count} asked of a {len(bits)}-bit pattern")
    sent = bits[skip:skip + count].astype(bool)
    if sent.all() or not sent.any():
        raise BerError("the analysed bits hold only one level")
    return sent


def _record(t, v):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if not np.all(np.isfinite(v)):
        raise BerError("the record holds a value that is not a number")
    return t, v


def centre(t, v, bits, ui, start, skip, count, delay, steps=64):
    """The middle of the sampling instants around `delay` at which every sent '1' is above 0 V and
    every sent '0' below it, searched in steps of ui / steps up to one UI each way."""
    sent = _analysed(bits, skip, count)
    t, v = _record(t, v)
    k = np.arange(skip, skip + count)

    def open_at(instant):
        s = eye.sample(t, v, start + k * ui + instant)
        return s[sent].min() > 0 and s[~sent].max() < 0

    if not open_at(delay):
        raise BerError(f"the eye is not open at {delay * 1e12:.1f} ps")
    step = ui / steps
    early, late = delay, delay
    while early > delay - ui and open_at(early - step):
        early -= step
    while late < delay + ui and open_at(late + step):
        late += step
    return (early + late) / 2


def bathtub(t, v, bits, ui, start, skip, count, delay, sigma, steps=64):
    """(phase in UI from `delay`, BER) at steps + 1 phases from -0.5 to +0.5 UI, for
    bits[skip:skip+count], bit k entering at start + k*ui. The record must cover every instant."""
    sigma = _positive("the rms output noise", sigma)
    sent = _analysed(bits, skip, count)
    t, v = _record(t, v)

    k = np.arange(skip, skip + count)
    phases = np.linspace(-0.5, 0.5, steps + 1)
    ber = np.empty_like(phases)
    for i, phase in enumerate(phases):
        s = eye.sample(t, v, start + k * ui + delay + phase * ui)
        high, low = s[sent].min(), -s[~sent].max()
        ber[i] = 0.5 * (q_function(high / sigma) + q_function(low / sigma))
    return phases, ber
