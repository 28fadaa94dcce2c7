# ==========================================================================
# model.py  Verilog-A model fitted to the transistors
# ==========================================================================
"""Itarix model: takes model/itarix.va's parameters from block runs at the run's corner, runs the
compiled model in the bench environment, and compares its transimpedance with the whole preamp's
transistors (zt_err_db). The whole preamp's AC is compared, never fitted; its operating point only
gives each block run the levels that the other blocks hold in the chip.
"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from itarix import model, netlist, raw, spicelog  # noqa: E402

TIA_OUT = "xcore.vs"               # tia output in the core's run: the same name in the schematic and the extracted core
SWEEP = "ac dec 40 100 20e9"
NOISE = "noise v(outp,outn) ipd dec 20 10 10e9"    # past 5 GHz: a dec sweep stops at its last grid point
NOISE_BAND = (100.0, 5e9)           # the noise row's band
FIT_START = 10e6                    # fits and the comparison start here
FIT_STOP = 1.5                      # fits run to this multiple of the transistors' -3 dB frequency
CLAMP_SWEEP = 1e-3, 10e-6           # each side of the dark point, step
CML_SWEEP = 0.4, 2e-3               # differential input each side of balance, step
CML_SOURCE = 74                     # ohms: the symmetry stage's collector load
CML_STOP = 10e9                     # the CML pole fit stops here, past every -3 dB frequency of the chip
LOOP_BAND = 30.0, 300.0             # Hz: the integrator's slope is read here
RANGES = {"35": [], "19": ["alter vrate dc = 0"]}
BENCH_PARTS = ("cpd", "lbw", "rbw", "cpad_in", "rload", "cpad_p", "cpad_n")

# chip levels that the block runs take from the whole preamp's operating point
LEVELS = {"vdd": "v(vdd)", "vcas": "v(xdut.vcas)", "vcc_ef": "v(xdut.vcc_ef)", "ibn_tia": "v(xdut.ibn_tia)",
          "ibn_dum": "v(xdut.ibn_dum)", "ibn_sym": "v(xdut.ibn_sym)", "ibn_cml": "v(xdut.ibn_cml)",
          "ibn_loop": "v(xdut.ibn_loop)", "rate_b": "v(xdut.rate_b)", "in": "v(in)", "in_d": "v(xdut.in_d)",
          "outp": "v(outp)", "outn": "v(outn)", "sp": "v(xdut.sp)", "sn": "v(xdut.sn)", "vint": "v(xdut.xloop.vint)",
          "isig": "i(v.xdut.vprobe_isig)", "idum": "i(v.xdut.vprobe_idum)", "ibias": "v(ibias)", "supply": "i(vsup)"}


# --------------------------------------------------------------------------
# decks
# --------------------------------------------------------------------------
def probed(text):
    """The top with zero-volt sources in the DC loop's two sink wires, so that the chip's operating
    point gives the currents that the core's own run must draw from in and in_d."""
    cards = netlist.cards(text)
    _, end = netlist.block(cards, "itarix")
    hit = netlist.only_instance(cards, "itarix", "dcloop")
    words = cards[hit].split()
    if words[3:5] != ["in", "in_d"]:
        raise netlist.NetlistError("the dcloop's sinks do not drive `in` and `in_d`")
    words[3:5] = ["loop_isig", "loop_idum"]
    cards[hit] = " ".join(words)
    cards[end:end] = ["vprobe_isig in loop_isig dc 0", "vprobe_idum in_d loop_idum dc 0"]
    return "\n".join(cards) + "\n"


def wires():
    """The top's wire estimates (Cw_* of spice/itarix.sp), which the block runs carry as the chip does."""
    cards = netlist.cards((ROOT / "spice" / "itarix.sp").read_text())
    found = [c for c in cards if c.lower().startswith("cw_")]
    if not found:
        raise netlist.NetlistError("spice/itarix.sp holds no wire estimates")
    return "\n".join(found) + "\n"


