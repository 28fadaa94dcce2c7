"""Synthetic records for the model fits, written for the tests: parameter sets away from the model's
defaults, a bench with no package, and the textbook two-pole shunt-feedback stage."""
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent

# a 3.5 Gb/s range unlike the defaults, so that a fit which stays at its start is caught
TIA_35 = {"rf_35": 1500.0, "cf_35": 12e-15, "gain_35": 40.0, "gain_hf_35": 18.0, "f_shelf_35": 80e6,
          "f_amp_35": 5e9, "cin_35": 300e-15}
OUTPUT_35 = {"gain_sym_35": 2.6, "f_sym_35": 9e9}
CLAMP = {"is_light": 5e-10, "n_light": 1.05, "rs_light": 150.0, "is_dark": 2e-11, "n_dark": 0.9, "rs_dark": 600.0}
NOISE = {"in_white": 1.2e-23, "in_flicker": 2e-15, "en_white": 3e-19}

# no bond wire, photodiode or pads: the photocurrent enters `in` whole, and the output half is r_term
BARE = {"cpd": 1e-24, "lbw": 1e-21, "rbw": 1e-9, "cpad_in": 0.0, "rload": 1e15, "cpad_p": 0.0, "cpad_n": 0.0,
        "ib": 100e-6, "rb": 1e6}


def classic(f, rf, gain, f_amp, cin):
    """The textbook stage: a one-pole amplifier -A(s) with Rf around it and cin at its input; its
    transimpedance v_out / i_in has two poles."""
    s = 2j * np.pi * np.asarray(f, float)
    a = gain / (1 + s / (2 * np.pi * f_amp))
    return -a * rf / (1 + a + s * rf * cin)


def classic_poles(rf, gain, f_amp, cin):
    """Roots of s^2 rf cin ta + s (rf cin + ta) + 1 + gain, with ta = 1 / (2 pi f_amp)."""
    ta = 1 / (2 * np.pi * f_amp)
    return np.roots([rf * cin * ta, rf * cin + ta, 1 + gain])


def bare_tia(params, rf, gain, f_amp, cin):
    """The model's parameters set to the textbook stage in the 3.5 Gb/s range: no shelf, no Cf, a
    follower with next to no output resistance, and no clamp conductance."""
    out = dict(params)
    out.update({"rf_35": rf, "gain_35": gain, "gain_hf_35": gain, "f_shelf_35": 1e6, "f_amp_35": f_amp,
                "cin_35": cin, "cf_35": 0.0, "r_out": 1e-6, "is_light": 1e-30, "is_dark": 1e-30})
    return out


def tanh_record(v_max, v_cml, reach=0.4, step=2e-3):
    v_in = np.arange(-reach, reach + step / 2, step)
    return v_in, v_max * np.tanh(v_in / v_cml)
