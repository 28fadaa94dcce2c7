# ==========================================================================
# records.py  Long model records: level sweep and BER bathtub
# ==========================================================================
"""Records too long for CI, run on the model fitted at tt (make records). Writes
doc/model_records.md, doc/model_records.csv and doc/model_bathtub.csv; a level or record that
fails is written down with its reason, and the run then exits non-zero.
"""
import datetime
import os
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from itarix import ber, duty, eye, figures, model, prbs, raw  # noqa: E402
import sens  # noqa: E402

LEVELS = [float(f"{x:.3g}") for x in np.geomspace(5e-6, 1e-3, 10)]
BATHTUB_LEVEL = 20e-6
CORNER = "tt"
OUT = "build/records"
FIT = f"signoff sim signoff/itarix.toml model --corner {CORNER} --out {OUT}/model"
GENERATOR = "benches/records.py"
COMMAND = "make records"
JOBS = 2
MODEL_FIGURES = ("zt_model_dbohm", "bw_model_ghz", "noise_model_na", "zt_err_db")


class RecordError(ValueError):
    """The model run's printed output cannot be read, or lacks a figure the records need."""


# --------------------------------------------------------------------------
# the fit at tt
# --------------------------------------------------------------------------
def printed(text):
    """{name: value} of a bench's printed 'name = number' lines; '*' lines are notes."""
    try:
        return figures.read(text)
    except figures.FigureError as error:
        raise RecordError(f"the model run's output: {error}") from None


def fitted_model(text, va_text):
    """(parameters, figures) read from the model bench's printed output."""
    figures = printed(text)
    names = model.parameters(va_text)
    missing = [name for name in list(names) + list(MODEL_FIGURES) if name not in figures]
    if missing:
        raise RecordError(f"the model run printed no {', '.join(missing)}")
    for name in MODEL_FIGURES:
        if not np.isfinite(figures[name]):
            raise RecordError(f"the model run printed {name} = {figures[name]}")
    return {name: figures[name] for name in names}, figures


def fit(out):
    folder = out / "model"
    done = subprocess.run(FIT.split(), cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise RecordError(f"{FIT} failed ({done.returncode}): {(done.stdout + done.stderr)[-600:]}")
    run = folder / "spec" / "model" / CORNER
    params, figures = fitted_model((run / "command.log").read_text(), (ROOT / "model" / "itarix.va").read_text())
    return params, figures, (run / "header.spice").read_text(), folder / "spice"


# --------------------------------------------------------------------------
# records
# --------------------------------------------------------------------------
FAILURES = (SystemExit, raw.RawError, eye.EyeError, duty.DutyError, ber.BerError)


def run_level(folder, name, header, fitter, params, level):
    """(eye, duty or None, reason) of one level; model_record deletes the record once read."""
    try:
        t, v, bits = sens.model_record(folder, name, header, fitter, params, level)
        found = sens.model_eye(t, v, bits)
    except FAILURES as error:
        return None, None, str(error)
    try:
        cycle = duty.measure(t, v, bits, prbs.UI_35, prbs.LEAD, sens.SETTLE, sens.ANALYSED, found.delay)
    except duty.DutyError as error:
        return found, None, f"duty cycle: {error}"
    return found, cycle, ""


def run_bathtub(folder, header, fitter, params, sigma):
    try:
        t, v, bits = sens.model_record(folder, "bathtub", header, fitter, params, BATHTUB_LEVEL)
        (folder / "bathtub.raw").unlink()
        found = sens.model_eye(t, v, bits)
        middle = ber.centre(t, v, bits, prbs.UI_35, prbs.LEAD, sens.SETTLE, sens.ANALYSED, found.delay)
        phases, rates = ber.bathtub(t, v, bits, prbs.UI_35, prbs.LEAD, sens.SETTLE, sens.ANALYSED,
                                    middle, sigma)
    except FAILURES as error:
        return None, None, None, None, str(error)
    return found, middle, phases, rates, ""


# --------------------------------------------------------------------------
# documents
# --------------------------------------------------------------------------
def number(value, fmt):
    return "nan" if value is None else fmt.format(value)


def levels_csv(rows):
    lines = ["ipp_uapp,duty_pct,eye_mv"]
    for level, found, cycle, _ in rows:
        lines.append(f"{level * 1e6:.6g},{number(cycle, '{:.4f}')},"
                     f"{number(None if found is None else found.opening * 1e3, '{:.4f}')}")
    return "\n".join(lines) + "\n"


def bathtub_csv(phases, rates):
    lines = ["phase_ui,ber"]
    if phases is not None:
        lines += [f"{p:.6f},{r:.6e}" for p, r in zip(phases, rates)]
    return "\n".join(lines) + "\n"


def opening_width(phases, rates, target=1e-12):
    inside = phases[rates <= target]
    return None if not len(inside) else float(inside[-1] - inside[0])


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), 100, break_on_hyphens=False).splitlines()