def circuit(top):
    """Header, cells and the levels above them that the netlist does not hold already."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    held = netlist.subckts(cells)
    upper = "".join((ROOT / "spice" / f"{name}.sp").read_text() for name in ("dummy", "core") if name not in held)
    return header + cells + upper + top


def environment(source="Ipd 0 pd DC 0 AC 1"):
    return ".param startup_ramp=0\n" + (ROOT / "benches" / "env.inc").read_text() + source + "\n"


def bench_parts(source="Ipd 0 pd DC 0 AC 1"):
    """The photodiode, bond wire, pads and load of env.inc, without the chip and its supply."""
    lines = [line for line in (ROOT / "benches" / "env.inc").read_text().splitlines()
             if line.split() and line.split()[0].lower() in BENCH_PARTS]
    if len(lines) != len(BENCH_PARTS):
        raise netlist.NetlistError("env.inc lacks a photodiode, bond wire, pad or load element")
    return "\n".join(lines + [source]) + "\n"


def control(lines):
    return "\n".join([".control", "set filetype=binary"] + lines + [".endc", ".end"]) + "\n"


def chip_deck(against_chip=True):
    """The whole preamp's operating points, and with against_chip its AC and noise as well."""
    lines = []
    for rate, alter in RANGES.items():
        lines += ["reset"] + alter + ["op", f"write tr_op_r{rate}.raw " + " ".join(LEVELS.values())]
        if against_chip:
            lines += [SWEEP, f"write tr_ac_r{rate}.raw v(in) v(outp) v(outn)"]
        if against_chip and rate == "35":
            lines += [NOISE, "setplot noise1", "write tr_noise_r35.raw inoise_spectrum onoise_spectrum"]
    return "* Itarix model: the whole preamp, compared and never fitted (written by benches/model.py)\n" + \
        circuit(probed((ROOT / "spice" / "itarix.sp").read_text())) + environment() + control(lines)


def core_deck(levels):
    """The drawn core alone with its photodiode, bond wire and pad, the cml as its load, ideal
    rails and bias at the chip's levels, and the DC loop's sinks as fixed currents."""
    v = levels
    bench = [f"Vdd vdd 0 DC {v['vdd']:.6g}", f"Vcas vcas 0 DC {v['vcas']:.6g}", f"Vef vcc_ef 0 DC {v['vcc_ef']:.6g}",
             f"Vtia ibn_tia 0 DC {v['ibn_tia']:.6g}", f"Vdum ibn_dum 0 DC {v['ibn_dum']:.6g}",
             f"Vsym ibn_sym 0 DC {v['ibn_sym']:.6g}", f"Vcml ibn_cml 0 DC {v['ibn_cml']:.6g}",
             f"Vrate rate 0 DC {v['vdd']:.6g}", f"Vrtb rate_b 0 DC {v['rate_b']:.6g}",
             f"Isig in 0 DC {-v['isig']:.6g}", f"Idum in_d 0 DC {-v['idum']:.6g}",
             "Xcore in in_d sp sn vcas vcc_ef ibn_tia ibn_dum ibn_sym rate rate_b vdd 0 core",
             "Xcml sp sn outp outn ibn_cml vdd 0 cml"]
    lines = []
    for rate, alter in (("35", []), ("19", ["alter vrate dc = 0", f"alter vrtb dc = {v['vdd']:.6g}"])):
        lines += ["reset"] + alter + ["op", f"write core_op_r{rate}.raw v(in) v({TIA_OUT}) v(sp) v(sn)",
                                      SWEEP, f"write core_ac_r{rate}.raw v(in) v({TIA_OUT}) v(sp) v(sn) v(outp) v(outn)"]
        if rate == "35":
            lines += [NOISE, "setplot noise1", "write core_noise_r35.raw inoise_spectrum onoise_spectrum"]
    # each clamp sweep starts afresh from the dark operating point and walks away from it
    for side, sign in (("light", 1), ("dark", -1)):
        lines += ["reset", f"dc ipd 0 {sign * CLAMP_SWEEP[0]:g} {sign * CLAMP_SWEEP[1]:g}",
                  f"write core_clamp_{side}.raw v(in) v({TIA_OUT})"]
    return "* Itarix model: the core alone, tia and sym (written by benches/model.py)\n" + \
        circuit("\n".join(bench) + "\n" + wires()) + bench_parts() + control(lines)


