"""Hand R and C of a straight line"""
import math

from odeline import stack, tech

EPS0_F_PER_UM = stack.EPS0_F_PER_M * 1e-6
# Single line over a plane (Sakurai and Tamaru, "Simple Formulas for Two- and Three-Dimensional
# Capacitances"): C/eps = 1.15 w/h + 2.80 (t/h)^0.222 per length, the fringe term for both edges
SAKURAI_AREA = 1.15
SAKURAI_FRINGE = 2.80
SAKURAI_EXPONENT = 0.222


def _size(label, value_um):
    if not (isinstance(value_um, (int, float)) and math.isfinite(value_um) and value_um > 0):
        raise ValueError(f"{label} must be a length above 0 um, not {value_um!r}")
    return float(value_um)


def _conductor(layer, path):
    conductors, dielectrics = stack.read_stack(path)
    if layer not in conductors:
        raise tech.KitError(f"the stack has no conductor {layer}")
    return conductors, dielectrics


def line_r_ohm(layer, length_um, width_um, path=None):
    """Sheet resistance of the layer from the stack file times the squares of the line."""
    length_um, width_um = _size("length", length_um), _size("width", width_um)
    conductors, _ = _conductor(layer, path)
    return conductors[layer]["rpsq_ohm"] * length_um / width_um


def line_c_f(layer, length_um, width_um, path=None):
    """C of a lone line to the substrate: Sakurai and Tamaru's area and fringe terms.

    Take the height from the substrate to the line's bottom and the series permittivity of the
    dielectrics in it; no lower metal. Add the fringe of one edge over both ends' widths.
    """
    length_um, width_um = _size("length", length_um), _size("width", width_um)
    conductors, dielectrics = _conductor(layer, path)
    height_um, er = stack.gap(conductors, dielectrics, None, layer)
    thickness_um = conductors[layer]["t_um"]
    area_f = er * EPS0_F_PER_UM * SAKURAI_AREA * width_um * length_um / height_um
    fringe_per_edge_f_per_um = er * EPS0_F_PER_UM * SAKURAI_FRINGE / 2 * (thickness_um / height_um) ** SAKURAI_EXPONENT
    return area_f + fringe_per_edge_f_per_um * 2 * (length_um + width_um)


def within(found, expected, tolerance):
    """True when found lies within the relative tolerance of expected; a missing or bad figure fails."""
    for label, value in (("found", found), ("expected", expected)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ValueError(f"the {label} figure is not a number: {value!r}")
    if not expected > 0:
        raise ValueError(f"the expected figure must be above 0, not {expected!r}")
    return abs(found / expected - 1) <= tolerance


def within_factor(found, expected, factor):
    """True when found lies between expected / factor and expected * factor; a missing or bad figure fails."""
    for label, value in (("found", found), ("expected", expected)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"the {label} figure must be a number above 0, not {value!r}")
    if not factor > 1:
        raise ValueError(f"the factor must be above 1, not {factor!r}")
    return expected / factor <= found <= expected * factor
