# ==========================================================================
# test_stab.py  loop breaks of the stab bench
# ==========================================================================
import importlib.util
import sys
from pathlib import Path

import pytest

from itarix import loop, netlist

ROOT = Path(__file__).resolve().parent.parent
FLAT = (ROOT / "tests" / "cases" / "flat_core.sp").read_text()


@pytest.fixture(scope="module")
def stab():
    # the bench picks its mode from sys.argv when it is loaded, so load it as `stab.py` alone
    spec = importlib.util.spec_from_file_location("stab", ROOT / "benches" / "stab.py")
    module = importlib.util.module_from_spec(spec)
    argv, sys.argv = sys.argv, ["stab.py"]
    try:
        spec.loader.exec_module(module)
    finally:
        sys.argv = argv
    return module


def _broken(stab, text):
    tias, loops, flat = stab.circuit(text)
    return netlist.cards(stab.probe_loops(stab.probe_tia(text, tias), loops, flat)), tias, loops


def test_flat_core_is_broken_in_core(stab):
    cards, tias, loops = _broken(stab, FLAT)
    assert tias is stab.TIA_FLAT
    assert loops["symcm"][0] == "core" and loops["reg"][0] == "bias"

    # tia inputs: signal at in, dummy at in_d, each with its own tag
    assert "xtia_xq1a xtia_c1 in_brk gnd gnd npn13g2 nx=5" in cards
    assert "xtia_xq1b xtia_c1 in_brk gnd gnd npn13g2 nx=5" in cards
    assert "xdum_xt_xq1a xdum_xt_c1 in_d_brk gnd gnd npn13g2 nx=5" in cards
    assert "xtia_xq2 xtia_x xtia_vb2 xtia_c1 gnd npn13g2 nx=4" in cards
    assert "xtia_xrf1 in xtia_rf1_1 gnd rsil w=0.5u l=49.75u" in cards
    assert "vinj_tia in_brk in dc 0 ac 0" in cards
    assert "vinj_dummy in_d_brk in_d dc 0 ac 0" in cards

    # sym common mode: every finger of xsym_xmcm, and nothing else on xsym_cmg
    moved = [c for c in cards if "xsym_cmg_brk" in c.split()[1:4]]
    assert [c.split()[0] for c in moved] == ["xsym_xmcm", "xsym_xmcm_1", "xsym_xmcm_2", "vinj_symcm"]
    assert "xsym_xpcs vdd xsym_mb xsym_cmg vdd sg13_hv_pmos w=4u l=1u" in cards
    assert "iinj_symcm 0 xsym_cmg dc 0 ac 0" in cards

    # every source sits inside its own subckt
    core_end, bias_end = cards.index(".ends core"), cards.index(".ends bias")
    assert cards.index("vinj_symcm xsym_cmg_brk xsym_cmg dc 0 ac 0") < core_end
    assert core_end < cards.index("vinj_reg fb_brk fb dc 0 ac 0") < bias_end


def test_flat_core_with_merged_fingers(stab):
    # the extraction can also write one line with m for all fingers of a device
    split = "".join(line + "\n" for line in FLAT.splitlines() if line.startswith("Xsym_xmcm"))
    merged = FLAT.replace(split, "Xsym_xmcm vdd xsym_cmg xsym_m vdd sg13_hv_pmos w=25u l=0.45u m=3\n")
    assert merged != FLAT
    cards, _, _ = _broken(stab, merged)
    assert "xsym_xmcm vdd xsym_cmg_brk xsym_m vdd sg13_hv_pmos w=25u l=0.45u m=3" in cards


@pytest.mark.parametrize("old, new, says", [
    ("xtia_c1 in gnd", "xtia_c1 in_x gnd", "no npn13G2 with its base on `in` in core"),
    ("xdum_xt_c1 in_d gnd", "xdum_xt_c1 in_x gnd", "no npn13G2 with its base on `in_d` in core"),
    ("Xdum_xt_xq1b xdum_xt_c1 in_d", "Xdum_xt_xq1b xdum_xt_c1 in", "not part of the signal tia"),
    ("Xsym_xmcm", "Xsym_xmload", "no xsym_xmcm in core"),
    ("Xsym_xmcm_2 vdd xsym_cmg", "Xsym_xmcm_2 vdd xsym_m", "not the fingers of xsym_xmcm: xsym_xmcm_2"),
    ("Xsym_xpcs vdd xsym_mb", "Xsym_xpcs vdd xsym_cmg", "not the fingers of xsym_xmcm: xsym_xpcs"),
    ("Xsym_xmcm_1 xsym_m", "Xsym_xmcm_1 xsym_cmg", "touches xsym_cmg on 2 pins"),
    ("XMfa ma fb", "XMfa ma fbx", "xmfa in bias touches fb on 0 pins"),
])
def test_flat_core_refuses_a_changed_circuit(stab, old, new, says):
    assert old in FLAT
    text = FLAT.replace(old, new)
    with pytest.raises(loop.LoopError, match=says):
        _broken(stab, text)


def test_core_given_twice_is_refused(stab):
    # ngspice keeps the first of two definitions, so the break could land in the one not simulated
    with pytest.raises(netlist.NetlistError, match="defined 2 times"):
        _broken(stab, FLAT + FLAT)


def test_schematic_tia_is_broken_in_tia(stab):
    text = (ROOT / "spice" / "tia.sp").read_text()
    tias, _, flat = stab.circuit(text)
    assert tias is stab.TIA_SCHEMATIC and not flat
    cards = netlist.cards(stab.probe_tia(text, tias))
    moved = [c for c in cards if "in_brk" in c.split()[1:3]]
    assert moved[-1] == "vinj_tia in_brk in dc 0 ac 0"
    assert len(moved) > 1 and all(c.split()[2] == "in_brk" and "npn13g2" in c.split() for c in moved[:-1])