def hertz(f):
    """A frequency in the largest unit that leaves it at least 1: 100 Hz, 5 GHz."""
    unit, scale = next((u, s) for u, s in (("GHz", 1e9), ("MHz", 1e6), ("kHz", 1e3), ("Hz", 1.0)) if f >= s)
    return f"{f / scale:g} {unit}"


def report(when, figures, zt_mid, sigma, rows, tub):
    found, middle, phases, rates, reason = tub
    band = " to ".join(hertz(f) for f in sens.model_bench().NOISE_BAND)   # the model bench's noise band
    lines = ["# Itarix model records", ""]
    lines += paragraph(f"""Generated by {GENERATOR} (`{COMMAND}`), run on {when}; do not edit. Every figure
        below is from the Verilog-A model fitted to the extracted core at tt, with cml, dcloop and bias
        as schematics, in one run of `{FIT}` that the same command made. The model is noiseless in a
        transient, so noise enters the bathtub on paper only.""")
    lines += ["", "## 1. Fitted model", "", "The fit gave these figures for the 3.5 Gb/s range.", "",
              "| Figure | Value | Unit |",
              "|---|---:|---|",
              f"| Midband transimpedance at 100 MHz | {figures['zt_model_dbohm']:.2f} | dBohm |",
              f"| -3 dB bandwidth | {figures['bw_model_ghz']:.3f} | GHz |",
              f"| Input-referred noise, {band} | {figures['noise_model_na']:.1f} | nA rms |",
              f"| Output noise, {band} | {sigma * 1e3:.3f} | mV rms |",
              f"| Transimpedance error against the transistors | {figures['zt_err_db']:.3f} | dB |",
              "", "## 2. Duty cycle and eye against input level", ""]
    lines += paragraph(f"""Each level is a 2^15-1 PRBS record at 3.5 Gb/s ({sens.SETTLE} settling bits, then
        {sens.ANALYSED} analysed), started from the loop's operating point for the level's mean. The eye
        is the vertical opening at the best sampling instant, and the duty cycle is read at that
        instant. The ideal opening is the input's peak-to-peak times the midband transimpedance
        ({zt_mid / 1e3:.3f} kohm). The table below gives the figures of each level, which
        doc/model_records.csv holds as well. The model carries no large-signal effect of the tia
        beyond its clamp, so its duty cycle at high levels is not the chip's. The transistors' duty
        cycle at 1 mApp is the duty row of doc/results.md.""")
    lines += ["", "| Input (uApp) | Duty cycle (%) | Eye (mV) | Eye / ideal | Bit errors | Result |",
              "|---:|---:|---:|---:|---:|---|"]
    for level, eye_found, cycle, why in rows:
        if eye_found is None:
            lines.append(f"| {level * 1e6:.4g} | | | | | failed |")
            continue
        lines.append(f"| {level * 1e6:.4g} | {'' if cycle is None else f'{cycle:.2f}'} | "
                     f"{eye_found.opening * 1e3:.2f} | {eye_found.opening / (level * zt_mid):.4f} | "
                     f"{eye_found.errors} | {'failed' if why else 'measured'} |")
    lines += ["", f"## 3. BER bathtub at {BATHTUB_LEVEL * 1e6:g} uApp", ""]
    if found is None:
        lines += paragraph(f"The bathtub record failed ({reason}), so doc/model_bathtub.csv holds its "
                           "header only.")
    else:
        width = opening_width(phases, rates)
        lines += paragraph(f"""At each sampling phase the worst '1' and the worst '0' of the noiseless
            record are taken against the 0 V decision, and BER = (Q(d1 / sigma) + Q(d0 / sigma)) / 2,
            with sigma the output noise of section 1. Phase 0 is the middle of the instants at which
            every '1' lies above the decision and every '0' below it, {middle * 1e12:.1f} ps after each
            bit enters. The table below sums up the curve, which doc/model_bathtub.csv holds in steps of
            1/64 UI.""")
        lines += ["", "| Figure | Value | Unit |", "|---|---:|---|",
                  f"| Eye at its best instant, {found.delay * 1e12:.1f} ps after each bit enters | "
                  f"{found.opening * 1e3:.2f} | mV |",
                  f"| Least BER | {float(np.min(rates)):.3g} | |",
                  f"| Width at BER 1e-12 | {'none' if width is None else f'{width:.3f}'} | UI |"]
    failed = [(f"{level * 1e6:.4g} uApp", why) for level, _, _, why in rows if why]
    if found is None:
        failed.append((f"bathtub at {BATHTUB_LEVEL * 1e6:g} uApp", reason))
    lines += ["", "## 4. Failures", ""]
    if failed:
        lines += ["These records failed, and their figures are left empty (nan in the CSV files).", "",
                  "| Record | Reason |", "|---|---|"] + [f"| {what} | {why} |" for what, why in failed]
    else:
        lines.append("Every record of this run was measured.")
    return "\n".join(lines) + "\n", bool(failed)


