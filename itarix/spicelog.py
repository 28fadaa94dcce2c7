"""What an ngspice log says about its operating points."""

FALLBACK_MARKS = ("Transient op started", "source stepping failed")


def fell_back(text):
    """True when an operating point did not converge and ngspice fell back to its transient
    start-up: such a state is not a converged operating point, and figures after it are not trusted."""
    return any(mark in text for mark in FALLBACK_MARKS)
