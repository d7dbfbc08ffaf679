"""Filament calculation of series R and L"""
import math
from dataclasses import dataclass

import numpy as np

from odeline import stack as kit_stack
from odeline import tech
from odeline.extract import greenhouse
from odeline.extract.segments import spiral_segments

ACROSS_WIDTH = 12
ACROSS_THICKNESS = 6
GAUSS_POINTS = 16
PARALLEL_SINE = 1e-6
# Floor the distance of collinear filaments: their log terms cancel, the floor only avoids 0/0
COLLINEAR_FLOOR_UM = 1e-6
MU0_OVER_4PI_H_PER_UM = 1e-7 * 1e-6


class FilamentError(ValueError):
    """A conductor or a filament count that gives no filaments."""


@dataclass(frozen=True)
class Filaments:
    """Straight filaments (um): start points and unit directions (n x 3), lengths, cross-sections, resistances,
    and the index of the segment each belongs to."""
    start: np.ndarray
    direction: np.ndarray
    length_um: np.ndarray
    width_um: np.ndarray
    thickness_um: np.ndarray
    r_ohm: np.ndarray
    group: np.ndarray

    def __len__(self):
        return len(self.length_um)

    def subset(self, keep):
        return Filaments(*(getattr(self, name)[keep] for name in self.__dataclass_fields__))


def _count(value, label):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise FilamentError(f"{label} is {value!r}: it must be a whole number of 1 or more")
    return int(value)


def _positive(value, label):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
        raise FilamentError(f"{label} is {value!r}, not a positive number")
    return float(value)


def conductor_values(layer, stack_path=None):
    """(bottom height um, thickness um, sheet resistance ohm) of one conductor of the kit's stack file."""
    conductors, _ = kit_stack.read_stack(stack_path)
    if layer not in conductors:
        raise tech.KitError(f"the stack has no conductor {layer}")
    entry = conductors[layer]
    if not (entry["t_um"] > 0 and entry["rpsq_ohm"] > 0):
        raise tech.KitError(f"the stack's {layer} has thickness {entry['t_um']} um and RPSQ {entry['rpsq_ohm']}")
    return entry["z_um"], entry["t_um"], entry["rpsq_ohm"]


def split_bar(start, end, z_um, width_um, thickness_um, rpsq_ohm, across_width=ACROSS_WIDTH,
              across_thickness=ACROSS_THICKNESS, group=0):
    """Filaments of one straight bar in x and y, its centre line from start to end (x, y um) at height z_um."""
    across_width = _count(across_width, "the filament count across the width")
    across_thickness = _count(across_thickness, "the filament count across the thickness")
    width_um = _positive(width_um, "the bar width (um)")
    thickness_um = _positive(thickness_um, "the bar thickness (um)")
    rpsq_ohm = _positive(rpsq_ohm, "the sheet resistance (ohm)")
    start = np.array([start[0], start[1], z_um], dtype=float)
    end = np.array([end[0], end[1], z_um], dtype=float)
    length_um = float(np.linalg.norm(end - start))
    if not length_um > 0:
        raise FilamentError(f"the bar from {tuple(start)} to {tuple(end)} has no length")
    direction = (end - start) / length_um
    sideways = np.array([-direction[1], direction[0], 0.0])
    # Place filament centres on a grid across width and thickness
    piece_w_um, piece_t_um = width_um / across_width, thickness_um / across_thickness
    offsets_w = (np.arange(across_width) + 0.5) * piece_w_um - width_um / 2
    offsets_t = (np.arange(across_thickness) + 0.5) * piece_t_um - thickness_um / 2
    grid_w, grid_t = (values.ravel() for values in np.meshgrid(offsets_w, offsets_t, indexing="ij"))
    count = len(grid_w)
    starts = start + np.outer(grid_w, sideways) + np.outer(grid_t, [0.0, 0.0, 1.0])
    # Take the bulk resistivity as RPSQ times the bar thickness
    r_ohm = rpsq_ohm * thickness_um * length_um / (piece_w_um * piece_t_um)
    return Filaments(starts, np.tile(direction, (count, 1)), np.full(count, length_um), np.full(count, piece_w_um),
                     np.full(count, piece_t_um), np.full(count, r_ohm), np.full(count, group, dtype=int))


def join(parts):
    return Filaments(*(np.concatenate([getattr(part, name) for part in parts]) for name in Filaments.__dataclass_fields__))


def _parallel_term(z, d):
    return z * np.arcsinh(z / d) - np.sqrt(z * z + d * d)


def _parallel_h(filaments, rows, columns):
    """Mutual inductance of parallel or antiparallel filament pairs, closed form at the centre distance."""
    u = filaments.direction[rows]
    sign = np.sign(np.einsum("ij,ij->i", u, filaments.direction[columns]))
    offset = filaments.start[columns] - filaments.start[rows]
    along = np.einsum("ij,ij->i", offset, u)
    across = np.sqrt(np.maximum(np.einsum("ij,ij->i", offset, offset) - along ** 2, 0.0))
    d = np.maximum(across, COLLINEAR_FLOOR_UM)
    other_end = along + sign * filaments.length_um[columns]
    b1, b2 = np.minimum(along, other_end), np.maximum(along, other_end)
    a2 = filaments.length_um[rows]
    total = (_parallel_term(a2 - b1, d) - _parallel_term(-b1, d) - _parallel_term(a2 - b2, d)
             + _parallel_term(-b2, d))
    return MU0_OVER_4PI_H_PER_UM * sign * total


