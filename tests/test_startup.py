# ==========================================================================
# test_startup.py  settling after a supply ramp (benches/post.py)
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
