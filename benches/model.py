# ==========================================================================
# model.py  Verilog-A model fitted to the transistors
# ==========================================================================
"""Itarix model: fits model/itarix.va to transistor records made at the run's corner, runs the
compiled model in the same bench environment, and prints its transimpedance error (zt_err_db)
with the fitted parameters.
"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from itarix import model, netlist, raw, spicelog  # noqa: E402

TIA_OUT = "xdut.xcore.vs"          # tia output: the same name in the schematic and the extracted core
SWEEP = "ac dec 40 100 20e9"
NOISE = "noise v(outp,outn) ipd dec 20 1e5 10e9"   # past 5 GHz: a dec sweep stops at its last grid point
NOISE_BAND = (1e6, 5e9)             # the noise row's band
FIT_START = 10e6                    # fits and the comparison start here
FIT_STOP = 1.5                      # fits run to this multiple of the transistors' -3 dB frequency
CLAMP_SWEEP = 1e-3, 10e-6           # each side of the dark point, step
CML_SWEEP = 0.4, 2e-3               # differential input each side of balance, step
CML_SOURCE = 74                     # ohms: the symmetry stage's collector load
RANGES = {"35": [], "19": ["alter vrate dc = 0"]}


# --------------------------------------------------------------------------
# decks
# --------------------------------------------------------------------------
def sink_held(text, level):
    """The top with the DC loop's signal sink moved off `in` onto a node held at `level`. The loop
    then acts only through the dummy's trim, whose few tens of uA it soon exceeds, so a DC sweep
    beyond that sees the tia's own feedback branch and the buffer's limit. Opening the trim as
    well left no operating point at ss_hot."""
    cards = netlist.cards(text)
    _, end = netlist.block(cards, "itarix")
    hit = netlist.only_instance(cards, "itarix", "dcloop")
    words = cards[hit].split()
    if words[3] != "in":
        raise netlist.NetlistError("the dcloop's sink does not drive `in`")
    words[3] = "isig_hold"
    cards[hit] = " ".join(words)
    cards[end:end] = [f"vhold_sig isig_hold gnd dc {level:.6g}"]
    return "\n".join(cards) + "\n"


def circuit(top):
    """Header, cells and the levels above them that the netlist does not hold already."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    held = netlist.subckts(cells)
    upper = "".join((ROOT / "spice" / f"{name}.sp").read_text() for name in ("dummy", "core") if name not in held)
    return header + cells + upper + top


def environment(source="Ipd 0 pd DC 0 AC 1"):
    return ".param startup_ramp=0\n" + (ROOT / "benches" / "env.inc").read_text() + source + "\n"


def control(lines):
    return "\n".join([".control", "set filetype=binary"] + lines + [".endc", ".end"]) + "\n"


def transistor_ac_deck():
    lines = []
    for rate, alter in RANGES.items():
        lines += ["reset"] + alter + [
            "op", f"write tr_op_r{rate}.raw v(in) v(outp) v(outn) v(xdut.sp) v(xdut.sn) v(vdd) v(ibias) i(vsup)",
            SWEEP, f"write tr_ac_r{rate}.raw v(in) v({TIA_OUT}) v(xdut.sp) v(xdut.sn) v(outp) v(outn)"]
        if rate == "35":
            lines += [NOISE, "setplot noise1", "write tr_noise_r35.raw inoise_spectrum onoise_spectrum"]
    top = (ROOT / "spice" / "itarix.sp").read_text()
    return "* Itarix model: transistor AC, operating points and noise (written by benches/model.py)\n" + \
        circuit(top) + environment() + control(lines)


def transistor_dc_deck(level):
    # each sweep starts afresh from the dark operating point and walks away from it
    lines = []
    for side, sign in (("light", 1), ("dark", -1)):
        lines += ["reset", f"dc ipd 0 {sign * CLAMP_SWEEP[0]:g} {sign * CLAMP_SWEEP[1]:g}",
                  f"write tr_clamp_{side}.raw v(in) v({TIA_OUT}) v(outp) v(outn)"]
    top = sink_held((ROOT / "spice" / "itarix.sp").read_text(), level)
    return "* Itarix model: DC transfer with the signal sink held (written by benches/model.py)\n" + \
        circuit(top) + environment() + control(lines)


