# ==========================================================================
# stab.py  loop margins by double injection
# ==========================================================================
"""Itarix stab: phase margin of every feedback loop by Middlebrook's double injection, on the
schematic core or on the flat extracted one.
"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from itarix import lanes, loop, netlist, raw, spicelog  # noqa: E402

# Tia breaks: (subckt broken, net, flat path of its instance, back side's flat node, tag, prefix
# that every moved transistor's name must start with).
TIA_SCHEMATIC = {
    "signal": ("tia", "in", "xdut.xcore.xtia", "in", "tia", ""),
    "dummy": ("tia", "in", "xdut.xcore.xdum.xt", "xdut.in_d", "tia", ""),
}
TIA_FLAT = {
    "signal": ("core", "in", "xdut.xcore", "in", "tia", "xtia_"),
    "dummy": ("core", "in_d", "xdut.xcore", "xdut.in_d", "dummy", "xdum_xt_"),
}
LOOP_MEANS = ("0", "10e-6", "500e-6")

# Loops broken by name: (subckt, net to break, instances moved to its forward side, the flat
# path of the subckt's instance in the chip, whether the loop may rail at a corner).
LOOPS = {
    "reg": ("bias", "fb", ["xmfa"], "xdut.xbias", False),                   # vcc_ef regulator, amplifier input
    "bg": ("bias", "gg", ["xpg1", "xpg2", "xpg3"], "xdut.xbias", False),   # bandgap, current sources' gates
    "symcm": ("sym", "cmg", ["xmcm"], "xdut.xcore.xsym", True),             # sym collectors' common mode
}
REG_LOADS = {"noload": 0.0, "fullload": 12e-3}        # vcc_ef load alone: none, and the 12 mA it is sized for

# The same loops in the flat extracted core. Each named device moves with every finger, and those
# fingers must be exactly the MOS gated by the net, so a finger left behind fails the break.
FLAT_LOOPS = {
    "symcm": ("core", "xsym_cmg", ["xsym_xmcm"], "xdut.xcore", True),
}
MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

# What each run reads: the tia's means, the DC loop's means, each named loop's means, and the
# loops read on the bias block alone. The 250 uA mean is a bench of its own (`stab.py mid`), so an
# operating point that fails there cannot take the other rows' figures with it.
MODES = {
    "main": {"tia": ("0", "500e-6"), "dc": LOOP_MEANS,
             "loops": {"reg": ("0",), "bg": ("0",), "symcm": ("0", "500e-6")}, "alone": ("reg", "bg")},
    "mid": {"tia": ("250e-6",), "dc": (), "loops": {"symcm": ("250e-6",)}, "alone": ()},
}
MODE = MODES[sys.argv[1] if len(sys.argv) > 1 else "main"]


def circuit(cells):
    """The tia breaks and named loops of this netlist: the flat ones when it holds subckt core
    without the tia below it (the extracted core; the schematic key holds core and its blocks)."""
    found = netlist.subckts(cells)
    if "core" in found and "tia" not in found:
        return TIA_FLAT, LOOPS | FLAT_LOOPS, True
    return TIA_SCHEMATIC, LOOPS, False


def probe_tia(text, tias):
    """Breaks each tia at its input: every npn13G2 whose base is on the input net (the input
    transistor, in however many parts) moves to the forward side."""
    cards = netlist.cards(text)
    done = set()
    for name, (subckt, net, _, _, tag, prefix) in tias.items():
        if (subckt, net) in done:
            continue
        moved = netlist.on_pin(cards, subckt, net, 1, {"npn13g2"})
        if not moved:
            raise loop.LoopError(f"no npn13G2 with its base on `{net}` in {subckt}")
        stray = [m for m in moved if not m.startswith(prefix)]
        if stray:
            raise loop.LoopError(f"{', '.join(stray)} on `{net}` in {subckt} not part of the {name} tia ({prefix}*)")
        print(f"* {subckt} broken at `{net}`, before the bases of {', '.join(moved)}")
        cards = loop.break_net(cards, subckt, net, moved, tag)
        done.add((subckt, net))
    return "\n".join(cards) + "\n"


def probe_top(text):
    cards = netlist.cards(text)
    _, end = netlist.block(cards, "itarix")
    hit = netlist.only_instance(cards, "itarix", "dcloop")
    words = cards[hit].split()
    if words[1:3] != ["outp", "outn"]:
        raise SystemExit("stab: the dcloop does not sense outp and outn")
    words[1:3] = ["senp_b", "senn_b"]
    cards[hit] = " ".join(words)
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


def control(tias, loops):
    lines = [".control", "set filetype=binary"]
    for rng in ("r35", "r19"):
        rate = ["alter vrate dc = 0"] if rng == "r19" else []
        means = set(MODE["tia"]) | set(MODE["dc"]) | {m for ms in MODE["loops"].values() for m in ms}
        for mean in sorted(means, key=float):
            # a fresh operating point for each input level, not the last level's as a start
            lines += ["reset"] + rate + [f"alter ipd dc = {mean}"]
            if mean in MODE["tia"]:
                for name, (_, net, path, back, tag, _) in tias.items():
                    lines += injection(path, tag, "ac dec 40 1e6 200e9", f"tia_{name}_{rng}_{mean}",
                                       f"v({back}) v({path}.{net}_brk)")
            for tag, loop_means in MODE["loops"].items():
                _, net, _, path, _ = loops[tag]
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


def gate_fingers(cards, subckt, net, devices):
    """Every finger of each device, checked against the MOS gated by `net` in `subckt`."""
    moved = []
    for device in devices:
        found = netlist.fingers(cards, subckt, device)
        if not found:
            raise loop.LoopError(f"no {device} in {subckt}")
        moved += found
    gated = netlist.on_pin(cards, subckt, net, 1, MOS)
    if sorted(gated) != sorted(moved):
        odd = sorted(set(gated) ^ set(moved))
        raise loop.LoopError(f"the MOS gated by {net} in {subckt} are not the fingers of {', '.join(devices)}: "
                             f"{', '.join(odd)}")
    print(f"* {subckt} broken at `{net}`, before the gates of {', '.join(moved)}")
    return moved


def probe_loops(text, loops, flat):
    cards = netlist.cards(text)
    for tag, (subckt, net, moved, _, _) in loops.items():
        if flat and tag in FLAT_LOOPS:
            moved = gate_fingers(cards, subckt, net, moved)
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
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    tias, loops, flat = circuit(cells)
    cells = probe_loops(probe_tia(cells, tias), loops, flat)
    if MODE["alone"]:
        (folder / "stab_bias.sp").write_text("* Itarix stab: the bias loops alone (written by benches/stab.py)\n" +
                                              header + cells + bias_alone(cells))
    # the extracted core stands in for the schematic core and the blocks below it; the schematic
    # key already holds dummy and core
    found = netlist.subckts(cells)
    upper = "".join((ROOT / "spice" / f"{name}.sp").read_text() for name in ("dummy", "core")
                    if not flat and name not in found)
    top = probe_top((ROOT / "spice" / "itarix.sp").read_text())
    env = (ROOT / "benches" / "env.inc").read_text()
    text = ("* Itarix stab: double injection (written by benches/stab.py)\n" + header + cells + upper + top +
            ".param startup_ramp=0\n" + env + "Ipd 0 pd DC 0\n" + control(tias, loops))
    path = folder / "stab.sp"
    path.write_text(text)
    return path, tias, loops


def tia_margin(folder, tia, name, rng, mean):
    pv = raw.last(folder / f"tia_{name}_{rng}_{mean}_v.raw", "AC")
    pi = raw.last(folder / f"tia_{name}_{rng}_{mean}_i.raw", "AC")
    _, net, path, back, tag, _ = tia
    T = loop.injected(pv[f"v({path}.{net}_brk)"], pv[f"v({back})"], pi[f"i(v.{path}.vinj_{tag})"])
    return pv["frequency"], T


def broken_margin(folder, tag, net, case, path):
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


def report(title, f, T, unit, scale):
    for fc, pm in loop.margins(f, T):
        print(f"* {title}: crossing at {fc / scale:.4g} {unit}, margin {pm:.1f} deg")
    return loop.worst_margin(f, T)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    path, tias, loops = deck(folder)
    spicelog.run(folder, path.name, "stab")
    if MODE["alone"]:
        spicelog.run(folder, "stab_bias.sp", "stab")

    # shunt-feedback tias
    tia = {}
    for rng in ("r35", "r19"):
        for mean in MODE["tia"]:
            for name, tia_break in tias.items():
                f, T = tia_margin(folder, tia_break, name, rng, mean)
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
        _, net, _, path, may_rail = loops[tag]
        runs = [(f"brk_{tag}_{rng}_{mean}", path, f"{rng}_{mean.replace('-', '')}",
                 f"in the chip, {rng}, mean {mean}") for rng in ("r35", "r19") for mean in loop_means]
        if tag in MODE["alone"]:
            runs += [(f"alone_{tag}_{load}", "xb", load, f"alone, {load}") for load in REG_LOADS]
        cases, undecided = {}, []
        for case, where, key, title in runs:
            f, T = broken_margin(folder, tag, net, case, where)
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
