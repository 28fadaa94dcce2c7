# ==========================================================================
# sens.py  Sensitivity from the fitted model
# ==========================================================================
"""Itarix sensitivity: takes the model from block runs at the run's corner as the model bench does,
runs the compiled model on 2^15-1 PRBS at 3.5 Gb/s from the loop's operating point for the input
mean, and prints sens_uapp = 2 Q in_rms / k, with k the model's eye over its ideal opening, and the
model's eye at 20 uApp on the same pattern (eye_prbs15_mv).
"""
import importlib.util
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from itarix import ber, eye, model, netlist, prbs, raw, spicelog  # noqa: E402

# 6 uApp, the row's limit: the buffer's tanh compresses the peaks by under 0.5 % there and the clamp
# diodes stay off, so k is the linear model's.
LEVEL = 6e-6
EYE_LEVEL = 20e-6                   # the eye row's input, for the project's own row eye_prbs15
ORDER = 15
ANALYSED = 2 ** ORDER - 1
SETTLE = prbs.SETTLE
TAIL = 4                            # bits after the analysed ones, for the eye's latency search
STEP = 20e-12


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# --------------------------------------------------------------------------
# the PRBS15 record
# --------------------------------------------------------------------------
def pattern():
    return prbs.prbs(ORDER, SETTLE + ANALYSED + TAIL)


def stimulus(bits, level):
    """The photocurrent as (time, value) lines for an XSPICE filesource. It holds the pattern's mean
    for prbs.LEAD first, so the transient's operating point is the loop's at the mean. A PWL source
    of 32k corners took seven times as long, because ngspice searches it from its start at every step."""
    times, values = prbs.pwl(bits, prbs.UI_35, 0.0, level, prbs.EDGE, prbs.LEAD)
    return "".join(f"{a:.9e} {b:.6e}\n" for a, b in zip(times, values))


def transient_deck(header, fitter, params, source_file, stop, raw_name):
    source = "\n".join([
        "Apd %vd([pd_drive 0]) photocurrent",
        f'.model photocurrent filesource (file="{source_file}" amploffset=[0] amplscale=[1] '
        "timeoffset=0 timescale=1 timerelative=false amplstep=false)",
        "Gpd 0 pd pd_drive 0 1"])
    lines = [".control", "set filetype=binary", "save v(outp) v(outn)",
             f"tran {STEP:.3g} {stop:.9e}", f"write {raw_name} v(outp) v(outn)", ".endc", ".end"]
    return ("* Itarix model: 2^15-1 PRBS at 3.5 Gb/s from the loop's operating point for the mean "
            "(written by benches/sens.py)\n" + header + fitter.model_card(params) + fitter.environment(source) +
            "\n".join(lines) + "\n")


def model_record(folder, name, header, fitter, params, level):
    """Runs the model on the pattern at `level` A peak-to-peak in `folder`: (t, v_diff, bits). The raw
    file is deleted once read."""
    bits = pattern()
    folder = Path(folder)
    (folder / f"{name}.txt").write_text(stimulus(bits, level))
    stop = prbs.LEAD + len(bits) * prbs.UI_35
    (folder / f"{name}.sp").write_text(transient_deck(header, fitter, params, f"{name}.txt", stop, f"{name}.raw"))
    spicelog.run(folder, f"{name}.sp", "sens")
    p = raw.last(folder / f"{name}.raw", "Transient")
    (folder / f"{name}.raw").unlink()     # about 45 MB a record
    return p["time"], p["v(outp)"] - p["v(outn)"], bits


def model_eye(t, v, bits):
    return eye.measure(t, v, bits, prbs.UI_35, prbs.LEAD, SETTLE, ANALYSED)


def compression(level, zt_mid, params, env):
    """How far the buffer's tanh pulls in the peaks, in percent, at a level that is linear otherwise."""
    half = 1 / (1 / params["r_term"] + 2 / env["rload"])
    x = level * zt_mid / 2 / (params["i_tail"] * half)
    return 100 * (1 - np.tanh(x) / x)


# --------------------------------------------------------------------------
# main
# --------------------------------------------------------------------------
def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    env = model.environment((ROOT / "benches" / "env.inc").read_text())
    fitter = model_bench()
    params, figures = fitter.fit_and_compare(folder, env, temp, against_chip=False)

    # noise and transimpedance of the compiled model
    zt_mid = fitter.midband(fitter.ac_record(folder, "va_ac_r35.raw", tia=False))
    noise = figures["noise_model_na"] * 1e-9

    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    t, v, bits = model_record(folder, "sens_prbs15", header, fitter, params, LEVEL)
    found = model_eye(t, v, bits)
    ideal = LEVEL * zt_mid
    sens, k = ber.sensitivity(noise, found.opening, ideal)

    # the main eye on the long pattern
    t, v, bits = model_record(folder, "eye_prbs15", header, fitter, params, EYE_LEVEL)
    main_eye = model_eye(t, v, bits)

    print(f"* model at {os.environ.get('SIGNOFF_CORNER', '?')}, {temp:g} C, parameters from block runs; "
          f"2^15-1 PRBS at 3.5 Gb/s, {LEVEL * 1e6:g} uApp")
    print(f"level_uapp = {LEVEL * 1e6:.6g}")
    print(f"compression_pct = {compression(LEVEL, zt_mid, params, env):.6g}")
    print(f"zt_model_dbohm = {20 * np.log10(zt_mid):.6g}")
    print(f"in_rms_na = {noise * 1e9:.6g}")
    print(f"ideal_mv = {ideal * 1e3:.6g}")
    print(f"eye_mv = {found.opening * 1e3:.6g}")
    print(f"eye_delay_ps = {found.delay * 1e12:.6g}")
    print(f"bit_errors = {found.errors:d}")
    print(f"k = {k:.6g}")
    print(f"sens_uapp = {sens * 1e6:.6g}")
    print(f"eye_prbs15_mv = {main_eye.opening * 1e3:.6g}")
    print(f"bit_errors_prbs15 = {main_eye.errors:d}")


if __name__ == "__main__":
    try:
        main()
    except (model.FitError, raw.RawError, netlist.NetlistError, eye.EyeError, ber.BerError, KeyError) as error:
        raise SystemExit(f"sens: {error}")
