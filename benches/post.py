# ==========================================================================
# post.py  figures read from a bench's raw files
# ==========================================================================
"""Figures that a deck cannot measure itself, read from the raw files it wrote in its run folder.

    python3 benches/post.py ac|eye|duty|headroom|ramp|startup|startup_ms|noise|offset|check [folder] [--plot PNG]

The folder defaults to $SIGNOFF_DIR. Each figure is printed as 'name = number'. Every kind first
checks the run's log for an operating point that did not converge ('check' does only that).
Anything missing, unreadable or undecided raises, so the run fails and no figure is printed for it.
"""
import glob
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from itarix import clamp, duty, eye, lanes, netlist, offset, prbs, raw, spicelog  # noqa: E402

MIDBAND = 100e6


def show(name, value, fmt="{:.6g}"):
    print(f"{name} = {fmt.format(value)}")


def zt_curve(path):
    p = raw.last(path, "AC")
    return p["frequency"], np.abs(p["v(outp)"] - p["v(outn)"])


def corners(f, z):
    """(midband Zt, -3 dB upper frequency, -3 dB lower frequency) of one AC record."""
    mid = float(np.interp(np.log(MIDBAND), np.log(f), z))
    limit = mid / np.sqrt(2)
    up = np.nonzero((f > MIDBAND) & (z < limit))[0]
    down = np.nonzero((f < MIDBAND) & (z < limit))[0]
    if not len(up):
        raise SystemExit(f"no upper -3 dB point below {f[-1]:.3g} Hz")
    if not len(down):
        raise SystemExit(f"no low corner above {f[0]:.3g} Hz: the DC loop's corner is out of the sweep")

    def cross(i, j):  # log-interpolated crossing between points i and j
        x = (np.log(z[i]) - np.log(limit)) / (np.log(z[i]) - np.log(z[j]))
        return float(np.exp(np.log(f[i]) + x * (np.log(f[j]) - np.log(f[i]))))

    k = up[0]
    m = down[-1]
    return mid, cross(k - 1, k), cross(m + 1, m)


def ac(folder, plot=None):
    lows, curves = {}, []
    for rng in ("r35", "r19"):
        for mean in ("0", "10e-6", "500e-6"):
            path = folder / f"ac_{rng}_{mean}.raw"
            f, z = zt_curve(path)
            mid, bw, low = corners(f, z)
            curves.append((f"{'3.5' if rng == 'r35' else '1.9'} Gb/s range, mean {float(mean) * 1e6:g} uA", f, z))
            lows[f"{rng}_{mean}"] = low
            if mean == "0":
                tag = "" if rng == "r35" else "19"
                show(f"zt{tag}_dbohm", 20 * np.log10(mid))
                show(f"bw{tag}_ghz", bw / 1e9)
            show(f"f_low_{rng}_{mean.replace('-', '')}_khz", low / 1e3)
    lane, value = lanes.worst(lows, larger_is_better=False)
    print(f"* highest low corner in lane {lane}")
    show("f_low_khz", value / 1e3)
    dark = {k: v for k, v in lows.items() if k.endswith("_0")}
    show("f_low_dark_khz", min(dark.values()) / 1e3)
    if plot:
        from itarix.plot import zt_plot
        zt_plot(plot, curves, f"Itarix transimpedance (extracted core, {folder.name})")


def _record(folder, name):
    p = raw.last(folder / name, "Transient")
    bits = prbs.prbs(7, prbs.SETTLE + prbs.ANALYSED)
    return p["time"], p["v(outp)"] - p["v(outn)"], bits


def eye_figures(folder, plot=None):
    t, v, bits = _record(folder, "eye.raw")
    e = eye.measure(t, v, bits, prbs.UI_35, prbs.LEAD, prbs.SETTLE, prbs.ANALYSED)
    show("eye_mv", e.opening * 1e3)
    show("bit_errors", e.errors, "{:d}")
    show("eye_delay_ps", e.delay * 1e12)
    if plot:
        from itarix.plot import eye_plot
        eye_plot(plot, t, v, prbs.UI_35, prbs.LEAD, prbs.SETTLE, prbs.ANALYSED, e.delay,
                 f"Itarix eye (extracted core, {folder.name}), 3.5 Gb/s PRBS7, 20 uApp:\n"
                 f"{e.opening * 1e3:.1f} mV, {e.errors} errors")


