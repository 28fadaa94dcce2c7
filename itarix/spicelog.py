# ==========================================================================
# spicelog.py  ngspice batch runs and their logs
# ==========================================================================
"""What an ngspice log says about its operating points, and a batch run that checks its log."""
import subprocess
from pathlib import Path

FALLBACK_MARKS = ("Transient op started", "source stepping failed")


def fell_back(text):
    """True when an operating point did not converge and ngspice fell back to its transient
    start-up: such a state is not a converged operating point, and figures after it are not trusted."""
    return any(mark in text for mark in FALLBACK_MARKS)


def run(folder, name, bench):
    """ngspice -b on deck `name` in `folder`, logged to NAME.log as it runs, so a run stopped at the
    bench's time-out still leaves its log. An error line, an aborted analysis, a fallback to the
    transient start-up or a non-zero exit stops the bench."""
    log = Path(folder) / (Path(name).stem + ".log")
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal")) or "aborted" in line]
    if fell_back(text):
        bad.append("an operating point did not converge (transient start-up fallback)")
    if done.returncode or bad:
        raise SystemExit(f"{bench}: ngspice failed ({done.returncode}): {bad[:3]}; see {log}")
