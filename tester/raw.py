"""Read ngspice raw files, binary and ascii.

Reader choice: numpy on ngspice's own format, no third-party package.  The format
is small and fixed (ngspice's ``src/frontend/rawfile.c``): a text header per plot
(``Title:``, ``Date:``, ``Plotname:``, ``Flags:``, ``No. Variables:``, ``No. Points:``,
``Variables:`` and one line per vector), then either ``Binary:`` and the values as
little-endian float64, point after point (two float64 per value when the plot is
complex, the scale included), or ``Values:`` and one text line per value.  Several
plots follow one another in one file.  spicelib's reader also reads this, but it is
not installed here, it is built around LTspice (UTF-16 headers, float32 traces,
stepped runs) and it would be one more package that CI must install for some
eighty lines of parsing; more important, a tester must refuse a damaged file with
its own clear error, and owning the parser makes every refusal ours: a header that
is not ngspice's, a count that does not parse, a value that is not a number, and
fewer bytes or values than the header promises.  Extra bytes after the last plot
are refused too, since they mean a header was damaged.

Errors: ``MissingRawFile`` (no such file), ``GarbledRawFile`` (not a raw file, or
damaged) and ``TruncatedRawFile`` (a kind of garbled file: the data ends early).
All derive from ``RawFileError``.  Callers let these propagate and write no result.
"""

from __future__ import annotations

import os
from dataclasses import dataclass, field

import numpy as np

__all__ = [
    "RawFileError", "MissingRawFile", "GarbledRawFile", "TruncatedRawFile",
    "Plot", "read_raw", "find_plot",
]


class RawFileError(Exception):
    """Any failure to read an ngspice raw file."""


class MissingRawFile(RawFileError):
    """The raw file does not exist (the simulation wrote nothing)."""


class GarbledRawFile(RawFileError):
    """The file is not an ngspice raw file, or its content is damaged."""


class TruncatedRawFile(GarbledRawFile):
    """The file ends before all the values its header announces."""


@dataclass
class Plot:
    """One plot of a raw file: its header and its vectors by name.

    ``names`` keeps ngspice's order; the first vector is the scale (time,
    frequency, ...).  Vectors are float64 arrays, or complex128 when the plot is
    complex (``Flags: complex``); the scale of a complex plot is given as real.
    """

    title: str
    plotname: str
    flags: tuple
    names: list
    types: list
    data: dict = field(repr=False)

    @property
    def complex(self) -> bool:
        return "complex" in self.flags

    @property
    def scale(self) -> np.ndarray:
        return self.data[self.names[0]]

    def __contains__(self, name: str) -> bool:
        return self._key(name) is not None

    def __getitem__(self, name: str) -> np.ndarray:
        key = self._key(name)
        if key is None:
            raise KeyError(f"no vector {name!r} in plot {self.plotname!r}; "
                           f"it has {', '.join(self.names)}")
        return self.data[key]

    def _key(self, name: str):
        want = name.lower()
        for n in self.names:
            if n.lower() == want:
                return n
        # ngspice names a node vector v(x) in some plots and x in others
        for n in self.names:
            low = n.lower()
            if low == f"v({want})" or (want.startswith("v(") and want[2:-1] == low):
                return n
        return None


_HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables",
                "no. points", "command", "option", "dimensions", "offset")


def _garbled(path, why):
    return GarbledRawFile(f"{path}: garbled ngspice raw file: {why}")


def _read_line(buf: bytes, pos: int, path):
    end = buf.find(b"\n", pos)
    if end < 0:
        raise TruncatedRawFile(f"{path}: raw file ends inside its header")
    try:
        text = buf[pos:end].decode("ascii")
    except UnicodeDecodeError:
        raise _garbled(path, f"non-text bytes in the header at byte {pos}") from None
    return text.rstrip("\r"), end + 1


def _parse_header(buf: bytes, pos: int, path):
    """Parse one plot header from pos; return (header dict, vars, kind, pos after)."""
    head = {}
    variables = []
    while True:
        line, pos = _read_line(buf, pos, path)
        if not line.strip() and not head:
            continue
        low = line.strip().lower()
        if low in ("binary:", "values:"):
            return head, variables, low[:-1], pos
        if low == "variables:":
            try:
                nvar = int(head["no. variables"])
            except (KeyError, ValueError):
                raise _garbled(path, "'Variables:' before a valid 'No. Variables:'") from None
            for i in range(nvar):
                vline, pos = _read_line(buf, pos, path)
                parts = vline.split()
                if len(parts) < 3 or parts[0] != str(i):
                    raise _garbled(path, f"bad variable line {i}: {vline!r}")
                variables.append((parts[1], parts[2]))
            continue
        key, sep, value = line.partition(":")
        key = key.strip().lower()
        if not sep or key not in _HEADER_KEYS:
            raise _garbled(path, f"unexpected header line {line[:60]!r}")
        if not head and key != "title":
            raise _garbled(path, f"a plot must start with 'Title:', not {line[:60]!r}")
        head[key] = value.strip()