def duty_figures(folder):
    t, v, bits = _record(folder, "duty.raw")
    e = eye.measure(t, v, bits, prbs.UI_35, prbs.LEAD, prbs.SETTLE, prbs.ANALYSED)
    show("eye_1m_mv", e.opening * 1e3)
    show("duty_pct", duty.measure(t, v, bits, prbs.UI_35, prbs.LEAD, prbs.SETTLE, prbs.ANALYSED, e.delay))
    p = raw.last(folder / "duty.raw", "Transient")
    tia = p["v(xdut.xcore.vs)"] - p["v(in)"]
    d2 = d2_current(p, d2_clamp(_deck(folder)))
    # out - in falls with light, so the tia's own eye is taken on its negative
    centre = eye.measure(t, -tia, bits, prbs.UI_35, prbs.LEAD, prbs.SETTLE, prbs.ANALYSED).delay
    zeros, ones = eye.levels(t, tia, bits, prbs.UI_35, prbs.LEAD, prbs.SETTLE, prbs.ANALYSED, centre)
    d2_zeros, _ = eye.levels(t, d2, bits, prbs.UI_35, prbs.LEAD, prbs.SETTLE, prbs.ANALYSED, centre)
    show("tia_zero_max_v", zeros.max())
    show("tia_one_min_v", ones.min())
    show("d2_op_ua", d2[0] * 1e6)
    show("d2_zero_max_ua", d2_zeros.max() * 1e6)


def d2_clamp(text):
    """The signal tia's dark-side clamp D2 (anode on the tia output, cathode on `in`) in the run's
    deck: (its inner node, its unit count, the run's temperature), for itarix.clamp.current."""
    top = next(line for line in text.splitlines() if line.lower().startswith("xdut "))
    found = [(path, params) for path, nodes, params in netlist.instances(text, top, "schottky_nbl1")
             if nodes[:2] == ["xdut.xcore.vs", "in"]]
    if len(found) != 1:
        raise SystemExit(f"expected one clamp from the tia output to `in`, found {len(found)}")
    path, params = found[0]
    temps = re.findall(r"^\.temp\s+(\S+)", text, re.M | re.I)
    if len(temps) != 1:
        raise SystemExit(f"the deck sets the temperature {len(temps)} times, not once")
    return f"v({path}.1)", float(params.get("m", "1")) * float(params.get("nx", "1")), float(temps[0])


def d2_current(p, d2):
    """D2's current over a record, from the drop across its series resistance."""
    inner, units, temp_c = d2
    return clamp.current(p["v(xdut.xcore.vs)"], p[inner], units, temp_c)


def _deck(folder):
    """The run's deck with the cells it includes (signoff writes them to cells.spice beside it)."""
    decks = [p for p in glob.glob(str(folder / "*.sp")) if "xdut " in Path(p).read_text().lower()]
    if len(decks) != 1:
        raise SystemExit(f"expected one deck with the top instance in {folder}, found {len(decks)}")
    text = Path(decks[0]).read_text()
    cells = folder / "cells.spice"
    return text + (cells.read_text() if cells.exists() else "")


ACQUIRED_MV = 25    # a tenth of the limited output swing at 1 mApp from the dark


def acquired(name, t, v):
    """A dark-start record counts only if the DC loop has taken the mean by its end: the output
    averaged over the last microsecond of held mean light is back near the dark offset."""
    hold = (t > t[-1] - 1.1e-6) & (t < t[-1] - 0.1e-6)
    first = t < 10e-9
    if t[-1] < 5e-6 or not hold.any():
        raise SystemExit(f"{name}: {t[-1] * 1e6:.3g} us is too short to show the loop's acquisition")
    mean = lambda m: float(np.trapezoid(v[m], t[m]) / (t[m][-1] - t[m][0])) * 1e3
    start, end = mean(first), mean(hold)
    show(f"acq_start_{name[-3:]}_mv", start)
    show(f"acq_end_{name[-3:]}_mv", end)
    if abs(end) > ACQUIRED_MV:
        raise SystemExit(f"{name}: the output still averages {end:.1f} mV at the end: the DC loop has not "
                         "taken the mean within the record")


def voltages(p):
    """A node's voltage over a record by its netlist name; ground reads 0."""
    return lambda node: np.zeros(p.points) if node == "0" else p[f"v({node})" if f"v({node})" in p.data else node]


def largest_vce(p, devices):
    """(largest VCE, device, time) over a record, of the (name, c, b, e) devices."""
    volt = voltages(p)
    best = (-1e9, "", 0.0)
    for dev, c, b, e in devices:
        vce = volt(c) - volt(e)
        k = int(np.argmax(vce))
        best = max(best, (float(vce[k]), dev, float(p["time"][k])))
    return best


