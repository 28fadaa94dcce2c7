# ==========================================================================
# raw.py  strict ngspice raw-file reader
# ==========================================================================
"""A strict reader of ngspice raw files, binary and ascii.

Each plot's header, variable count, point count and data length are checked; a truncated or garbled
file raises RawError and yields no figure.
"""
from dataclasses import dataclass, field

import numpy as np


class RawError(ValueError):
    """The file is not a whole, well-formed ngspice raw file."""


@dataclass
class Plot:
    title: str
    name: str
    complex: bool
    variables: list
    data: dict = field(default_factory=dict)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            shown = ", ".join(self.variables[:12]) + (", ..." if len(self.variables) > 12 else "")
            raise RawError(f"plot '{self.name}' has no vector {name}; it has {shown}")
        return self.data[key]

    @property
    def points(self):
        return len(next(iter(self.data.values())))


_HEADER_KEYS = ("title", "date", "command", "plotname", "flags", "no. variables", "no. points")


def read(path, repeated="error"):
    """All plots of a raw file, in order. Raises RawError on anything short or malformed.
    repeated="number" keeps a repeated variable name (ngspice's noise summary repeats some
    generator names of OSDI devices) as name#2, name#3, ...; the default refuses it."""
    with open(path, "rb") as handle:
        blob = handle.read()
    if not blob:
        raise RawError(f"{path}: empty file")
    plots, pos = [], 0
    while pos < len(blob):
        plot, pos = _read_plot(blob, pos, path, repeated)
        plots.append(plot)
        while pos < len(blob) and blob[pos:pos + 1] in (b"\n", b"\r", b" "):
            pos += 1
    return plots


def last(path, plotname=None, repeated="error"):
    """The last plot of a file, or the last one whose name starts with plotname."""
    plots = read(path, repeated)
    if plotname is not None:
        plots = [p for p in plots if p.name.lower().startswith(plotname.lower())]
        if not plots:
            raise RawError(f"{path}: no plot named {plotname}")
    return plots[-1]


def _line(blob, pos, path):
    end = blob.find(b"\n", pos)
    if end < 0:
        raise RawError(f"{path}: header cut off at byte {pos}")
    try:
        return blob[pos:end].decode("ascii").rstrip("\r"), end + 1
    except UnicodeDecodeError:
        raise RawError(f"{path}: garbled header at byte {pos}") from None


def _read_plot(blob, pos, path, repeated="error"):
    head = {}
    while True:
        text, pos = _line(blob, pos, path)
        if text.lower().startswith("variables:"):
            break
        if ":" not in text:
            raise RawError(f"{path}: unexpected header line {text!r}")
        key, value = text.split(":", 1)
        key = key.strip().lower()
        if key not in _HEADER_KEYS and key not in ("option",):
            raise RawError(f"{path}: unknown header line {text!r}")
        head[key] = value.strip()
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in head:
            raise RawError(f"{path}: header has no '{key}'")
    try:
        nvar, npts = int(head["no. variables"]), int(head["no. points"])
    except ValueError:
        raise RawError(f"{path}: variable or point count is not a number") from None
    if nvar < 1 or npts < 1:
        raise RawError(f"{path}: {nvar} variables and {npts} points")
    flags = head["flags"].lower().split()
    if not flags or flags[0] not in ("real", "complex"):
        raise RawError(f"{path}: unknown flags {head['flags']!r}")
    is_complex = flags[0] == "complex"
    names = []
    for index in range(nvar):
        text, pos = _line(blob, pos, path)
        words = text.split()
        if len(words) < 3 or words[0] != str(index):
            raise RawError(f"{path}: variable line {index} reads {text!r}")
        names.append(words[1].lower())
    if len(set(names)) != nvar:
        if repeated != "number":
            raise RawError(f"{path}: repeated variable names")
        seen = {}
        for index, name in enumerate(names):
            seen[name] = seen.get(name, 0) + 1
            if seen[name] > 1:
                names[index] = f"{name}#{seen[name]}"
    kind, pos = _line(blob, pos, path)
    width = 2 if is_complex else 1
    if kind.lower().startswith("binary:"):
        count = npts * nvar * width
        size = count * 8
        if pos + size > len(blob):
            raise RawError(f"{path}: binary data cut off: {len(blob) - pos} of {size} bytes")
        values = np.frombuffer(blob, dtype="<f8", count=count, offset=pos).reshape(npts, nvar * width)
        pos += size
    elif kind.lower().startswith("values:"):
        values, pos = _ascii_values(blob, pos, npts, nvar, is_complex, path)
    else:
        raise RawError(f"{path}: expected 'Binary:' or 'Values:', read {kind!r}")
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: data holds NaN or infinity")
    plot = Plot(head.get("title", ""), head["plotname"], is_complex, names)
    for index, name in enumerate(names):
        if is_complex:
            column = values[:, 2 * index] + 1j * values[:, 2 * index + 1]
            plot.data[name] = column.real.copy() if index == 0 else column
        else:
            plot.data[name] = values[:, index].copy()
    return plot, pos


def _ascii_values(blob, pos, npts, nvar, is_complex, path):
    width = 2 if is_complex else 1
    out = np.empty((npts, nvar * width))
    for point in range(npts):
        for index in range(nvar):
            text, pos = _line(blob, pos, path)
            while not text.strip():
                text, pos = _line(blob, pos, path)
            words = text.split()
            if index == 0:
                if len(words) != 2 or words[0] != str(point):
                    raise RawError(f"{path}: point {point} starts with {text!r}")
                word = words[1]
            else:
                if len(words) != 1:
                    raise RawError(f"{path}: point {point} variable {index} reads {text!r}")
                word = words[0]
            parts = word.split(",")
            if len(parts) != width:
                raise RawError(f"{path}: point {point} variable {index} reads {word!r}")
            try:
                out[point, index * width:(index + 1) * width] = [float(p) for p in parts]
            except ValueError:
                raise RawError(f"{path}: point {point} variable {index} is not a number: {word!r}") from None
    return out, pos
