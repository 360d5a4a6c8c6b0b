"""Worst corner of a figure."""

import math


def worst(figures, larger_is_worse=True):
    """(corner, value) of the worst finite figure; ties keep the first corner."""
    if not figures:
        raise ValueError("no corner to choose from")
    chosen = None
    for corner, value in figures.items():
        if value is None or not math.isfinite(value):
            raise ValueError(f"corner {corner} has no finite value")
        if chosen is None or (value > chosen[1] if larger_is_worse else value < chosen[1]):
            chosen = (corner, value)
    return chosen
