"""Greenhouse partial-inductance sum over straight segments"""
import math

import numpy as np

MU0_OVER_4PI_H_PER_M = 1e-7
UM = 1e-6
GMD_SELF_RATIO = 0.2235   # geometric mean distance of a rectangle over (w + t)
PARALLEL_SINE = 1e-6
GAUSS_POINTS = 64


class InductanceError(ValueError):
    """Segments that give no inductance: empty, zero length, or a non-positive cross-section."""


def _check(segment):
    if segment.length_um <= 0:
        raise InductanceError(f"segment {segment.start} to {segment.end} has no length")
    if not (segment.width_um > 0 and segment.thickness_um > 0):
        raise InductanceError(f"segment {segment.start} to {segment.end} has width {segment.width_um} um and "
                              f"thickness {segment.thickness_um} um")


def bar_self_h(length_um, width_um, thickness_um):
    """Self-inductance of a straight rectangular bar: 2e-7 l [ln(2l/(w+t)) + 0.50049 + (w+t)/(3l)], in H."""
    if not (length_um > 0 and width_um > 0 and thickness_um > 0):
        raise InductanceError(f"a bar needs a positive length, width and thickness, not {length_um}, {width_um}, "
                              f"{thickness_um} um")
    l, wt = length_um * UM, (width_um + thickness_um) * UM
    return 2 * MU0_OVER_4PI_H_PER_M * l * (math.log(2 * l / wt) + 0.50049 + wt / (3 * l))


def _h(z, d):
    """Second antiderivative of 1/sqrt(z^2 + d^2)."""
    return z * math.asinh(z / d) - math.sqrt(z * z + d * d)


def parallel_filaments_h(a1, a2, b1, b2, distance_um):
    """Mutual inductance of two parallel filaments spanning [a1, a2] and [b1, b2] along one axis, distance apart
    (um); positive for currents in the same direction, in H."""
    d = distance_um * UM
    a1, a2, b1, b2 = (value * UM for value in (a1, a2, b1, b2))
    return MU0_OVER_4PI_H_PER_M * (_h(a2 - b1, d) - _h(a1 - b1, d) - _h(a2 - b2, d) + _h(a1 - b2, d))


def equal_tapes_gmd_um(distance_um, width_um):
    """Geometric mean distance of two equal side-by-side tapes (Greenhouse's series)."""
    ratio = distance_um / width_um
    if ratio < 1:
        return distance_um
    return distance_um * math.exp(-(1 / (12 * ratio ** 2) + 1 / (60 * ratio ** 4) + 1 / (168 * ratio ** 6)
                                    + 1 / (360 * ratio ** 8) + 1 / (660 * ratio ** 10)))


def _points(segment):
    start = np.array([*segment.start, segment.z_um], dtype=float)
    end = np.array([*segment.end, segment.z_um], dtype=float)
    return start, end


def _line_integral(points, start, direction, length):
    """Integral over t in [0, length] of 1 / |P - (start + t u)| for each point P (um), closed form."""
    offset = points - start
    along = offset @ direction
    rho2 = np.maximum(np.einsum("ij,ij->i", offset, offset) - along ** 2, 0.0)
    rho = np.sqrt(rho2)
    upper, lower = length - along, -along
    with np.errstate(divide="ignore", invalid="ignore"):
        general = np.arcsinh(upper / rho) - np.arcsinh(lower / rho)
        # a point on the line but off the segment
        on_line = np.log(np.abs(upper) / np.abs(lower)) * np.sign(upper)
    return np.where(rho > 1e-9, general, on_line)


def neumann_filaments_h(one, other, points=GAUSS_POINTS):
    """Mutual inductance of the centre filaments of two segments at any angle, by the Neumann integral: the inner
    integral in closed form, the outer by Gauss-Legendre, in H."""
    s1, e1 = _points(one)
    s2, e2 = _points(other)
    l1, l2 = np.linalg.norm(e1 - s1), np.linalg.norm(e2 - s2)
    u1, u2 = (e1 - s1) / l1, (e2 - s2) / l2
    cosine = float(u1 @ u2)
    if abs(cosine) < 1e-12:
        return 0.0
    nodes, weights = np.polynomial.legendre.leggauss(points)
    t = (nodes + 1) * l1 / 2
    inner = _line_integral(s1 + np.outer(t, u1), s2, u2, l2)
    return MU0_OVER_4PI_H_PER_M * cosine * float(weights @ inner) * l1 / 2 * UM


def mutual_h(one, other):
    """Partial mutual inductance of two segments: parallel ones in closed form at their geometric mean distance,
    others by the Neumann integral over their centre filaments; in H, signed by the current directions."""
    s1, e1 = _points(one)
    s2, e2 = _points(other)
    u1 = (e1 - s1) / np.linalg.norm(e1 - s1)
    u2 = (e2 - s2) / np.linalg.norm(e2 - s2)
    if np.linalg.norm(np.cross(u1, u2)) > PARALLEL_SINE:
        return neumann_filaments_h(one, other)
    sign = 1.0 if u1 @ u2 > 0 else -1.0
    a1, a2 = 0.0, float(np.linalg.norm(e1 - s1))
    b1, b2 = sorted((float((s2 - s1) @ u1), float((e2 - s1) @ u1)))
    across = (s2 - s1) - ((s2 - s1) @ u1) * u1
    distance_um = float(np.linalg.norm(across))
    if one.z_um == other.z_um and one.width_um == other.width_um:
        distance_um = equal_tapes_gmd_um(distance_um, one.width_um)
    floor_um = GMD_SELF_RATIO * (max(one.width_um, other.width_um) + max(one.thickness_um, other.thickness_um))
    return sign * parallel_filaments_h(a1, a2, b1, b2, max(distance_um, floor_um))


def inductance_h(segments):
    """Greenhouse sum: every segment's self-inductance plus the mutual inductance of every ordered pair, in H."""
    segments = list(segments)
    if not segments:
        raise InductanceError("no segments")
    for segment in segments:
        _check(segment)
    total = sum(bar_self_h(seg.length_um, seg.width_um, seg.thickness_um) for seg in segments)
    for i, one in enumerate(segments):
        for other in segments[i + 1:]:
            total += 2 * mutual_h(one, other)
    return total


def l_difference(one_h, other_h):
    """|one - other| over the smaller of the two, the same in either order."""
    for value in (one_h, other_h):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise InductanceError(f"inductance {value!r} H is not a positive number")
    return abs(one_h - other_h) / min(one_h, other_h)