def cml_deck(op):
    """The CML buffer alone on the chip's own supply and input common mode, driven differentially
    through the symmetry stage's load resistance. Swept across the whole chip, its transfer could
    not be read at ss_cold: the DC loop's trim rails within the buffer's linear range, and ngspice
    lost the operating point there."""
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    ports = netlist.subckts(cells).get("cml", ([],))[0]
    if ports != ["inp", "inn", "outp", "outn", "ibn", "vdd", "gnd"]:
        raise netlist.NetlistError(f"the cml ports are {ports}, not those the CML deck drives")
    common = (op["v(xdut.sp)"] + op["v(xdut.sn)"]) / 2
    bench = [f"Vdd vdd 0 DC {op['v(vdd)']:.6g}", "Ibn vdd ibn DC 100u", f"Vcm cm 0 DC {common:.6g}",
             "Vdiff diff 0 DC 0", "Ep drive_p cm diff 0 0.5", "En drive_n cm diff 0 -0.5",
             f"Rsp drive_p sp {CML_SOURCE}", f"Rsn drive_n sn {CML_SOURCE}",
             "Xcml sp sn outp outn ibn vdd 0 cml", "Rload outp outn 100"]
    lines = [f"dc vdiff {-CML_SWEEP[0]:g} {CML_SWEEP[0]:g} {CML_SWEEP[1]:g}", "write cml.raw v(sp) v(sn) v(outp) v(outn)"]
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    return "* Itarix model: the CML buffer's DC transfer (written by benches/model.py)\n" + header + cells + \
        "\n".join(bench) + "\n" + control(lines)


def model_card(params):
    """The itarix subcircuit as the compiled model with these parameters."""
    names = sorted(params)
    card = [".model itarix_fit itarix"] + ["+ " + " ".join(f"{n}={params[n]:.10g}" for n in names[i:i + 4])
                                             for i in range(0, len(names), 4)]
    wrapper = [".subckt itarix in outp outn ibias rate vdd gnd",
               "Nmodel in outp outn ibias rate vdd gnd itarix_fit", ".ends itarix"]
    return "\n".join(wrapper + card) + "\n"


def model_deck(params):
    lines = []
    for rate, alter in RANGES.items():
        lines += ["reset"] + alter + ["op", f"write va_op_r{rate}.raw v(in) v(outp) v(outn)",
                                      SWEEP, f"write va_ac_r{rate}.raw v(in) v(outp) v(outn)"]
        if rate == "35":
            lines += [NOISE, "setplot noise1", "write va_noise_r35.raw inoise_spectrum onoise_spectrum"]
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    return "* Itarix model: the fitted Verilog-A model (written by benches/model.py)\n" + header + \
        model_card(params) + environment() + control(lines)


def simulate(folder, name, text):
    (folder / name).write_text(text)
    spicelog.run(folder, name, "model")


# --------------------------------------------------------------------------
# records
# --------------------------------------------------------------------------
def point(folder, name):
    p = raw.last(folder / name)
    return {k: float(np.real(v[0])) for k, v in p.data.items()}


def ac_record(folder, name, tia=True):
    p = raw.last(folder / name, "AC")
    record = {"f": p["frequency"], "v_in": p["v(in)"], "zt": p["v(outp)"] - p["v(outn)"]}
    if tia:
        record["v_tia"] = p[f"v({TIA_OUT})"]
    return record


def dc_record(folder, name):
    """Both halves of a DC sweep joined in rising current."""
    halves = []
    for side in ("dark", "light"):
        p = raw.last(folder / f"tr_{name}_{side}.raw")
        current = p[p.variables[0]]
        order = np.argsort(current)
        halves.append({k: v[order] for k, v in p.data.items()} | {"i": current[order]})
    joined = {k: np.concatenate([halves[0][k][:-1], halves[1][k]]) for k in halves[1]}
    if np.any(np.diff(joined["i"]) <= 0):
        raise model.FitError(f"the {name} sweep does not rise in current")
    return joined


