"""Capacitance figures of the cmim bench."""
import math
from pathlib import Path

from odeline.worst import FigureError, ratio_farthest_from_one
from odeline.wrdata import read_wrdata

FILE = "cmim_ac.txt"
AT_HZ = 1e9
FREQ_MATCH_REL = 1e-6

# cell -> tag of its printed figures and of the deck's sources VP<tag>, VM<tag> (drawn) and VPB<tag> (bare)
CELLS = {
    "cmim_w18p2_l18p2_r1_c1": "cc",
    "cmim_w28p8_l28p8_r2_c2": "block",
    "cmim_w40p8_l40p8_r2_c2": "decap",
}


class CapacitanceError(FigureError):
    """An input from which no capacitance or ratio can be told."""


def sources(tag):
    """Top plate and driving source of the drawn cell, top plate source of the bare device, as wrdata names them."""
    return f"i(vp{tag})", f"i(vm{tag})", f"i(vpb{tag})"


def point_index(freq_hz, at_hz):
    """Index of the sweep point at at_hz; a sweep without that point fails."""
    for index, value in enumerate(freq_hz):
        if abs(value - at_hz) <= FREQ_MATCH_REL * at_hz:
            return index
    raise CapacitanceError(f"the sweep has no point at {at_hz:.6g} Hz "
                           f"({len(freq_hz)} points, {min(freq_hz):.4g} to {max(freq_hz):.4g} Hz)")


def capacitance_f(current_a, freq_hz):
    """C = Im(I)/omega of the current through a capacitor driven by 1 V AC; it must be positive."""
    if not (math.isfinite(freq_hz) and freq_hz > 0):
        raise CapacitanceError(f"frequency {freq_hz!r} Hz is not a positive number")
    value_f = complex(current_a).imag / (2 * math.pi * freq_hz)
    if not (math.isfinite(value_f) and value_f > 0):
        raise CapacitanceError(f"capacitance {value_f!r} F from current {current_a!r} A is not a positive number "
                               "(a source the wrong way round, or no capacitor)")
    return value_f


def figures(folder):
    """(figures, note) from the bench's wrdata file in folder.

    c_ratio is the ratio farthest from 1 (the row cmim_c_ratio holds it to a min and a max);
    c_<tag>_bottom_shunt_pf, the drawn bottom plate's C to substrate, is informational.
    """
    names = [name for tag in CELLS.values() for name in sources(tag)]
    freq_hz, vectors = read_wrdata(Path(folder) / FILE, names)
    index = point_index(freq_hz, AT_HZ)
    at_hz = freq_hz[index]
    result, pairs = [], {}
    for cell, tag in CELLS.items():
        top, drive, bare_top = sources(tag)
        try:
            c_drawn_f = capacitance_f(vectors[top][index], at_hz)
            c_bare_f = capacitance_f(vectors[bare_top][index], at_hz)
            # Take the driving source's current with its sign turned: it flows out of the + terminal
            c_driven_f = capacitance_f(-vectors[drive][index], at_hz)
        except CapacitanceError as error:
            raise CapacitanceError(f"{cell}: {error}") from None
        pairs[cell] = (c_drawn_f, c_bare_f)
        result += [(f"c_{tag}_drawn_pf", c_drawn_f * 1e12), (f"c_{tag}_bare_pf", c_bare_f * 1e12),
                   (f"c_{tag}_ratio", c_drawn_f / c_bare_f),
                   (f"c_{tag}_bottom_shunt_pf", (c_driven_f - c_drawn_f) * 1e12)]
    ratio, cell = ratio_farthest_from_one(pairs)
    ratios = [c_drawn_f / c_bare_f for c_drawn_f, c_bare_f in pairs.values()]
    result += [("c_ratio", ratio), ("c_ratio_min", min(ratios)), ("c_ratio_max", max(ratios))]
    return result, f"capacitance at {at_hz / 1e9:.4g} GHz; ratio farthest from 1 from {cell}"
