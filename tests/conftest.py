import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import pytest  # noqa: E402

MISSES = {}
for line in (ROOT / "tests" / "misses.txt").read_text().splitlines():
    if line.strip() and not line.startswith("#"):
        test_id, _, reason = line.partition(" ")
        MISSES[test_id] = reason.strip() or "listed miss"


def pytest_collection_modifyitems(items):
    for item in items:
        if item.nodeid in MISSES:
            item.add_marker(pytest.mark.xfail(reason=MISSES[item.nodeid], strict=False))


@pytest.fixture(scope="session")
def raw_cases(tmp_path_factory):
    """The raw-file cases, written afresh by tests/cases/make_raw_cases.sh (needs ngspice)."""
    import subprocess
    out = tmp_path_factory.mktemp("raw_cases")
    subprocess.run(["sh", str(ROOT / "tests" / "cases" / "make_raw_cases.sh"), str(out)], check=True)
    return out
