# ==========================================================================
# test_startup.py  settling and VCE over a supply ramp (benches/post.py)
# ==========================================================================
import importlib.util

import numpy as np
import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("post", ROOT / "benches" / "post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def _write(path, plotname, columns):
    names = list(columns)
    n = len(columns[names[0]])
    lines = ["Title: case", "Date: none", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if name == 'time' else 'voltage'}" for k, name in enumerate(names)]
    lines.append("Values:")
    for p in range(n):
        lines.append(f" {p}\t{columns[names[0]][p]:.12e}")
        lines += [f"\t{columns[name][p]:.12e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def _case(folder, settle, ramp=1e-3, end_offset=0.0, final=2.5, op_mv=5.0, flat=False):
    """Both ranges alike: the output jumps 50 mV off the operating point, then sits at it from
    `settle` seconds on (plus end_offset volts), the supply ramping from 0 over `ramp` (or held at
    its final value throughout, with flat)."""
    t = np.linspace(0, ramp + 600e-6, 4001)
    target = op_mv * 1e-3
    v = np.where(t < settle, target + 0.05, target + end_offset)
    supply = np.full_like(t, final) if flat else final * np.clip(t / ramp, 0, 1)
    for rng in ("r35", "r19"):
        _write(folder / f"startup_op_{rng}.raw", "Operating Point",
               {"v(outp)": [0.5 + target], "v(outn)": [0.5]})
        _write(folder / f"startup_{rng}.raw", "Transient Analysis",
               {"time": t, "v(outp)": 1.0 + v, "v(outn)": np.ones_like(t), "v(vsup)": supply})


def _figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_settling_counted_from_the_ramp_end(tmp_path, capsys):
    _case(tmp_path, settle=1.2e-3)
    post.startup(tmp_path, from_ramp_end=True)
    f = _figures(capsys)
    assert f["ramp_end_r35_us"] == pytest.approx(1000, abs=1)
    assert f["settle_us"] == pytest.approx(200, abs=1)
    assert f["settle_from_0_r19_us"] == pytest.approx(1200, abs=1)


def test_settling_from_zero_without_the_ramp(tmp_path, capsys):
    _case(tmp_path, settle=1.2e-3)
    post.startup(tmp_path)
    assert _figures(capsys)["settle_us"] == pytest.approx(1200, abs=1)


def test_settled_before_the_ramp_ends_reads_zero(tmp_path, capsys):
    _case(tmp_path, settle=0.7e-3)
    post.startup(tmp_path, from_ramp_end=True)
    assert _figures(capsys)["settle_us"] == 0


def test_an_unsettled_end_fails(tmp_path):
    _case(tmp_path, settle=1.2e-3, end_offset=2e-3)
    with pytest.raises(SystemExit, match="not settled"):
        post.startup(tmp_path, from_ramp_end=True)


def test_a_supply_that_does_not_ramp_fails(tmp_path):
    _case(tmp_path, settle=1.2e-3, flat=True)
    with pytest.raises(SystemExit, match="does not ramp"):
        post.startup(tmp_path, from_ramp_end=True)


def test_a_missing_record_fails(tmp_path):
    _case(tmp_path, settle=1.2e-3)
    (tmp_path / "startup_r19.raw").unlink()
    with pytest.raises(FileNotFoundError):
        post.startup(tmp_path, from_ramp_end=True)


# ------------------------------------------------------------------------------
# largest VCE while the supply ramps (post.ramp)
# ------------------------------------------------------------------------------
RAMP_DECK = """Ramp case
Xdut a b c vdd 0 chip
.subckt chip a b c vdd gnd
XQ1 vdd a b gnd npn13G2 Nx=1
XQ2 c a gnd gnd npn13G2 Nx=1
.ends chip
.end
"""
RECORDS = ("ramp_bias_r35", "ramp_bias_r19", "ramp_gen_r35", "ramp_gen_r19")


def _ramp_case(folder, peaks, flat=False):
    """Every record ramps the supply from 0 to 2.5 V in 1 us; XQ1 sits at 1.0 V collector-emitter
    and XQ2's collector c carries a triangle that peaks at 0.7 us, at the record's entry of `peaks`."""
    (folder / "ramp.sp").write_text(RAMP_DECK)
    t = np.linspace(0, 2e-6, 2001)
    supply = np.full_like(t, 2.5) if flat else 2.5 * np.clip(t / 1e-6, 0, 1)
    for name, peak in zip(RECORDS, peaks):
        c = peak * np.clip(1 - np.abs(t - 0.7e-6) / 0.2e-6, 0, 1)
        _write(folder / f"{name}.raw", "Transient Analysis",
               {"time": t, "v(vsup)": supply, "v(vdd)": supply, "v(a)": 0.5 * supply / 2.5,
                "v(b)": supply - 1.0, "v(c)": c})


def test_ramp_reads_the_largest_vce(tmp_path, capsys):
    _ramp_case(tmp_path, (1.2, 1.3, 1.62, 1.4))
    post.ramp(tmp_path)
    out = capsys.readouterr().out
    f = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}
    assert f["vce_max_v"] == pytest.approx(1.62, abs=1e-3)
    assert f["vce_ramp_bias_r35_v"] == pytest.approx(1.2, abs=1e-3)
    assert "largest VCE 1.6200 V at xdut.xq2, 700 ns" in out
    assert "worst record: ramp_gen_r35" in out


def test_ramp_worst_in_both_orders(tmp_path, capsys):
    _ramp_case(tmp_path, (1.7, 1.1, 1.1, 1.1))
    post.ramp(tmp_path)
    assert _figures(capsys)["vce_max_v"] == pytest.approx(1.7, abs=1e-3)
    _ramp_case(tmp_path, (1.1, 1.1, 1.1, 1.7))
    post.ramp(tmp_path)
    assert _figures(capsys)["vce_max_v"] == pytest.approx(1.7, abs=1e-3)


def test_ramp_below_the_flat_device_reads_it(tmp_path, capsys):
    _ramp_case(tmp_path, (0.2, 0.2, 0.2, 0.2))
    post.ramp(tmp_path)
    assert _figures(capsys)["vce_max_v"] == pytest.approx(1.0, abs=1e-3)


def test_ramp_without_a_ramping_supply_fails(tmp_path):
    _ramp_case(tmp_path, (1.2, 1.3, 1.4, 1.4), flat=True)
    with pytest.raises(SystemExit, match="does not ramp"):
        post.ramp(tmp_path)


def test_ramp_missing_record_fails(tmp_path):
    _ramp_case(tmp_path, (1.2, 1.3, 1.4, 1.4))
    (tmp_path / "ramp_gen_r19.raw").unlink()
    with pytest.raises(FileNotFoundError):
        post.ramp(tmp_path)


def test_ramp_garbled_record_fails(tmp_path):
    _ramp_case(tmp_path, (1.2, 1.3, 1.4, 1.4))
    path = tmp_path / "ramp_bias_r19.raw"
    path.write_text(path.read_text()[:900])
    with pytest.raises(post.raw.RawError):
        post.ramp(tmp_path)