def _inner_integral(points, start, direction, length_um):
    """Integral along a straight filament of 1 / distance to each point, closed form; arrays broadcast."""
    offset = points - start
    along = np.sum(offset * direction, axis=-1)
    rho = np.sqrt(np.maximum(np.sum(offset * offset, axis=-1) - along ** 2, 0.0))
    # Keep rho off zero where two filaments of one corner cross; the log singularity is integrable
    rho = np.maximum(rho, COLLINEAR_FLOOR_UM)
    return np.arcsinh((length_um - along) / rho) - np.arcsinh(-along / rho)


def _skew_block_h(filaments, rows, columns, points=GAUSS_POINTS):
    """Mutual inductance of every filament in rows with every one in columns, all rows sharing one direction
    and all columns another, by the Neumann integral: inner in closed form, outer by Gauss-Legendre."""
    u_row, u_column = filaments.direction[rows[0]], filaments.direction[columns[0]]
    cosine = float(u_row @ u_column)
    if abs(cosine) < 1e-12:
        return np.zeros((len(rows), len(columns)))
    nodes, weights = np.polynomial.legendre.leggauss(points)
    half = filaments.length_um[rows] / 2
    # Sample each row filament at the Gauss nodes: shape (rows, nodes, 3)
    samples = filaments.start[rows][:, None, :] + ((nodes + 1)[None, :] * half[:, None])[..., None] * u_row
    inner = _inner_integral(samples[:, :, None, :], filaments.start[columns][None, None, :, :], u_column,
                            filaments.length_um[columns][None, None, :])
    return MU0_OVER_4PI_H_PER_UM * cosine * np.einsum("k,rkc->rc", weights, inner) * half[:, None]


def inductance_matrix_h(filaments):
    """Partial inductance matrix (H): bar self inductance on the diagonal, mutual terms off it."""
    count = len(filaments)
    matrix = np.zeros((count, count))
    groups = [np.flatnonzero(filaments.group == label) for label in np.unique(filaments.group)]
    for i, rows in enumerate(groups):
        for columns in groups[i:]:
            cross = np.cross(filaments.direction[rows[0]], filaments.direction[columns[0]])
            if np.linalg.norm(cross) > PARALLEL_SINE:
                block = _skew_block_h(filaments, rows, columns)
            else:
                grid_r, grid_c = np.meshgrid(rows, columns, indexing="ij")
                block = _parallel_h(filaments, grid_r.ravel(), grid_c.ravel()).reshape(grid_r.shape)
            matrix[np.ix_(rows, columns)] = block
            matrix[np.ix_(columns, rows)] = block.T
    for index in range(count):
        matrix[index, index] = greenhouse.bar_self_h(filaments.length_um[index], filaments.width_um[index],
                                                     filaments.thickness_um[index])
    return matrix


def _frequencies(f_hz):
    values = np.atleast_1d(np.asarray(f_hz, dtype=float))
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise FilamentError(f"frequencies {f_hz!r} Hz are not all positive numbers")
    return values


def series_r_l(filaments, f_hz, inductance_h=None):
    """(R ohm, L H) arrays over f_hz of the segments in series, each segment's filaments in parallel."""
    frequencies = _frequencies(f_hz)
    if len(filaments) == 0:
        raise FilamentError("no filaments")
    if inductance_h is None:
        inductance_h = inductance_matrix_h(filaments)
    labels = np.unique(filaments.group)
    # Connect each filament to its segment: one voltage per segment, currents summing to the series current
    incidence = (filaments.group[:, None] == labels[None, :]).astype(float)
    resistance = np.diag(filaments.r_ohm)
    r_ohm, l_h = [], []
    for f in frequencies:
        omega = 2 * math.pi * f
        admittance = incidence.T @ np.linalg.solve(resistance + 1j * omega * inductance_h, incidence)
        segment_volts = np.linalg.solve(admittance, np.ones(len(labels)))
        z_ohm = segment_volts.sum()
        r_ohm.append(z_ohm.real)
        l_h.append(z_ohm.imag / omega)
    return np.array(r_ohm), np.array(l_h)


def bar_r_l(length_um, width_um, thickness_um, rpsq_ohm, f_hz, across_width=ACROSS_WIDTH,
            across_thickness=ACROSS_THICKNESS):
    """(R ohm, L H) over f_hz of one straight bar."""
    length_um = _positive(length_um, "the bar length (um)")
    filaments = split_bar((0.0, 0.0), (length_um, 0.0), 0.0, width_um, thickness_um, rpsq_ohm, across_width,
                          across_thickness)
    return series_r_l(filaments, f_hz)


def spiral_filaments(source, across_width=ACROSS_WIDTH, across_thickness=ACROSS_THICKNESS, stack_path=None):
    """Filaments of every segment of a drawn spiral, each layer's height, thickness and RPSQ from the stack."""
    segments = spiral_segments(source)
    values = {layer: conductor_values(layer, stack_path) for layer in {segment.layer for segment in segments}}
    parts = []
    for index, segment in enumerate(segments):
        bottom_um, thickness_um, rpsq_ohm = values[segment.layer]
        parts.append(split_bar(segment.start, segment.end, bottom_um + thickness_um / 2, segment.width_um,
                               thickness_um, rpsq_ohm, across_width, across_thickness, group=index))
    return join(parts)


def spiral_r_l(source, f_hz, across_width=ACROSS_WIDTH, across_thickness=ACROSS_THICKNESS, stack_path=None):
    """(R ohm, L H) over f_hz of a drawn spiral (a Cell or a GDS path) from its first port to its second."""
    frequencies = _frequencies(f_hz)
    return series_r_l(spiral_filaments(source, across_width, across_thickness, stack_path), frequencies)
