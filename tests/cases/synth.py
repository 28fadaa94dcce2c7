"""Synthetic differential records of known eye opening and duty cycle, written for the tests."""
import numpy as np


def nrz(bits, ui, start, delay, high, low, edge, stretch=0.0, points_per_ui=64):
    """A record of the bits, bit k entering at start + k*ui and leaving `delay` later; bit k's level is
    high[k] or low[k], reached by a linear edge of `edge` UI centred on the boundary. Rising edges come
    `stretch` UI early and falling ones `stretch` UI late, so every high run is 2*stretch UI long and
    every low run as much short."""
    bits = np.asarray(bits)
    n = len(bits)
    t = start + delay + np.arange(-points_per_ui, (n + 1) * points_per_ui) * ui / points_per_ui
    x = (t - start - delay) / ui
    level = np.where(bits == 1, high, low).astype(float)
    v = np.full_like(t, level[0])
    for k in range(1, n):
        centre = k
        if bits[k] != bits[k - 1]:
            centre = k - stretch if bits[k] == 1 else k + stretch
        a, b = centre - edge / 2, centre + edge / 2
        ramp = (x >= a) & (x <= b)
        v[ramp] = level[k - 1] + (x[ramp] - a) / edge * (level[k] - level[k - 1])
        v[x > b] = level[k]
    return t, v