def noise_rms(folder, name, zt_mid):
    """Output noise integrated over the noise row's band, over the midband transimpedance (A rms)."""
    p = raw.last(folder / name, repeated="number")
    f, out = p["frequency"], p["onoise_spectrum"] ** 2
    return float(np.sqrt(model.band_integral(f, out, *NOISE_BAND)) / zt_mid), f, p["inoise_spectrum"] ** 2


def fully_switched(v_out, what):
    """The differential swing with the buffer's tail wholly on one side, the same at both ends."""
    swing = np.abs(np.asarray(v_out, float))
    v_max = float(np.max(swing))
    if min(swing[0], swing[-1]) < 0.98 * v_max:
        raise model.FitError(f"{what} does not switch the CML buffer fully at both ends")
    return v_max


def midband(record):
    return float(np.abs(np.interp(np.log(model.MIDBAND), np.log(record["f"]), np.abs(record["zt"]))))


# --------------------------------------------------------------------------
# fit
# --------------------------------------------------------------------------
def fit(folder, env, temp):
    params = model.parameters((ROOT / "model" / "itarix.va").read_text())
    vt = model.thermal_voltage(temp)
    found = {}

    # operating point, dark, 3.5 Gb/s
    op = point(folder, "tr_op_r35.raw")
    params["vin"] = op["v(in)"]
    params["v_offset"] = op["v(outp)"] - op["v(outn)"]
    v_ibias = op["v(ibias)"]
    params["r_bias"] = v_ibias / (env["ib"] - v_ibias / env["rb"])

    # CML: the chip's fully switched swing from the clamp sweep, the tanh from the buffer alone
    clamp = dc_record(folder, "clamp")
    v_max = fully_switched(clamp["v(outp)"] - clamp["v(outn)"], "the clamp sweep")
    cml = raw.last(folder / "cml.raw")
    cml_out = cml["v(outp)"] - cml["v(outn)"]
    params["v_cml"], found["cml_fit_rms"] = model.fit_cml(
        cml["v(sp)"] - cml["v(sn)"], cml_out, fully_switched(cml_out, "the CML sweep"))
    params["r_term"], params["i_tail"] = model.termination(
        v_max, op["v(vdd)"] - (op["v(outp)"] + op["v(outn)"]) / 2, env["rload"] / 2)
    params["i_supply"] = -op["i(vsup)"] - params["i_tail"]
    if params["i_supply"] <= 0:
        raise model.FitError("the supply current is smaller than the CML tail")

    # tia and output path of each range
    records, corners = {}, {}
    for rate in RANGES:
        records[rate] = ac_record(folder, f"tr_ac_r{rate}.raw")
        corners[rate] = model.upper_corner(records[rate]["f"], records[rate]["zt"])
        r = records[rate]
        update, found[f"tia_fit_rms_{rate}"] = model.fit_tia(
            r["f"], r["v_in"], r["v_tia"], params, env, rate, FIT_START, FIT_STOP * corners[rate], temp)
        params.update(update)

    # clamp, across the 3.5 Gb/s range's Rf
    # The input device's base current flows through Rf in the dark, so it is taken off the current.
    v_rf = clamp["v(in)"] - clamp[f"v({TIA_OUT})"]
    i_rf = clamp["i"] + np.interp(0.0, clamp["i"], v_rf) / params["rf_35"]
    update, found["clamp_fit_rms"] = model.fit_clamp(i_rf, v_rf, params["rf_35"], vt)
    params.update(update)

    for rate in RANGES:
        r = records[rate]
        update, found[f"out_fit_rms_{rate}"] = model.fit_output(
            r["f"], r["v_tia"], r["zt"], params, env, rate, FIT_START, FIT_STOP * corners[rate])
        params.update(update)
        update, found[f"joint_fit_rms_{rate}"] = model.refine(
            r["f"], r["v_in"], r["v_tia"], r["zt"], params, env, rate, FIT_START, corners[rate],
            FIT_STOP * corners[rate], temp)
        params.update(update)

    # noise, 3.5 Gb/s range
    found["noise_tr_na"], f_noise, psd = noise_rms(folder, "tr_noise_r35.raw", midband(records["35"]))
    found["noise_tr_na"] *= 1e9
    update, found["noise_fit_rms"] = model.fit_noise(f_noise, psd, params, env, "35", f_noise[0], NOISE_BAND[1], temp)
    params.update(update)

    # DC loop: the dark low corner of the 3.5 Gb/s range
    f_low = model.low_corner(records["35"]["f"], records["35"]["zt"])
    params["gm_loop"] = model.fit_loop(f_low, params, env, "35", temp)
    found["f_low_tr_khz"] = f_low / 1e3
    found["f_low19_tr_khz"] = model.low_corner(records["19"]["f"], records["19"]["zt"]) / 1e3
    found["offset_tr_uv"] = params["v_offset"] * 1e6
    return params, records, corners, found


