# ==========================================================================
# clamp.py  current of a schottky_nbl1 clamp from its nodes
# ==========================================================================
"""The junction current of a kit schottky_nbl1 clamp, read from the drop across its series
resistance: the voltage of the anode less that of the subcircuit's inner node 1. ngspice writes a
device's current only under the device's own name, which differs between the schematic and the
flat extracted core, while node voltages can be saved under both names."""
import numpy as np

RS_UNIT = 1360.0          # ohm: series resistance of one 0.3 x 1.0 um unit at 27 C (the kit's rsmain)
TC1, TC2 = 2.975e-3, 4.630e-6
TNOM = 27.0


class ClampError(ValueError):
    """A current that cannot be computed from what was given."""


def series_resistance(units, temp_c):
    """Series resistance of `units` unit devices in parallel at temp_c."""
    if not units > 0:
        raise ClampError(f"{units} clamp units")
    dt = temp_c - TNOM
    return RS_UNIT * (1 + TC1 * dt + TC2 * dt * dt) / units


def current(v_anode, v_inner, units, temp_c):
    """Junction current (A) from the anode and inner-node voltages of a clamp of `units` units."""
    v_anode, v_inner = np.asarray(v_anode, float), np.asarray(v_inner, float)
    if v_anode.shape != v_inner.shape or not v_anode.size:
        raise ClampError("the anode and inner-node records differ in length or are empty")
    if not (np.all(np.isfinite(v_anode)) and np.all(np.isfinite(v_inner))):
        raise ClampError("a clamp record holds a value that is not finite")
    return (v_anode - v_inner) / series_resistance(units, temp_c)