def cml_deck(levels):
    """The CML buffer alone on the chip's supply, bias and input common mode, driven
    differentially through the symmetry stage's load resistance into the bench's load and pads."""
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    ports = netlist.subckts(cells).get("cml", ([],))[0]
    if ports != ["inp", "inn", "outp", "outn", "ibn", "vdd", "gnd"]:
        raise netlist.NetlistError(f"the cml ports are {ports}, not those the CML deck drives")
    v = levels
    common = (v["sp"] + v["sn"]) / 2
    bench = [f"Vdd vdd 0 DC {v['vdd']:.6g}", f"Vibn ibn 0 DC {v['ibn_cml']:.6g}", f"Vcm cm 0 DC {common:.6g}",
             "Vdiff diff 0 DC 0 AC 1", "Ep drive_p cm diff 0 0.5", "En drive_n cm diff 0 -0.5",
             f"Rsp drive_p sp {CML_SOURCE}", f"Rsn drive_n sn {CML_SOURCE}",
             "Xcml sp sn outp outn ibn vdd 0 cml", "Rload outp outn 100"]
    pads = [line for line in bench_parts("").splitlines() if line.split() and line.split()[0].lower() in ("cpad_p", "cpad_n")]
    out_wires = [c for c in wires().splitlines() if set(c.split()[1:3]) & {"outp", "outn"}]
    lines = ["op", "write cml_op.raw v(outp) v(outn) v(sp) v(sn)", SWEEP, "write cml_ac.raw v(sp) v(sn) v(outp) v(outn)",
             f"dc vdiff {-CML_SWEEP[0]:g} {CML_SWEEP[0]:g} {CML_SWEEP[1]:g}", "write cml.raw v(sp) v(sn) v(outp) v(outn)"]
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    return "* Itarix model: the CML buffer alone (written by benches/model.py)\n" + header + cells + \
        "\n".join(bench + pads + out_wires) + "\n" + control(lines)


def dcloop_deck(levels):
    """The DC loop alone at the chip's levels. A DC path through a 1 GH inductor holds the
    integrator's state at the chip's value, and a 1 F capacitor brings the AC drive in; above a
    few Hz the drive sees the open integrator."""
    v = levels
    bench = [f"Vdd vdd 0 DC {v['vdd']:.6g}", f"Vibn ibn 0 DC {v['ibn_loop']:.6g}",
             f"Vsig isig 0 DC {v['in']:.6g}", f"Vdum idum 0 DC {v['in_d']:.6g}",
             f"Vsp senp 0 DC {v['outp']:.6g} AC 0.5",
             f"Bhold hold 0 V = {v['outn']:.6g} + 10 * ({v['vint']:.6g} - v(xloop.vint))",
             "Lhold hold senn 1e9", "Cdrive senn drive 1", "Vdrive drive 0 DC 0 AC -0.5",
             "Xloop senp senn isig idum ibn vdd 0 dcloop"]
    lines = ["op", "write dcloop_op.raw v(senp) v(senn) v(xloop.vint) i(vsig) i(vdum)",
             f"ac dec 20 {LOOP_BAND[0] / 3:g} {LOOP_BAND[1] * 3:g}", "write dcloop_ac.raw i(vsig) i(vdum) v(senp) v(senn)"]
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "* Itarix model: the DC loop alone (written by benches/model.py)\n" + header + cells + \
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


def levels(folder):
    """The chip's levels by LEVELS' names, from its dark operating point in the 3.5 Gb/s range."""
    op = point(folder, "tr_op_r35.raw")
    missing = [vector for vector in LEVELS.values() if vector not in op]
    if missing:
        raise model.FitError(f"the chip's operating point lacks {', '.join(missing)}")
    return {name: op[vector] for name, vector in LEVELS.items()}


def ac_record(folder, name, tia=True):
    p = raw.last(folder / name, "AC")
    record = {"f": p["frequency"], "v_in": p["v(in)"], "zt": p["v(outp)"] - p["v(outn)"]}
    if tia:
        record["v_tia"] = p[f"v({TIA_OUT})"]
        record["v_sym"] = p["v(sp)"] - p["v(sn)"]
    return record


def dc_record(folder, name):
    """Both halves of a DC sweep joined in rising current."""
    halves = []
    for side in ("dark", "light"):
        p = raw.last(folder / f"{name}_{side}.raw")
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


