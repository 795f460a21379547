"""Picking the worst of several values: the least for a figure with a lower limit, the greatest for one with an
upper limit, with where it was found. Every pick of drsar.system's reports and checks goes through here (a test
gives it unequal inputs in both orders)."""
from __future__ import annotations

import numpy as np

from ..errors import DrsarError


def pick(values: list[tuple[float, dict]], end: str) -> tuple[float, dict]:
    """The least (end 'min') or greatest (end 'max') value with its key; the first one on a tie."""
    if not values:
        raise DrsarError("no values to pick from")
    if end not in ("min", "max"):
        raise DrsarError(f"unknown end {end!r}")
    best = values[0]
    for v in values[1:]:
        if (v[0] < best[0]) if end == "min" else (v[0] > best[0]):
            best = v
    return best


def distribution(values: list[tuple[float, dict]], worse: str) -> dict:
    """min, p5, median, max of the values, and where the worse end lies."""
    x = np.array([v for v, _ in values], dtype=float)
    w = pick(values, worse)
    return {"n": int(x.size), "min": float(x.min()), "p5": float(np.percentile(x, 5)),
            "median": float(np.median(x)), "max": float(x.max()), "worse": worse, "worst": w[0], "worst_at": w[1]}