def _binary_values(buf, pos, npoints, nvar, cplx, path):
    width = 2 if cplx else 1
    count = npoints * nvar * width
    nbytes = count * 8
    if len(buf) - pos < nbytes:
        have = (len(buf) - pos) // (8 * width * max(nvar, 1))
        raise TruncatedRawFile(
            f"{path}: truncated ngspice raw file: {npoints} points announced, "
            f"data for {have} only")
    flat = np.frombuffer(buf, dtype="<f8", count=count, offset=pos).copy()
    if cplx:
        flat = flat[0::2] + 1j * flat[1::2]
    return flat.reshape(npoints, nvar), pos + nbytes


def _ascii_values(buf, pos, npoints, nvar, cplx, path):
    out = np.empty((npoints, nvar), dtype=complex if cplx else float)
    lines = buf[pos:].split(b"\n")
    used = 0  # lines consumed
    consumed_bytes = 0
    for p in range(npoints):
        for v in range(nvar):
            # the last element of the split holds what follows the final newline:
            # a value there is cut off (ngspice ends every value line with one)
            if used >= len(lines) - 1:
                raise TruncatedRawFile(
                    f"{path}: truncated ngspice raw file: {npoints} points announced, "
                    f"data ends in point {p}")
            raw_line = lines[used]
            consumed_bytes += len(raw_line) + 1
            used += 1
            try:
                parts = raw_line.decode("ascii").split()
            except UnicodeDecodeError:
                raise _garbled(path, f"non-text bytes in the values of point {p}") from None
            if v == 0:
                if len(parts) != 2 or parts[0] != str(p):
                    raise _garbled(path, f"point {p} expected, found {raw_line[:60]!r}")
                token = parts[1]
            else:
                if len(parts) != 1:
                    raise _garbled(path, f"value {v} of point {p}: {raw_line[:60]!r}")
                token = parts[0]
            try:
                if cplx:
                    re_s, im_s = token.split(",")
                    out[p, v] = complex(float(re_s), float(im_s))
                else:
                    out[p, v] = float(token)
            except ValueError:
                raise _garbled(path, f"value {v} of point {p} is not a number: "
                                     f"{token[:40]!r}") from None
    return out, pos + consumed_bytes


def read_raw(path) -> list:
    """Read every plot of an ngspice raw file (binary or ascii).

    Raises MissingRawFile, GarbledRawFile or TruncatedRawFile.
    """
    path = os.fspath(path)
    try:
        with open(path, "rb") as fh:
            buf = fh.read()
    except FileNotFoundError:
        raise MissingRawFile(f"{path}: raw file missing (the simulation wrote none)") from None
    except IsADirectoryError:
        raise MissingRawFile(f"{path}: is a folder, not a raw file") from None
    if not buf.strip():
        raise TruncatedRawFile(f"{path}: raw file is empty")
    plots = []
    pos = 0
    while pos < len(buf):
        if not buf[pos:].strip():
            break
        head, variables, kind, pos = _parse_header(buf, pos, path)
        for key in ("plotname", "flags", "no. variables", "no. points"):
            if key not in head:
                raise _garbled(path, f"header has no '{key}' line")
        try:
            nvar = int(head["no. variables"])
            npoints = int(head["no. points"])
        except ValueError:
            raise _garbled(path, "counts in the header are not integers") from None
        if nvar < 1 or npoints < 0 or len(variables) != nvar:
            raise _garbled(path, f"{nvar} variables announced, {len(variables)} listed")
        flags = tuple(head["flags"].lower().split())
        cplx = "complex" in flags
        if not cplx and "real" not in flags:
            raise _garbled(path, f"unknown flags {head['flags']!r}")
        reader = _binary_values if kind == "binary" else _ascii_values
        values, pos = reader(buf, pos, npoints, nvar, cplx, path)
        names = [n for n, _ in variables]
        if len(set(n.lower() for n in names)) != len(names):
            raise _garbled(path, "a vector name repeats")
        data = {}
        for i, name in enumerate(names):
            col = values[:, i]
            data[name] = col.real.copy() if (cplx and i == 0) else col
        plots.append(Plot(title=head.get("title", ""), plotname=head["plotname"],
                          flags=flags, names=names, types=[t for _, t in variables],
                          data=data))
    if not plots:
        raise _garbled(path, "no plot found")
    return plots


def find_plot(plots, plotname: str) -> Plot:
    """The one plot whose name starts with plotname (e.g. 'AC Analysis').

    Raises GarbledRawFile when there is none or more than one: a raw file without
    the analysis that the caller ran is as useless as a damaged one.
    """
    hits = [p for p in plots if p.plotname.lower().startswith(plotname.lower())]
    if len(hits) != 1:
        have = ", ".join(repr(p.plotname) for p in plots)
        raise GarbledRawFile(f"expected one {plotname!r} plot, found {len(hits)} (plots: {have})")
    return hits[0]