def integrator(folder, params):
    """(gm_loop, v_offset) from the DC loop's own run: the loop's equivalent sink on `in` is the
    signal sink less the trim sink on in_d, and its slope over LOOP_BAND must be an integrator's."""
    op = point(folder, "dcloop_op.raw")
    p = raw.last(folder / "dcloop_ac.raw", "AC")
    f = np.real(p["frequency"])
    drive = p["v(senp)"] - p["v(senn)"]
    # the sources' currents flow out of the sinks' pins, so the sign turns
    sink = -(p["i(vsig)"] - p["i(vdum)"]) / drive
    inside = (f >= LOOP_BAND[0]) & (f <= LOOP_BAND[1])
    if inside.sum() < 5:
        raise model.FitError("the DC loop's record has too few points in its band")
    slope = model.line_slope(np.log(f[inside]), np.log(np.abs(sink[inside])))
    if not -1.1 < slope < -0.9:
        raise model.FitError(f"the DC loop's sink falls as f^{slope:.2f}, not as an integrator's")
    k = float(np.exp(np.mean(np.log(np.abs(sink[inside]) * 2 * np.pi * f[inside]))))
    return k * params["c_loop"] / params["g_sink"], op["v(senp)"] - op["v(senn)"]


# --------------------------------------------------------------------------
# parameters from block runs
# --------------------------------------------------------------------------
def fit(folder, env, temp, chip):
    params = model.parameters((ROOT / "model" / "itarix.va").read_text())
    vt = model.thermal_voltage(temp)
    found = {}

    # pins: the bias pin's load and the supply current less the CML tail, from the chip's op
    params["r_bias"] = chip["ibias"] / (env["ib"] - chip["ibias"] / env["rb"])
    params["c_out"] = sum(model.spice_number(c.split()[3]) for c in wires().splitlines() if "outp" in c.split()[1:3])

    # CML buffer alone: swing and termination from its DC sweep, then the tanh's slope and its own
    # pole from its AC
    cml = raw.last(folder / "cml.raw")
    cml_in, cml_out = cml["v(sp)"] - cml["v(sn)"], cml["v(outp)"] - cml["v(outn)"]
    v_max = fully_switched(cml_out, "the CML sweep")
    params["v_cml"], found["cml_fit_rms"] = model.fit_cml(cml_in, cml_out, v_max)
    balance = point(folder, "cml_op.raw")
    params["r_term"], params["i_tail"] = model.termination(
        v_max, chip["vdd"] - (balance["v(outp)"] + balance["v(outn)"]) / 2, env["rload"] / 2)
    params["i_supply"] = -chip["supply"] - params["i_tail"]
    if params["i_supply"] <= 0:
        raise model.FitError("the supply current is smaller than the CML tail")
    p = raw.last(folder / "cml_ac.raw", "AC")
    params["v_cml"], params["f_cml"], found["cml_ac_fit_rms"] = model.fit_cml_ac(
        p["frequency"], p["v(sp)"] - p["v(sn)"], p["v(outp)"] - p["v(outn)"], params, env, FIT_START, CML_STOP)
    found["cml_tanh_rms"] = float(np.sqrt(np.mean((v_max * np.tanh(cml_in / params["v_cml"]) - cml_out) ** 2)) / v_max)

    # core alone: the tia of each range, then the sym between the tia and the cml
    op = point(folder, "core_op_r35.raw")
    params["vin"] = op["v(in)"]
    records, corners = {}, {}
    for rate in RANGES:
        r = records[rate] = ac_record(folder, f"core_ac_r{rate}.raw")
        corners[rate] = model.upper_corner(r["f"], r["zt"])
        update, found[f"tia_fit_rms_{rate}"] = model.fit_tia(
            r["f"], r["v_in"], r["v_tia"], params, env, rate, FIT_START, FIT_STOP * corners[rate], temp)
        params.update(update)
        update, found[f"sym_fit_rms_{rate}"] = model.fit_sym(r["f"], r["v_tia"], r["v_sym"], FIT_START,
                                                             FIT_STOP * corners[rate], rate)
        params.update(update)

    # clamp, across the 3.5 Gb/s range's Rf, from the core's DC sweep
    # The input device's base current flows through Rf in the dark, so it is taken off the current.
    clamp = dc_record(folder, "core_clamp")
    v_rf = clamp["v(in)"] - clamp[f"v({TIA_OUT})"]
    i_rf = clamp["i"] + np.interp(0.0, clamp["i"], v_rf) / params["rf_35"]
    update, found["clamp_fit_rms"] = model.fit_clamp(i_rf, v_rf, params["rf_35"], vt)
    params.update(update)

    # noise, 3.5 Gb/s range, from the core's own .noise
    _, f_noise, psd = noise_rms(folder, "core_noise_r35.raw", midband(records["35"]))
    update, found["noise_fit_rms"] = model.fit_noise(f_noise, psd, params, env, "35", f_noise[0], NOISE_BAND[1], temp)
    params.update(update)

    # DC loop alone: the integrator and its sinks, and its offset
    params["gm_loop"], params["v_offset"] = integrator(folder, params)
    return params, found


