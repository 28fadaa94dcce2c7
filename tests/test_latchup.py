# ==========================================================================
# test_latchup.py  the latch-up check on each part of N+Activ (layout/latchup.py)
# ==========================================================================
# The cases are the small layouts that tests/cases/latchup_cases.py writes; KLayout runs both.
import re
import subprocess

import pytest

from conftest import ROOT


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    out = tmp_path_factory.mktemp("latchup_cases")
    subprocess.run(["klayout", "-zz", "-rd", "out=%s" % out, "-r", str(ROOT / "tests" / "cases" / "latchup_cases.py")],
                   check=True)
    return out


def check(folder, blocks):
    run = subprocess.run(["klayout", "-zz", "-rd", "dir=%s" % folder, "-rd", "blocks=%s" % blocks,
                          "-r", str(ROOT / "layout" / "latchup.py")], capture_output=True, text=True)
    return run.returncode, run.stdout


def test_far_end_fails_though_the_shape_touches_the_reach(cases):
    code, out = check(cases, "long")
    assert code == 1
    assert "long: LU.b fails, 1 part of N+Activ in PWell beyond 20.0 um" in out
    assert "the farthest within 41.0 um" in out
    # the part beyond starts 20 um right of the tie's right edge (x = -1)
    assert re.search(r"at \(19\.000, 0\.000\), 21\.00 x 2\.00 um", out)


def test_row_of_ties_meets_it(cases):
    code, out = check(cases, "tied")
    assert code == 0
    assert "tied: LU.b met, every part of N+Activ in PWell within 3.5 um" in out


def test_nwell_tie_is_not_counted(cases):
    code, out = check(cases, "nwell")
    assert code == 0
    assert "nwell: no N+Activ in PWell" in out


def test_no_tie_fails(cases):
    code, out = check(cases, "untied")
    assert code == 1
    assert "untied: N+Activ in PWell and no substrate tie: LU.b fails" in out


def test_one_failing_block_fails_the_run(cases):
    code, out = check(cases, "tied long")
    assert code == 1
    assert "tied: LU.b met" in out and "long: LU.b fails" in out


def test_missing_cell_fails(cases):
    (cases / "other.gds").write_bytes((cases / "tied.gds").read_bytes())
    code, out = check(cases, "other")
    assert code != 0
    assert "has no cell other" in out
