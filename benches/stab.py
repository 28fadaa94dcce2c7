# ==========================================================================
# stab.py  loop margins by double injection
# ==========================================================================
"""Itarix stab: phase margins of every feedback loop, by Middlebrook's double injection.

    python3 benches/stab.py [main|mid]

A command bench. It writes its ngspice decks in $SIGNOFF_DIR from $SIGNOFF_HEADER, $SIGNOFF_NETLIST
and the levels above the leaf cells (spice/dummy.sp, core.sp, itarix.sp), in the common bench
environment, with breaks made in that copy only:
  - tia, at its input transistors' bases (every npn13G2 whose base is `in`), signal and dummy tia,
    both ranges, 1 MHz to 200 GHz (R6): tia_pm_deg, in the dark and at 500 uA mean (main), and at
    250 uA mean (mid, R13);
  - the DC loop, differentially at the dcloop's sense inputs, in the dark, at 10 uA and at 500 uA
    mean, both ranges, 1 Hz to 10 GHz: loop_pm_deg (main);
  - the loops of LOOPS, found by net and instance name: the vcc_ef regulator (reg_pm_deg) and the
    bandgap amplifier (bg_pm_deg) in the chip in the dark and on the bias block alone at no load and
    full load on vcc_ef (main), and the sym collectors' common-mode loop (symcm_pm_deg) at the
    tia's means of each run.
Each figure is the worst margin over every unity crossing of its cases; each case is printed too.
"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from itarix import lanes, loop, netlist, raw, spicelog  # noqa: E402

TIA_PATHS = {"signal": "xdut.xcore.xtia", "dummy": "xdut.xcore.xdum.xt"}
TIA_INPUTS = {"signal": "in", "dummy": "xdut.in_d"}     # the flat names of each tia's `in` port
LOOP_MEANS = ("0", "10e-6", "500e-6")

# Loops broken by name: (subckt, net to break, instances moved to its forward side, the flat
# path of the subckt's instance in the chip, whether the loop may rail at a corner).
LOOPS = {
    "reg": ("bias", "fb", ["xmfa"], "xdut.xbias", False),                   # vcc_ef regulator, amplifier input
    "bg": ("bias", "gg", ["xpg1", "xpg2", "xpg3"], "xdut.xbias", False),   # bandgap, current sources' gates
    "symcm": ("sym", "cmg", ["xmcm"], "xdut.xcore.xsym", True),             # sym collectors' common mode
}
REG_LOADS = {"noload": 0.0, "fullload": 12e-3}        # vcc_ef load alone: none, and the 12 mA it is sized for

# What each run reads: the tia's means, the DC loop's means, each named loop's means, and the
# loops read on the bias block alone. The 250 uA mean is a bench of its own (`stab.py mid`), so an
# operating point that fails there cannot take the other rows' figures with it.
MODES = {
    "main": {"tia": ("0", "500e-6"), "dc": LOOP_MEANS,
             "loops": {"reg": ("0",), "bg": ("0",), "symcm": ("0", "500e-6")}, "alone": ("reg", "bg")},
    "mid": {"tia": ("250e-6",), "dc": (), "loops": {"symcm": ("250e-6",)}, "alone": ()},
}
MODE = MODES[sys.argv[1] if len(sys.argv) > 1 else "main"]


def _subckt_block(cards, name):
    start = next((i for i, c in enumerate(cards) if c.split()[:2] == [".subckt", name]), None)
    if start is None:
        raise SystemExit(f"stab: no subckt {name}")
    end = next(i for i in range(start, len(cards)) if cards[i].split()[0] == ".ends")
    return start, end


def probe_tia(text):
    """Breaks tia at `in`: every npn13G2 whose base is on `in` (the input transistor, in however
    many parts) moves to the forward side."""
    cards = netlist.cards(text)
    start, end = _subckt_block(cards, "tia")
    moved = []
    for i in range(start + 1, end):
        words = cards[i].split()
        nodes = [w for w in words[1:] if "=" not in w]
        if words[0].startswith("x") and nodes[-1] == "npn13g2" and nodes[1] == "in":
            moved.append(words[0])
    if not moved:
        raise SystemExit("stab: no npn13G2 with its base on `in` in tia")
    print(f"* tia broken at `in`, before the bases of {', '.join(moved)}")
    return "\n".join(loop.break_net(cards, "tia", "in", moved, "tia")) + "\n"


def probe_top(text):
    cards = netlist.cards(text)
    start, end = _subckt_block(cards, "itarix")
    hits = [i for i in range(start + 1, end) if cards[i].split()[0].startswith("x") and
            [w for w in cards[i].split() if "=" not in w][-1] == "dcloop"]
    if len(hits) != 1:
        raise SystemExit(f"stab: expected one dcloop instance in itarix, found {len(hits)}")
    words = cards[hits[0]].split()
    if words[1:3] != ["outp", "outn"]:
        raise SystemExit("stab: the dcloop does not sense outp and outn")
    words[1:3] = ["senp_b", "senn_b"]
    cards[hits[0]] = " ".join(words)
    cards[end:end] = ["vinjp senp_b outp dc 0 ac 0", "vinjn senn_b outn dc 0 ac 0",
                      "iinjp 0 outp dc 0 ac 0", "iinjn 0 outn dc 0 ac 0"]
    return "\n".join(cards) + "\n"


def injection(path, tag, sweep, stem, nodes):
    """Voltage, then current injection at one break, each alone, written as STEM_v.raw and STEM_i.raw."""
    v, i = f"@v.{path}.vinj_{tag}[acmag]", f"@i.{path}.iinj_{tag}[acmag]"
    lines = []
    for kind, on, off in (("v", v, i), ("i", i, v)):
        lines += [f"alter {on} = 1", f"alter {off} = 0", sweep,
                  f"write {stem}_{kind}.raw {nodes} i(v.{path}.vinj_{tag})", "destroy all", f"alter {on} = 0"]
    return lines


def control():
    lines = [".control", "set filetype=binary"]
    for rng in ("r35", "r19"):
        rate = ["alter vrate dc = 0"] if rng == "r19" else []
        means = set(MODE["tia"]) | set(MODE["dc"]) | {m for ms in MODE["loops"].values() for m in ms}
        for mean in sorted(means, key=float):
            # a fresh operating point for each input level, not the last level's as a start
            lines += ["reset"] + rate + [f"alter ipd dc = {mean}"]
            if mean in MODE["tia"]:
                for name, path in TIA_PATHS.items():
                    lines += injection(path, "tia", "ac dec 40 1e6 200e9", f"tia_{name}_{rng}_{mean}",
                                       f"v({TIA_INPUTS[name]}) v({path}.in_brk)")
            for tag, loop_means in MODE["loops"].items():
                _, net, _, path, _ = LOOPS[tag]
                if mean in loop_means:
                    lines += injection(path, tag, "ac dec 20 1 10e9", f"brk_{tag}_{rng}_{mean}",
                                       f"v({path}.{net}) v({path}.{net}_brk)")
            if mean in MODE["dc"]:
                srcs = ("@v.xdut.vinjp[acmag]", "@v.xdut.vinjn[acmag]", "@i.xdut.iinjp[acmag]", "@i.xdut.iinjn[acmag]")
                for kind, on in (("v", srcs[:2]), ("i", srcs[2:])):
                    lines += [f"alter {on[0]} = 0.5", f"alter {on[1]} = -0.5", "ac dec 20 1 10e9",
                              f"write loop_{rng}_{mean}_{kind}.raw v(outp) v(outn) v(xdut.senp_b) v(xdut.senn_b)"
                              " i(v.xdut.vinjp) i(v.xdut.vinjn)",
                              "destroy all", f"alter {on[0]} = 0", f"alter {on[1]} = 0"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def probe_loops(text):
    cards = netlist.cards(text)
    for tag, (subckt, net, moved, _, _) in LOOPS.items():
        cards = loop.break_net(cards, subckt, net, moved, tag)
    return "\n".join(cards) + "\n"


def bias_alone(cells):
    """The bias block alone on an ideal supply, vcc_ef loaded by a current sink and each current
    output into a 1 V node, with an injection at each bias loop for each load."""
    subckt = LOOPS["reg"][0]
    ports = netlist.subckts(cells)[subckt][0]
    nodes = []
    for port in ports:
        if port in ("vdd", "ibias", "vcc_ef", "vcas", "rate_b"):
            nodes.append(port)
        elif port == "rate":
            nodes.append("vdd")
        elif port == "gnd":
            nodes.append("0")
        elif port.startswith("ibn_"):
            nodes.append("vbn")
        else:
            raise SystemExit(f"stab: no rule for port {port} of {subckt} in the bias-alone deck")
    lines = ["Vdd vdd 0 DC {vdd}", "Ib 0 ibias 100u", "Rb ibias 0 1Meg", "Vbn vbn 0 DC 1",
             "Iload vcc_ef 0 DC 0", f"Xb {' '.join(nodes)} {subckt}", ".control", "set filetype=binary"]
    for load, amps in REG_LOADS.items():
        lines += ["reset", f"alter iload dc = {amps}"]
        for tag in MODE["alone"]:
            net = LOOPS[tag][1]
            lines += injection("xb", tag, "ac dec 20 1 10e9", f"alone_{tag}_{load}", f"v(xb.{net}) v(xb.{net}_brk)")
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def deck(folder):
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = probe_loops(probe_tia(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))
    if MODE["alone"]:
        (folder / "stab_bias.sp").write_text("* Itarix stab: the bias loops alone (written by benches/stab.py)\n" +
                                              header + cells + bias_alone(cells))
    upper = "".join((ROOT / "spice" / f).read_text() for f in ("dummy.sp", "core.sp"))
    top = probe_top((ROOT / "spice" / "itarix.sp").read_text())
    env = (ROOT / "benches" / "env.inc").read_text()
    text = ("* Itarix stab: double injection (written by benches/stab.py)\n" + header + cells + upper + top +
            ".param startup_ramp=0\n" + env + "Ipd 0 pd DC 0\n" + control())
    path = folder / "stab.sp"
    path.write_text(text)
    return path


def tia_margin(folder, name, rng, mean):
    pv = raw.last(folder / f"tia_{name}_{rng}_{mean}_v.raw", "AC")
    pi = raw.last(folder / f"tia_{name}_{rng}_{mean}_i.raw", "AC")
    path = TIA_PATHS[name]
    T = loop.injected(pv[f"v({path}.in_brk)"], pv[f"v({TIA_INPUTS[name]})"], pi[f"i(v.{path}.vinj_tia)"])
    return pv["frequency"], T


def broken_margin(folder, tag, case, path):
    net = LOOPS[tag][1]
    pv = raw.last(folder / f"{case}_v.raw", "AC")
    pi = raw.last(folder / f"{case}_i.raw", "AC")
    T = loop.injected(pv[f"v({path}.{net}_brk)"], pv[f"v({path}.{net})"], pi[f"i(v.{path}.vinj_{tag})"])
    return pv["frequency"], T


def loop_margin(folder, rng, mean):
    pv = raw.last(folder / f"loop_{rng}_{mean}_v.raw", "AC")
    pi = raw.last(folder / f"loop_{rng}_{mean}_i.raw", "AC")
    back = pv["v(outp)"] - pv["v(outn)"]
    fwd = pv["v(xdut.senp_b)"] - pv["v(xdut.senn_b)"]
    tv = -back / fwd
    i_fwd = -(pi["i(v.xdut.vinjp)"] - pi["i(v.xdut.vinjn)"]) / 2
    ti = (0.5 - i_fwd) / i_fwd
    return pv["frequency"], loop.middlebrook(tv, ti)


def simulate(folder, name):
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    log = folder / (Path(name).stem + ".log")
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = [l for l in text.splitlines() if l.lower().startswith(("error", "fatal")) or "aborted" in l]
    if spicelog.fell_back(text):
        bad.append("an operating point did not converge (transient start-up fallback)")
    if done.returncode or bad:
        raise SystemExit(f"stab: ngspice failed ({done.returncode}): {bad[:3]}; see {log}")


def report(title, f, T, unit, scale):
    for fc, pm in loop.margins(f, T):
        print(f"* {title}: crossing at {fc / scale:.4g} {unit}, margin {pm:.1f} deg")
    return loop.worst_margin(f, T)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = deck(folder)
    simulate(folder, path.name)
    if MODE["alone"]:
        simulate(folder, "stab_bias.sp")

    # shunt-feedback tias
    tia = {}
    for rng in ("r35", "r19"):
        for mean in MODE["tia"]:
            for name in TIA_PATHS:
                f, T = tia_margin(folder, name, rng, mean)
                key = f"{name}_{rng}_{mean.replace('-', '')}"
                tia[key] = report(f"tia {name} {rng} {mean}", f, T, "GHz", 1e9)
                print(f"tia_{key}_pm_deg = {tia[key]:.2f}")
    lane, value = lanes.worst(tia, larger_is_better=True)
    print(f"* worst tia case: {lane}")
    print(f"tia_pm_deg = {value:.2f}")

    # DC-control loop
    dc = {}
    for rng in ("r35", "r19") if MODE["dc"] else ():
        for mean in MODE["dc"]:
            f, T = loop_margin(folder, rng, mean)
            found = loop.margins(f, T)
            key = f"{rng}_{mean.replace('-', '')}"
            dc[key] = report(f"dc loop {rng} {mean}", f, T, "kHz", 1e3)
            print(f"loop_{key}_pm_deg = {dc[key]:.2f}")
            print(f"loop_{key}_ugf_khz = {found[0][0] / 1e3:.4g}")
    if dc:
        lane, value = lanes.worst(dc, larger_is_better=True)
        print(f"loop_pm_deg = {value:.2f}")

    # loops broken by name: in the chip, and the bias loops alone at each vcc_ef load
    for tag, loop_means in MODE["loops"].items():
        path, may_rail = LOOPS[tag][3], LOOPS[tag][4]
        runs = [(f"brk_{tag}_{rng}_{mean}", path, f"{rng}_{mean.replace('-', '')}",
                 f"in the chip, {rng}, mean {mean}") for rng in ("r35", "r19") for mean in loop_means]
        if tag in MODE["alone"]:
            runs += [(f"alone_{tag}_{load}", "xb", load, f"alone, {load}") for load in REG_LOADS]
        cases, undecided = {}, []
        for case, where, key, title in runs:
            f, T = broken_margin(folder, tag, case, where)
            peak = 20 * np.log10(np.max(np.abs(T)))
            if may_rail and loop.railed(T):
                # a railed loop has no gain to go unstable with, and no margin to read
                print(f"* {tag} {title}: railed, |T| at most {peak:.1f} dB")
                continue
            try:
                cases[key] = report(f"{tag} {title}", f, T, "MHz", 1e6)
            except loop.LoopError as error:
                if not may_rail:
                    raise
                print(f"* {tag} {title}: undecided, {error} (|T| at most {peak:.1f} dB)")
                undecided.append(key)
                continue
            print(f"{tag}_{key}_pm_deg = {cases[key]:.2f}")
        if undecided or not cases:
            # the row gets no figure here, so it fails rather than pass on the other cases
            print(f"* {tag}: no margin printed ({len(undecided)} undecided, {len(cases)} judged of {len(runs)})")
            continue
        lane, value = lanes.worst(cases, larger_is_better=True)
        print(f"{tag}_pm_deg = {value:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (raw.RawError, loop.LoopError, netlist.NetlistError, KeyError) as error:
        raise SystemExit(f"stab: {error}")
