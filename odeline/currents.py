"""Drain current figures of the pair and mirror benches"""
import math

from odeline.worst import FigureError


class CurrentError(FigureError):
    """Currents from which no figure can be told."""


def _checked(name, value_a):
    if not isinstance(value_a, (int, float)) or isinstance(value_a, bool) or not math.isfinite(value_a):
        raise CurrentError(f"{name} is not a finite number: {value_a!r}")
    if value_a == 0:
        raise CurrentError(f"{name} is zero: the device carries no current")
    return float(value_a)


def _same_sense(name_a, a, name_b, b):
    if (a > 0) != (b > 0):
        raise CurrentError(f"{name_a} ({a:g} A) and {name_b} ({b:g} A) flow in opposite senses")


def imbalance_pct(left_a, right_a):
    """|left - right| over the mean of their magnitudes, in %."""
    left_a, right_a = _checked("left current", left_a), _checked("right current", right_a)
    _same_sense("left current", left_a, "right current", right_a)
    return 100 * abs(left_a - right_a) / ((abs(left_a) + abs(right_a)) / 2)


def layout_error_pct(drawn_a, bare_a):
    """|drawn over bare - 1|, in %."""
    drawn_a, bare_a = _checked("drawn current", drawn_a), _checked("bare current", bare_a)
    _same_sense("drawn current", drawn_a, "bare current", bare_a)
    return 100 * abs(drawn_a / bare_a - 1)


def single_point(scale, vectors, path):
    """{name: value} of a sweep that holds exactly one point."""
    if len(scale) != 1:
        raise CurrentError(f"{path}: {len(scale)} points where the deck sweeps one")
    return {name: values[0] for name, values in vectors.items()}
