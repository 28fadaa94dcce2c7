"""Phase margin of a loop gain over every unity crossing, and Middlebrook's double injection.

Convention: T is the return ratio, so the closed loop is A / (1 + T). The margin at a unity
crossing is the angle between T and -1 there: 180 degrees less the magnitude of T's phase, taken
in [-180, 180). A crossing where T sits near +1 thus has a margin near 180 degrees.
"""
import numpy as np


class LoopError(ValueError):
    """The loop gain cannot be judged."""


def middlebrook(tv, ti):
    """Loop gain from the voltage-injection ratio Tv and the current-injection ratio Ti."""
    tv, ti = np.asarray(tv, complex), np.asarray(ti, complex)
    return (tv * ti - 1) / (tv + ti + 2)


def margins(f, T):
    """(frequency, margin in degrees) at every unity crossing of |T|, from the lowest frequency up."""
    f, T = np.asarray(f, float), np.asarray(T, complex)
    if len(f) < 2 or np.any(np.diff(f) <= 0):
        raise LoopError("frequencies must rise")
    mag = np.log(np.abs(T))
    phase = np.unwrap(np.angle(T))
    out = []
    for k in np.nonzero(np.sign(mag[1:]) != np.sign(mag[:-1]))[0]:
        x = mag[k] / (mag[k] - mag[k + 1])
        lf = np.log(f[k]) + x * (np.log(f[k + 1]) - np.log(f[k]))
        ph = phase[k] + x * (phase[k + 1] - phase[k])
        wrapped = (np.degrees(ph) + 180.0) % 360.0 - 180.0   # phase of T in [-180, 180)
        pm = 180.0 - abs(wrapped)                             # distance from T = -1
        out.append((float(np.exp(lf)), float(pm)))
    return out


def worst_margin(f, T):
    """The smallest margin over all unity crossings; a loop that never crosses unity is an error."""
    found = margins(f, T)
    if not found:
        raise LoopError(f"|T| never crosses 1 between {f[0]:.3g} and {f[-1]:.3g} Hz")
    if abs(np.abs(T[-1])) >= 1:
        raise LoopError("|T| is still above 1 at the highest frequency: sweep further")
    return min(pm for _, pm in found)
