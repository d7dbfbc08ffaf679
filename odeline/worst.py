"""Worst figure over several cells"""
import math


class FigureError(ValueError):
    """Figures from which no worst can be told."""


def greatest(figures):
    """(value, name) of the greatest of {name: value}; on a tie, the first name given."""
    if not figures:
        raise FigureError("no figure to pick the greatest from")
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise FigureError(f"{name} is not a finite number: {value!r}")
    name = max(figures, key=lambda key: figures[key])
    return figures[name], name


def ratio_farthest_from_one(pairs):
    """The drawn-to-bare ratio farthest from 1 over the cells, and its cell; on a tie, the first cell given.

    pairs: {cell: (drawn, bare)}, both positive, in one unit.
    """
    if not pairs:
        raise FigureError("no cells to take the worst ratio over")
    worst_ratio, worst_cell = None, None
    for cell, values in pairs.items():
        try:
            drawn, bare = (float(value) for value in values)
        except (TypeError, ValueError):
            raise FigureError(f"{cell}: expected (drawn, bare), got {values!r}") from None
        for what, value in (("drawn", drawn), ("bare", bare)):
            if not (math.isfinite(value) and value > 0):
                raise FigureError(f"{cell}: the {what} value is {value!r}, not a positive number")
        ratio = drawn / bare
        if worst_ratio is None or abs(ratio - 1) > abs(worst_ratio - 1):
            worst_ratio, worst_cell = ratio, cell
    return worst_ratio, worst_cell
