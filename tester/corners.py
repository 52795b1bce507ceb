"""Worst of corners, independent of the order in which the corners come.

worst(figures, direction) takes figures per corner, as a mapping or as
(corner, value) pairs, and a direction:

- "max": the highest value is the worst (noise, HD3 in dBc, power);
- "min": the lowest value is the worst (phase margin, output common mode);
- "abs": the value farthest from zero is the worst (cutoff error, offset).

Corners are ranked on (badness, corner name), so equal values go to the corner
whose name sorts first and the answer does not depend on the input's order.  A
NaN, a repeated corner or an empty input raises ValueError: a corner without a
figure is a failed corner, never a skipped one.
"""

from __future__ import annotations

import math
from collections.abc import Mapping

__all__ = ["worst", "DIRECTIONS"]

DIRECTIONS = ("max", "min", "abs")


def worst(figures, direction):
    """Return (corner, value) of the worst corner."""
    if direction not in DIRECTIONS:
        raise ValueError(f"direction must be one of {DIRECTIONS}, not {direction!r}")
    pairs = list(figures.items()) if isinstance(figures, Mapping) else list(figures)
    if not pairs:
        raise ValueError("worst: no corners given")
    seen = set()
    rows = []
    for item in pairs:
        try:
            name, value = item
        except (TypeError, ValueError):
            raise ValueError(f"worst: expected (corner, value), got {item!r}") from None
        name = str(name)
        if name in seen:
            raise ValueError(f"worst: corner {name!r} given twice")
        seen.add(name)
        try:
            v = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"worst: corner {name!r} has no number ({value!r})") from None
        if math.isnan(v):
            raise ValueError(f"worst: corner {name!r} has no figure (NaN)")
        badness = {"max": -v, "min": v, "abs": -abs(v)}[direction]
        rows.append((badness, name, v))
    rows.sort(key=lambda r: (r[0], r[1]))
    _, name, v = rows[0]
    return name, v
