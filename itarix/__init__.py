# ==========================================================================
# __init__.py  Itarix measurement package
# ==========================================================================
"""Itarix measurement code: ngspice raw files, eye, duty cycle, offset, loop margins, lane picks.

Every function here either returns a figure or raises; none returns a stand-in value for a record
that it could not read or judge.
"""