def headroom(folder):
    text = _deck(folder)
    top = next(line for line in text.splitlines() if line.lower().startswith("xdut "))
    devices = netlist.npn_instances(text, top)
    clamp_d2 = d2_clamp(text)
    worst, rooms, where = {}, {}, {}
    for name in ("hr_mean_r35", "hr_mean_r19", "hr_dark_r35", "hr_dark_r19"):
        p = raw.last(folder / f"{name}.raw", "Transient")
        volt = voltages(p)
        t = p["time"]
        best = largest_vce(p, devices)
        worst[name] = best[0]
        where[name] = best[1:]
        print(f"* {name}: largest VCE {best[0]:.4f} V at {best[1]}, {best[2] * 1e9:.4g} ns ({len(devices)} npn13G2)")
        show(f"vce_{name}_v", best[0])
        x = "xdut.xcore.xtia.x" if "v(xdut.xcore.xtia.x)" in p.data else "xdut.xcore.xtia_x"  # extracted core
        room = float(np.min(volt("vdd") - volt(x)))
        rooms[name] = room
        show(f"x_room_{name}_v", room)
        if "_dark_" in name:
            acquired(name, t, p["v(outp)"] - p["v(outn)"])
        else:
            # the tia's swing and D2's current from the mean's operating point (R16)
            tia = p["v(xdut.xcore.vs)"] - p["v(in)"]
            d2 = d2_current(p, clamp_d2)
            tag = name[-3:]
            show(f"tia_max_{tag}_v", float(np.max(tia)))
            show(f"tia_min_{tag}_v", float(np.min(tia)))
            show(f"d2_op_{tag}_ua", float(d2[0]) * 1e6)
            show(f"d2_max_{tag}_ua", float(np.max(d2)) * 1e6)
    lane, value = lanes.worst(worst, larger_is_better=False)
    print(f"* worst device: {where[lane][0]} in {lane}")
    show("vce_max_v", value)
    dark = {k: v for k, v in worst.items() if "_dark_" in k}
    show("vce_dark_start_v", lanes.worst(dark, larger_is_better=False)[1])
    show("x_room_min_v", lanes.worst(rooms, larger_is_better=True)[1])


def ramp(folder):
    """The largest VCE of any npn13G2 while the supply ramps up, with the bias current present from
    the start and ramping with the supply, both ranges."""
    text = _deck(folder)
    top = next(line for line in text.splitlines() if line.lower().startswith("xdut "))
    devices = netlist.npn_instances(text, top)
    worst = {}
    for name in ("ramp_bias_r35", "ramp_bias_r19", "ramp_gen_r35", "ramp_gen_r19"):
        p = raw.last(folder / f"{name}.raw", "Transient")
        supply = p["v(vsup)"]
        if supply[0] > 0.01 * supply[-1] or supply[-1] < 1.0:
            raise SystemExit(f"{name}: the recorded supply does not ramp up from 0")
        value, dev, when = largest_vce(p, devices)
        print(f"* {name}: largest VCE {value:.4f} V at {dev}, {when * 1e9:.4g} ns, vdd pin "
              f"{float(np.interp(when, p['time'], p['v(vdd)'])):.3f} V ({len(devices)} npn13G2)")
        show(f"vce_{name}_v", value)
        worst[name] = value
    lane, value = lanes.worst(worst, larger_is_better=False)
    print(f"* worst record: {lane}")
    show("vce_max_v", value)


