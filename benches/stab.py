"""Itarix stab: phase margins of the shunt-feedback loops and of the DC-control loop.

A command bench. It writes one ngspice deck in $SIGNOFF_DIR from $SIGNOFF_HEADER, $SIGNOFF_NETLIST
and the levels above the leaf cells (spice/dummy.sp, core.sp, itarix.sp), in the common bench
environment, with Middlebrook's double injection at two breaks made in that copy only:
  - in subckt tia, at the base of the input transistor (the npn13G2 whose base is `in`): a voltage
    source between `in` and the base, and a current source into `in`; the signal and the dummy tia
    are injected in turn, both ranges, swept 1 MHz to 200 GHz past the bond wire's resonance (R6);
  - in subckt itarix, at the DC loop's sense inputs: differential voltage and current injection
    between the cml outputs and the dcloop's senp/senn, in the dark, at 10 uA and at 500 uA mean,
    both ranges, swept 1 Hz to 10 GHz.
Prints tia_pm_deg (the worst margin over every unity crossing of both tias, both ranges) and
loop_pm_deg (the worst over the six DC-loop cases), and each case's margin.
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


def _subckt_block(cards, name):
    start = next((i for i, c in enumerate(cards) if c.split()[:2] == [".subckt", name]), None)
    if start is None:
        raise SystemExit(f"stab: no subckt {name}")
    end = next(i for i in range(start, len(cards)) if cards[i].split()[0] == ".ends")
    return start, end


def probe_tia(text):
    cards = netlist.cards(text)
    start, end = _subckt_block(cards, "tia")
    hits = []
    for i in range(start + 1, end):
        words = cards[i].split()
        nodes = [w for w in words[1:] if "=" not in w]
        if words[0].startswith("x") and nodes[-1] == "npn13g2" and nodes[1] == "in":
            hits.append(i)
    if len(hits) != 1:
        raise SystemExit(f"stab: expected one npn13G2 with its base on `in` in tia, found {len(hits)}")
    words = cards[hits[0]].split()
    words[2] = "in_brk"
    cards[hits[0]] = " ".join(words)
    cards[end:end] = ["vinj in_brk in dc 0 ac 0", "iinj 0 in dc 0 ac 0"]
    return "\n".join(cards) + "\n"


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


def control():
    lines = [".control", "set filetype=binary"]
    for rng in ("r35", "r19"):
        rate = ["alter vrate dc = 0"] if rng == "r19" else []
        lines += ["reset"] + rate
        for name, path in TIA_PATHS.items():
            v, i = f"@v.{path}.vinj[acmag]", f"@i.{path}.iinj[acmag]"
            for kind, on, off in (("v", v, i), ("i", i, v)):
                lines += [f"alter {on} = 1", f"alter {off} = 0", "ac dec 40 1e6 200e9",
                          f"write tia_{name}_{rng}_{kind}.raw v({TIA_INPUTS[name]}) v({path}.in_brk) i(v.{path}.vinj)",
                          "destroy all", f"alter {on} = 0"]
        for mean in ("0", "10e-6", "500e-6"):
            # a fresh operating point for each input level, not the last level's as a start
            lines += ["reset"] + rate + [f"alter ipd dc = {mean}"]
            srcs = ("@v.xdut.vinjp[acmag]", "@v.xdut.vinjn[acmag]", "@i.xdut.iinjp[acmag]", "@i.xdut.iinjn[acmag]")
            for kind, on in (("v", srcs[:2]), ("i", srcs[2:])):
                lines += [f"alter {on[0]} = 0.5", f"alter {on[1]} = -0.5", "ac dec 20 1 10e9",
                          f"write loop_{rng}_{mean}_{kind}.raw v(outp) v(outn) v(xdut.senp_b) v(xdut.senn_b)"
                          " i(v.xdut.vinjp) i(v.xdut.vinjn)",
                          "destroy all", f"alter {on[0]} = 0", f"alter {on[1]} = 0"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def deck(folder):
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = probe_tia(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    upper = "".join((ROOT / "spice" / f).read_text() for f in ("dummy.sp", "core.sp"))
    top = probe_top((ROOT / "spice" / "itarix.sp").read_text())
    env = (ROOT / "benches" / "env.inc").read_text()
    text = ("* Itarix stab: double injection (written by benches/stab.py)\n" + header + cells + upper + top +
            ".param startup_ramp=0\n" + env + "Ipd 0 pd DC 0\n" + control())
    path = folder / "stab.sp"
    path.write_text(text)
    return path


def tia_margin(folder, name, rng):
    pv = raw.last(folder / f"tia_{name}_{rng}_v.raw", "AC")
    pi = raw.last(folder / f"tia_{name}_{rng}_i.raw", "AC")
    path = TIA_PATHS[name]
    tv = -pv[f"v({TIA_INPUTS[name]})"] / pv[f"v({path}.in_brk)"]
    i_fwd = -pi[f"i(v.{path}.vinj)"]
    ti = (1 - i_fwd) / i_fwd
    return pv["frequency"], loop.middlebrook(tv, ti)


def loop_margin(folder, rng, mean):
    pv = raw.last(folder / f"loop_{rng}_{mean}_v.raw", "AC")
    pi = raw.last(folder / f"loop_{rng}_{mean}_i.raw", "AC")
    back = pv["v(outp)"] - pv["v(outn)"]
    fwd = pv["v(xdut.senp_b)"] - pv["v(xdut.senn_b)"]
    tv = -back / fwd
    i_fwd = -(pi["i(v.xdut.vinjp)"] - pi["i(v.xdut.vinjn)"]) / 2
    ti = (0.5 - i_fwd) / i_fwd
    return pv["frequency"], loop.middlebrook(tv, ti)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = deck(folder)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / "stab.log").write_text(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    bad = [l for l in text.splitlines() if l.lower().startswith(("error", "fatal")) or "aborted" in l]
    if spicelog.fell_back(text):
        bad.append("an operating point did not converge (transient start-up fallback)")
    if done.returncode or bad:
        raise SystemExit(f"stab: ngspice failed ({done.returncode}): {bad[:3]}; see {folder / 'stab.log'}")
    tia = {}
    for rng in ("r35", "r19"):
        for name in TIA_PATHS:
            f, T = tia_margin(folder, name, rng)
            for fc, pm in loop.margins(f, T):
                print(f"* tia {name} {rng}: crossing at {fc / 1e9:.3g} GHz, margin {pm:.1f} deg")
            tia[f"{name}_{rng}"] = loop.worst_margin(f, T)
            print(f"tia_{name}_{rng}_pm_deg = {tia[f'{name}_{rng}']:.2f}")
    lane, value = lanes.worst(tia, larger_is_better=True)
    print(f"tia_pm_deg = {value:.2f}")
    dc = {}
    for rng in ("r35", "r19"):
        for mean in ("0", "10e-6", "500e-6"):
            f, T = loop_margin(folder, rng, mean)
            found = loop.margins(f, T)
            for fc, pm in found:
                print(f"* dc loop {rng} {mean}: crossing at {fc / 1e3:.4g} kHz, margin {pm:.1f} deg")
            key = f"{rng}_{mean.replace('-', '')}"
            dc[key] = loop.worst_margin(f, T)
            print(f"loop_{key}_pm_deg = {dc[key]:.2f}")
            print(f"loop_{key}_ugf_khz = {found[0][0] / 1e3:.4g}")
    lane, value = lanes.worst(dc, larger_is_better=True)
    print(f"loop_pm_deg = {value:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (raw.RawError, loop.LoopError, netlist.NetlistError, KeyError) as error:
        raise SystemExit(f"stab: {error}")