# --------------------------------------------------------------------------
# main
# --------------------------------------------------------------------------
def main():
    out, doc = ROOT / OUT, ROOT / "doc"
    out.mkdir(parents=True, exist_ok=True)
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    try:
        params, figures, header, spice_init = fit(out)
    except (RecordError, model.FitError, OSError) as error:
        (doc / "model_records.md").write_text(
            f"# Itarix model records\n\nGenerated by {GENERATOR} (`{COMMAND}`), run on {when}; do not edit.\n"
            f"No record was made: the model's fit at {CORNER} failed ({error}).\n")
        (doc / "model_records.csv").write_text(levels_csv([]))
        (doc / "model_bathtub.csv").write_text(bathtub_csv(None, None))
        raise SystemExit(f"records: {error}")
    os.environ["SPICE_USERINIT_DIR"] = str(spice_init)
    fitter = sens.model_bench()
    # output noise: the input-referred figure back through the midband it was divided by
    zt_mid = 10 ** (figures["zt_model_dbohm"] / 20)
    sigma = figures["noise_model_na"] * 1e-9 * zt_mid

    runs = out / "runs"
    runs.mkdir(exist_ok=True)
    with ThreadPoolExecutor(JOBS) as pool:
        tub = pool.submit(run_bathtub, runs, header, fitter, params, sigma)
        jobs = [pool.submit(run_level, runs, f"level_{i:02d}", header, fitter, params, level)
                for i, level in enumerate(LEVELS)]
        rows = [(level, *job.result()) for level, job in zip(LEVELS, jobs)]
        tub = tub.result()

    text, failed = report(when, figures, zt_mid, sigma, rows, tub)
    (doc / "model_records.md").write_text(text)
    (doc / "model_records.csv").write_text(levels_csv(rows))
    (doc / "model_bathtub.csv").write_text(bathtub_csv(tub[2], tub[3]))
    print(text)
    if failed:
        raise SystemExit("records: some records failed; see doc/model_records.md")


if __name__ == "__main__":
    main()
