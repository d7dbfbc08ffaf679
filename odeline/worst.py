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


def _ratios(pairs, error):
    """[(cell, drawn over bare)] of {cell: (drawn, bare)}, both positive, in one unit."""
    if not pairs:
        raise error("no cells to take the ratio over")
    ratios = []
    for cell, values in pairs.items():
        try:
            drawn, bare = (float(value) for value in values)
        except (TypeError, ValueError):
            raise error(f"{cell}: expected (drawn, bare), got {values!r}") from None
        for what, value in (("drawn", drawn), ("bare", bare)):
            if not (math.isfinite(value) and value > 0):
                raise error(f"{cell}: the {what} value is {value!r}, not a positive number")
        ratios.append((cell, drawn / bare))
    return ratios


def least_ratio(pairs, error=FigureError):
    """The least drawn-to-bare ratio over the cells, and its cell; on a tie, the first cell given."""
    cell, ratio = min(_ratios(pairs, error), key=lambda item: item[1])
    return ratio, cell


def ratio_farthest_from_one(pairs, error=FigureError):
    """The drawn-to-bare ratio farthest from 1 over the cells, and its cell; on a tie, the first cell given."""
    cell, ratio = max(_ratios(pairs, error), key=lambda item: abs(item[1] - 1))
    return ratio, cell