def startup(folder, from_ramp_end=False):
    """Settling to within 1 mV of the dark operating point of the same corner and range; a record
    that ends outside that band (a lock-up, or a loop still slewing) is a failure, not a figure.
    With from_ramp_end, the time counts from where the recorded supply v(vsup) first reaches its
    final value, and output that is already settled by then counts as 0 us."""
    times = {}
    for rng in ("r35", "r19"):
        op = raw.last(folder / f"startup_op_{rng}.raw", repeated="number")
        target = float(op["v(outp)"][0] - op["v(outn)"][0])
        p = raw.last(folder / f"startup_{rng}.raw", "Transient")
        t, v = p["time"], p["v(outp)"] - p["v(outn)"]
        off = np.abs(v - target) > 1e-3
        show(f"dark_op_{rng}_mv", target * 1e3)
        show(f"end_{rng}_mv", v[-1] * 1e3)
        if off[-1]:
            raise SystemExit(f"{rng}: the output ends {(v[-1] - target) * 1e3:.2f} mV from the dark operating "
                             "point: not settled")
        start = 0.0
        if from_ramp_end:
            supply = p["v(vsup)"]
            top = np.nonzero(supply >= supply[-1] * (1 - 1e-4))[0]
            if supply[-1] < 1.0 or supply[0] > 0.1 * supply[-1] or top[0] == 0:
                raise SystemExit(f"{rng}: the recorded supply does not ramp up from 0")
            start = float(t[top[0]])
            show(f"ramp_end_{rng}_us", start * 1e6)
        last = np.nonzero(off)[0]
        settled = float(t[last[-1] + 1] if len(last) else t[0])
        if from_ramp_end:
            show(f"settle_from_0_{rng}_us", settled * 1e6)
        times[rng] = max(settled - start, 0.0) * 1e6
        show(f"settle_{rng}_us", times[rng])
    lane, value = lanes.worst(times, larger_is_better=False)
    show("settle_us", value)


def offset_figure(folder):
    p = raw.last(folder / "offset.raw", "Transient")
    show("vos_mv", 1e3 * offset.mean_over_last(p["time"], p["v(outp)"] - p["v(outn)"], 1e-6))


def noise(folder):
    """Input-referred shares: the signal tia, the dummy block (its tia and low pass) and everything
    else (sym, cml, dcloop with its trim and sink, bias, the bench's resistors), each the
    root-sum-square of its devices' integrated noise, checked against the total within 2 %."""
    text = (folder / "run.log").read_text()   # present: main() has checked it
    zt = None
    for line in text.splitlines():
        if line.strip().startswith("zt_mid_ohm"):
            zt = float(line.split("=")[1])
    if not zt:
        raise SystemExit("no zt_mid_ohm in the run's log")
    p = raw.last(folder / "noise_tot.raw", repeated="number")
    names = [n for n in p.variables if n.startswith("v(onoise_total_")]
    repeats = [n for n in names if "#" in n]
    # a device's total is the vector whose name no other name extends with '_': its generators extend it
    names = [n for n in names if "#" not in n]
    bare = {n: n[2:-1] for n in names}
    prefixes = set(bare.values())
    devices = [n for n in names if not any(bare[n].startswith(m + "_") for m in prefixes if m != bare[n])]
    print(f"* {len(devices)} devices; {len(repeats)} repeated generator names left out of the shares")
    groups = {"tia": 0.0, "dummy": 0.0, "rest": 0.0}
    for n in devices:
        value = float(p[n][0]) ** 2
        key = "tia" if re.search(r"\.xcore\.xtia[._]", n) else "dummy" if re.search(r"\.xcore\.xdum[._]", n) else "rest"
        groups[key] += value
    total = float(p["v(onoise_total)"][0])
    found = np.sqrt(sum(groups.values()))
    if abs(found - total) > 0.02 * total:
        raise SystemExit(f"the device shares add to {found:.4g} V, not the total {total:.4g} V")
    for key, value in groups.items():
        show(f"in_{key}_na", np.sqrt(value) / zt * 1e9)


def converged(folder):
    """Fails the run if any operating point fell back to ngspice's transient start-up: such a state
    is not a converged operating point, and the figures after it are not trusted."""
    log = folder / "run.log"
    if not log.exists():
        raise SystemExit(f"no run.log in {folder}")
    if spicelog.fell_back(log.read_text(errors="replace")):
        raise SystemExit("an operating point did not converge (ngspice fell back to a transient start-up)")


def main():
    args = [a for a in sys.argv[1:] if not a.startswith("--")]
    plot = sys.argv[sys.argv.index("--plot") + 1] if "--plot" in sys.argv else None
    if plot:
        args.remove(plot)
    kind = args[0]
    folder = Path(args[1] if len(args) > 1 else os.environ["SIGNOFF_DIR"])
    converged(folder)
    {"ac": lambda f: ac(f, plot), "eye": lambda f: eye_figures(f, plot), "duty": duty_figures, "headroom": headroom,
     "ramp": ramp, "startup": startup, "startup_ms": lambda f: startup(f, from_ramp_end=True), "noise": noise,
     "offset": offset_figure, "check": lambda f: None}[kind](folder)


if __name__ == "__main__":
    try:
        main()
    except (raw.RawError, eye.EyeError, duty.DutyError, offset.OffsetError, netlist.NetlistError, clamp.ClampError,
            ValueError,
            KeyError) as error:
        raise SystemExit(f"post: {error}")