def compare(folder, params, env, temp, found, chip):
    """The compiled model's run against the whole preamp's transistors."""
    figures = dict(found)
    figures["offset_tr_uv"] = (chip["outp"] - chip["outn"]) * 1e6
    op = point(folder, "va_op_r35.raw")
    figures["offset_model_uv"] = (op["v(outp)"] - op["v(outn)"]) * 1e6
    errors, chip_ac = {}, {}
    for rate in RANGES:
        mine = ac_record(folder, f"va_ac_r{rate}.raw", tia=False)
        theirs = chip_ac[rate] = ac_record(folder, f"tr_ac_r{rate}.raw", tia=False)
        if len(mine["f"]) != len(theirs["f"]) or np.any(np.abs(mine["f"] / theirs["f"] - 1) > 1e-9):
            raise model.FitError(f"the model's and the transistors' sweeps differ, range {rate}")
        tag = "" if rate == "35" else "19"
        corner = model.upper_corner(theirs["f"], theirs["zt"])
        errors[rate] = model.zt_error_db(mine["f"], mine["zt"], theirs["zt"], FIT_START, corner)
        figures[f"bw{tag}_tr_ghz"] = corner / 1e9
        figures[f"bw{tag}_model_ghz"] = model.upper_corner(mine["f"], mine["zt"]) / 1e9
        figures[f"zt{tag}_tr_dbohm"] = 20 * np.log10(midband(theirs))
        figures[f"zt{tag}_model_dbohm"] = 20 * np.log10(midband(mine))
        figures[f"f_low{tag}_tr_khz"] = model.low_corner(theirs["f"], theirs["zt"]) / 1e3
        figures[f"f_low{tag}_model_khz"] = model.low_corner(mine["f"], mine["zt"]) / 1e3

        # the numpy response must be the compiled model's, or the fits above took something else
        analytic = model.response(mine["f"], params, env, rate, temp)["zt"]
        figures[f"analytic{tag}_err_db"] = model.zt_error_db(mine["f"], analytic, mine["zt"], FIT_START, corner)
        f0, q = model.pair(model.tia_poles(params, rate))
        figures[f"tia_f0_{rate}_ghz"], figures[f"tia_q_{rate}"] = f0 / 1e9, q
    figures["noise_tr_na"] = noise_rms(folder, "tr_noise_r35.raw", midband(chip_ac["35"]))[0] * 1e9
    figures["noise_model_na"] = model_noise(folder)
    figures["zt19_err_db"] = errors["19"]
    figures["zt_err_db"] = errors["35"]
    return figures


def model_noise(folder):
    """The compiled model's input-referred noise over the noise row's band, nA rms."""
    return noise_rms(folder, "va_noise_r35.raw", midband(ac_record(folder, "va_ac_r35.raw", tia=False)))[0] * 1e9


def fit_and_compare(folder, env, temp, against_chip=True):
    """The whole preamp's run (operating point for the levels, AC and noise to compare), the block
    runs at its levels, the parameters, and the compiled model's own run: (parameters, figures).
    The sens bench takes its model through here as well, without the comparison."""
    simulate(folder, "model_chip.sp", chip_deck(against_chip))
    chip = levels(folder)
    simulate(folder, "model_core.sp", core_deck(chip))
    simulate(folder, "model_cml.sp", cml_deck(chip))
    simulate(folder, "model_dcloop.sp", dcloop_deck(chip))
    params, found = fit(folder, env, temp, chip)

    simulate(folder, "model_va.sp", model_deck(params))
    if not against_chip:
        return params, dict(found, noise_model_na=model_noise(folder))
    return params, compare(folder, params, env, temp, found, chip)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    env = model.environment((ROOT / "benches" / "env.inc").read_text())
    params, figures = fit_and_compare(folder, env, temp)

    print(f"* model at {os.environ.get('SIGNOFF_CORNER', '?')}, {temp:g} C, parameters from block runs, SI units")
    for name in sorted(params):
        print(f"{name} = {params[name]:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (model.FitError, raw.RawError, netlist.NetlistError, KeyError) as error:
        raise SystemExit(f"model: {error}")