def compare(folder, params, env, temp, records, corners, found):
    figures = dict(found)
    op = point(folder, "va_op_r35.raw")
    figures["offset_model_uv"] = (op["v(outp)"] - op["v(outn)"]) * 1e6
    errors = {}
    for rate in RANGES:
        mine, theirs = ac_record(folder, f"va_ac_r{rate}.raw", tia=False), records[rate]
        if len(mine["f"]) != len(theirs["f"]) or np.any(np.abs(mine["f"] / theirs["f"] - 1) > 1e-9):
            raise model.FitError(f"the model's and the transistors' sweeps differ, range {rate}")
        tag = "" if rate == "35" else "19"
        errors[rate] = model.zt_error_db(mine["f"], mine["zt"], theirs["zt"], FIT_START, corners[rate])
        figures[f"bw{tag}_tr_ghz"] = corners[rate] / 1e9
        figures[f"bw{tag}_model_ghz"] = model.upper_corner(mine["f"], mine["zt"]) / 1e9
        figures[f"zt{tag}_tr_dbohm"] = 20 * np.log10(midband(theirs))
        figures[f"zt{tag}_model_dbohm"] = 20 * np.log10(midband(mine))
        figures[f"f_low{tag}_model_khz"] = model.low_corner(mine["f"], mine["zt"]) / 1e3

        # the numpy response must be the compiled model's, or the fit above fitted something else
        analytic = model.response(mine["f"], params, env, rate, temp)["zt"]
        figures[f"analytic{tag}_err_db"] = model.zt_error_db(mine["f"], analytic, mine["zt"], FIT_START, corners[rate])
        f0, q = model.pair(model.tia_poles(params, rate))
        figures[f"tia_f0_{rate}_ghz"], figures[f"tia_q_{rate}"] = f0 / 1e9, q
    figures["noise_model_na"] = noise_rms(folder, "va_noise_r35.raw", midband(
        ac_record(folder, "va_ac_r35.raw", tia=False)))[0] * 1e9
    figures["zt19_err_db"] = errors["19"]
    figures["zt_err_db"] = errors["35"]
    return figures


def fit_and_compare(folder, env, temp):
    """Transistor runs in `folder` at the run's corner, the fit, and the compiled model's own run:
    (parameters, figures). The sens bench fits through here as well."""
    simulate(folder, "model_tr_ac.sp", transistor_ac_deck())
    op = point(folder, "tr_op_r35.raw")
    simulate(folder, "model_tr_dc.sp", transistor_dc_deck(op["v(in)"]))
    simulate(folder, "model_cml.sp", cml_deck(op))
    params, records, corners, found = fit(folder, env, temp)

    simulate(folder, "model_va.sp", model_deck(params))
    return params, compare(folder, params, env, temp, records, corners, found)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    env = model.environment((ROOT / "benches" / "env.inc").read_text())
    params, figures = fit_and_compare(folder, env, temp)

    print(f"* model fitted at {os.environ.get('SIGNOFF_CORNER', '?')}, {temp:g} C; parameters in SI units")
    for name in sorted(params):
        print(f"{name} = {params[name]:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (model.FitError, raw.RawError, netlist.NetlistError, KeyError) as error:
        raise SystemExit(f"model: {error}")
