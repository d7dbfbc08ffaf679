"""Field-solved capacitance of TopMetal2 traces"""
import argparse
import math
import sys
import time
from dataclasses import dataclass

import numpy as np
from scipy.sparse.linalg import splu
from skfem import Basis, BilinearForm, ElementTriP1, MeshTri, asm
from skfem.helpers import dot, grad

from odeline import stack as kit_stack
from odeline import tech

TRACE_LAYER = "TopMetal2"
# Place the box sides and top this many trace-top heights from the traces: the solved C of the
# kit's TopMetal2 lines moves by under 0.1 % when the margin doubles
BOX_MARGIN_HEIGHTS = 20.0
# Grade the grid as 1/(distance + core) around trace edges; core is this share of the smallest
# of w, t, s and h
CORE_SHARE = 0.1
# Sample each segment this finely when placing the graded nodes
SAMPLES_PER_SEGMENT = 400
DEFAULT_CELLS = 200
AIR_ER = 1.0
# Take the silicon under the oxide, top down (thickness um, conductivity S/m, er), from the stack of
# IHP Open PDK, openEMS example for SG13G2 (stack of the 2 nH octagon test case), its back side at
# ground: the kit's files here give no substrate data
VENDOR_SILICON = ((3.75, 5.0, 11.9), (280.0, 2.0, 11.9))
# Place the lossy solve's sides this many silicon depths from the outer trace edges: the field
# spreads about one depth aside. The solved admittance moves by 0.01 % when they go twice as far,
# by 3 % at one depth
LOSSY_SIDE_DEPTHS = 4.0


class FieldError(ValueError):
    pass


@dataclass(frozen=True)
class Section:
    """A trace level over a ground plane at z = 0: dielectrics [(z_lo_um, z_hi_um, er)] bottom up."""
    z_um: float
    t_um: float
    dielectrics: tuple

    def __post_init__(self):
        for label in ("z_um", "t_um"):
            value = getattr(self, label)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise FieldError(f"section {label} is {value!r}, not a positive number")
        if not self.dielectrics:
            raise FieldError("section has no dielectric")
        bottom_um = 0.0
        for lo, hi, er in self.dielectrics:
            if not (math.isfinite(er) and er > 0):
                raise FieldError(f"dielectric {lo}..{hi} um has a bad er {er!r}")
            if abs(lo - bottom_um) > 1e-9 or not hi > lo:
                raise FieldError(f"dielectric {lo}..{hi} um does not follow the one ending at {bottom_um} um")
            bottom_um = hi

    def er_at(self, z_um):
        """Relative permittivity at heights z_um; air above the last dielectric."""
        tops = np.array([hi for _, hi, _ in self.dielectrics])
        values = np.array([er for _, _, er in self.dielectrics] + [AIR_ER])
        return values[np.searchsorted(tops, z_um, side="right")]

    def interfaces_um(self):
        return sorted({hi for _, hi, _ in self.dielectrics})


@dataclass(frozen=True)
class Substrate:
    """Silicon under a section's z = 0, top down: layers [(thickness_um, sigma_s_per_m, er)], back side at ground."""
    layers: tuple

    def __post_init__(self):
        if not self.layers:
            raise FieldError("substrate has no layer")
        for layer in self.layers:
            if len(layer) != 3:
                raise FieldError(f"substrate layer {layer!r} is not (thickness um, conductivity S/m, er)")
            thickness_um, sigma, er = layer
            for label, value, least in (("thickness", thickness_um, 0.0), ("er", er, 0.0)):
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                        or not value > least:
                    raise FieldError(f"substrate layer {layer!r} has a bad {label} {value!r}")
            if isinstance(sigma, bool) or not isinstance(sigma, (int, float)) or not math.isfinite(sigma) \
                    or sigma < 0:
                raise FieldError(f"substrate layer {layer!r} has a bad conductivity {sigma!r}")

    @property
    def depth_um(self):
        return sum(layer[0] for layer in self.layers)

    def bounds_um(self):
        """[(z_lo_um, z_hi_um, sigma_s_per_m, er)] top down, z below 0."""
        rows, top_um = [], 0.0
        for thickness_um, sigma, er in self.layers:
            rows.append((top_um - thickness_um, top_um, float(sigma), float(er)))
            top_um -= thickness_um
        return rows


def vendor_substrate():
    return Substrate(VENDOR_SILICON)


@dataclass(frozen=True)
class LossyResult:
    """Admittance per length (S/m) of each trace to the grounded back side, the traces driven together."""
    f_hz: np.ndarray
    admittance_s_per_m: np.ndarray
    cells: int
    nodes: int
    seconds: float

    @property
    def c_f_per_m(self):
        """Im Y / omega: the C per length that the admittance shows at each frequency."""
        return self.admittance_s_per_m.imag / (2 * math.pi * self.f_hz)


@dataclass(frozen=True)
class Result:
    """Per-length C (F/m): maxwell is the Maxwell matrix, ground[i] the C of trace i to ground."""
    maxwell_f_per_m: np.ndarray
    cells: int
    nodes: int
    seconds: float

    @property
    def ground_f_per_m(self):
        return self.maxwell_f_per_m.sum(axis=1)

    @property
    def together_f_per_m(self):
        """C of each trace to ground with every trace driven together: the Maxwell matrix's sum over the count."""
        return float(self.maxwell_f_per_m.sum()) / len(self.maxwell_f_per_m)

    @property
    def mutual_f_per_m(self):
        """C between trace 0 and trace 1 (zero for one trace)."""
        if len(self.maxwell_f_per_m) < 2:
            return 0.0
        return -float(self.maxwell_f_per_m[0, 1])


def kit_section(path=None, conductor=TRACE_LAYER):
    """Section of a kit conductor from the stack file (the kit's unless path is given)."""
    conductors, dielectrics = kit_stack.read_stack(path)
    if conductor not in conductors:
        raise tech.KitError(f"the stack has no conductor {conductor}")
    layer = conductors[conductor]
    return Section(layer["z_um"], layer["t_um"], tuple(dielectrics))


def _graded_axis(start_um, stop_um, breaks_um, features_um, core_um, cells):
    """Nodes from start to stop on every break, graded as 1/(distance to a feature + core)."""
    breaks = sorted({start_um, stop_um, *(b for b in breaks_um if start_um < b < stop_um)})
    features = np.array(sorted(features_um))

    def density(x):
        distance = np.min(np.abs(x[:, None] - features[None, :]), axis=1)
        return 1.0 / (distance + core_um)

    # Weigh each segment by its integral of the density; sample the ends finely
    u = (1 - np.cos(np.linspace(0, math.pi, SAMPLES_PER_SEGMENT))) / 2
    samples, weights = [], []
    for lo, hi in zip(breaks[:-1], breaks[1:]):
        x = lo + (hi - lo) * u
        cumulative = np.concatenate([[0.0], np.cumsum(np.diff(x) * (density(x)[:-1] + density(x)[1:]) / 2)])
        samples.append((x, cumulative))
        weights.append(cumulative[-1])
    segments = len(weights)
    if cells < segments:
        raise FieldError(f"mesh count {cells} is below the {segments} segments of one axis")
    # Give every segment one interval, share the rest by weight
    counts = np.ones(segments, dtype=int)
    share = (cells - segments) * np.array(weights) / sum(weights)
    counts += np.floor(share).astype(int)
    for index in np.argsort(share - np.floor(share))[::-1][:cells - counts.sum()]:
        counts[index] += 1
    nodes = [breaks[0]]
    for (x, cumulative), count in zip(samples, counts):
        targets = np.linspace(0, cumulative[-1], count + 1)[1:]
        nodes.extend(np.interp(targets, cumulative, x))
        nodes[-1] = x[-1]
    return np.array(nodes)


def solve(section, w_um, s_um=None, cells=DEFAULT_CELLS, turns=None):
    """Per-length C of one trace of width w, or of `turns` (two unless given) at spacing s, over the ground plane."""
    if isinstance(cells, bool) or not isinstance(cells, (int, np.integer)) or cells < 1:
        raise FieldError(f"mesh count {cells!r} is not a whole number of 1 or more")
    for label, value in (("width", w_um), ("spacing", s_um)):
        if value is None and label == "spacing":
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise FieldError(f"trace {label} {value!r} um is not a positive number")
    if turns is not None and (isinstance(turns, bool) or not isinstance(turns, (int, np.integer)) or turns < 2
                              or s_um is None):
        raise FieldError(f"trace count {turns!r} is not a whole number of 2 or more with a spacing")
    started = time.perf_counter()
    bottom_um, top_um = section.z_um, section.z_um + section.t_um
    # Centre the traces on x = 0
    if s_um is None:
        traces = [(-w_um / 2, w_um / 2)]
        core_um = CORE_SHARE * min(w_um, section.t_um, bottom_um)
    else:
        count, pitch_um = (2 if turns is None else int(turns)), w_um + s_um
        first_um = -(count * pitch_um - s_um) / 2
        traces = [(first_um + k * pitch_um, first_um + k * pitch_um + w_um) for k in range(count)]
        core_um = CORE_SHARE * min(w_um, s_um, section.t_um, bottom_um)
    edges_um = [x for trace in traces for x in trace]
    margin_um = BOX_MARGIN_HEIGHTS * top_um
    half_width_um = max(edges_um) + margin_um
    box_top_um = top_um + margin_um
    x = _graded_axis(-half_width_um, half_width_um, edges_um, edges_um, core_um, cells)
    heights = [z for z in section.interfaces_um() if z < box_top_um] + [bottom_um, top_um]
    y = _graded_axis(0.0, box_top_um, heights, [0.0, bottom_um, top_um], core_um, cells)
    mesh = MeshTri.init_tensor(x, y)
    basis = Basis(mesh, ElementTriP1())

    @BilinearForm
    def laplace(u, v, w):
        return section.er_at(w.x[1]) * dot(grad(u), grad(v))

    stiffness = asm(laplace, basis).tocsr()
    # Fix the ground plane and every node on or inside a trace
    px, py = mesh.p
    tolerance_um = 1e-9 * box_top_um
    ground = np.abs(py) <= tolerance_um
    on_trace = [(px >= lo - tolerance_um) & (px <= hi + tolerance_um) & (py >= bottom_um - tolerance_um)
                & (py <= top_um + tolerance_um) for lo, hi in traces]
    fixed = ground | np.logical_or.reduce(on_trace)
    free = np.flatnonzero(~fixed)
    factor = splu(stiffness[free][:, free].tocsc())
    potentials = []
    for driven in on_trace:
        phi = driven.astype(float)
        phi[free] = factor.solve(-(stiffness[free] @ phi))
        potentials.append(phi)
    # Take C = 2 W / V^2 from the energy; um cancel in the 2-D integral
    eps0 = kit_stack.EPS0_F_PER_M
    maxwell = np.array([[eps0 * (a @ (stiffness @ b)) for b in potentials] for a in potentials])
    return Result(maxwell_f_per_m=(maxwell + maxwell.T) / 2, cells=cells, nodes=mesh.p.shape[1],
                  seconds=time.perf_counter() - started)


def _check_count(cells):
    if isinstance(cells, bool) or not isinstance(cells, (int, np.integer)) or cells < 1:
        raise FieldError(f"mesh count {cells!r} is not a whole number of 1 or more")


def _check_length(label, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise FieldError(f"{label} {value!r} um is not a positive number")


def solve_lossy(section, substrate, w_um, f_hz, turns=1, s_um=None, cells=DEFAULT_CELLS, side_um=None):
    """Admittance per length of `turns` traces of width w at spacing s, driven together, over the
    substrate to its grounded back side; sigma + j omega eps in every layer, solved at each f_hz."""
    _check_count(cells)
    if isinstance(turns, bool) or not isinstance(turns, (int, np.integer)) or turns < 1:
        raise FieldError(f"trace count {turns!r} is not a whole number of 1 or more")
    _check_length("trace width", w_um)
    if turns > 1:
        _check_length("trace spacing", s_um)
    frequencies = np.atleast_1d(np.asarray(f_hz, dtype=float))
    if not frequencies.size or not np.all(np.isfinite(frequencies) & (frequencies > 0)):
        raise FieldError(f"frequencies {f_hz!r} are not positive numbers")
    started = time.perf_counter()
    bottom_um, top_um = section.z_um, section.z_um + section.t_um
    # Centre the traces on x = 0
    pitch_um = w_um + (s_um if turns > 1 else 0.0)
    first_um = -(turns * pitch_um - (pitch_um - w_um)) / 2
    traces = [(first_um + k * pitch_um, first_um + k * pitch_um + w_um) for k in range(turns)]
    core_um = CORE_SHARE * min([w_um, section.t_um, bottom_um] + ([s_um] if turns > 1 else []))
    edges_um = [x for trace in traces for x in trace]
    side_um = LOSSY_SIDE_DEPTHS * substrate.depth_um if side_um is None else side_um
    _check_length("box side distance", side_um)
    half_width_um = max(edges_um) + side_um
    box_top_um = top_um + BOX_MARGIN_HEIGHTS * top_um
    layers = substrate.bounds_um()
    back_um = layers[-1][0]
    x = _graded_axis(-half_width_um, half_width_um, edges_um, edges_um, core_um, cells)
    heights = [lo for lo, _, _, _ in layers] + [0.0] + [z for z in section.interfaces_um() if z < box_top_um] \
        + [bottom_um, top_um]
    y = _graded_axis(back_um, box_top_um, heights, [0.0, bottom_um, top_um], core_um, cells)
    mesh = MeshTri.init_tensor(x, y)
    basis = Basis(mesh, ElementTriP1())
    silicon_tops = np.array([hi for _, hi, _, _ in layers][::-1])
    silicon_sigma = np.array([sigma for _, _, sigma, _ in layers][::-1])
    silicon_er = np.array([er for _, _, _, er in layers][::-1])

    def silicon(values, z_um):
        # Index the layers bottom up; every quadrature point below 0 lies inside one
        return values[np.clip(np.searchsorted(silicon_tops, z_um, side="left"), 0, len(values) - 1)]

    @BilinearForm
    def permittivity(u, v, w):
        z_um = w.x[1]
        return np.where(z_um < 0, silicon(silicon_er, z_um), section.er_at(z_um)) * dot(grad(u), grad(v))

    @BilinearForm
    def conductivity(u, v, w):
        z_um = w.x[1]
        return np.where(z_um < 0, silicon(silicon_sigma, z_um), 0.0) * dot(grad(u), grad(v))

    stiffness_er = asm(permittivity, basis).tocsr()
    stiffness_sigma = asm(conductivity, basis).tocsr()
    # Fix the back side and every node on or inside a trace
    px, py = mesh.p
    tolerance_um = 1e-9 * (box_top_um - back_um)
    back = np.abs(py - back_um) <= tolerance_um
    driven = np.logical_or.reduce([(px >= lo - tolerance_um) & (px <= hi + tolerance_um)
                                   & (py >= bottom_um - tolerance_um) & (py <= top_um + tolerance_um)
                                   for lo, hi in traces])
    free = np.flatnonzero(~(back | driven))
    admittances = []
    for f in frequencies:
        # Take Y = phi^T A phi of the complex-symmetric system: sigma and eps0 er carry the units, um cancel
        system = (stiffness_sigma + 2j * math.pi * f * kit_stack.EPS0_F_PER_M * stiffness_er).tocsr()
        phi = driven.astype(complex)
        phi[free] = splu(system[free][:, free].tocsc()).solve(-(system[free] @ phi))
        admittances.append(complex(phi @ (system @ phi)) / turns)
    return LossyResult(f_hz=frequencies, admittance_s_per_m=np.array(admittances), cells=cells,
                       nodes=mesh.p.shape[1], seconds=time.perf_counter() - started)


def sakurai_f_per_m(er, w_um, t_um, h_um):
    """Sakurai and Tamaru single line over a plane: C/eps = 1.15 w/h + 2.80 (t/h)^0.222."""
    from odeline.models import inductor
    return er * kit_stack.EPS0_F_PER_M * (inductor.SAKURAI_AREA * w_um / h_um
                                         + inductor.SAKURAI_FRINGE * (t_um / h_um) ** inductor.SAKURAI_EXPONENT)


def compare_spirals(cells=DEFAULT_CELLS, path=None):
    """[(cell, row)] of field-solved and model C per length for the library's spirals."""
    from odeline import library
    from odeline.models import inductor
    section = kit_section(path)
    rows = []
    for name, (w_um, s_um, d_um, turns) in library.SPIRAL_CELLS.items():
        alone, pair = solve(section, w_um, None, cells), solve(section, w_um, s_um, cells)
        spiral = inductor.Spiral(w_um, s_um, d_um, turns)
        shunt = spiral.shunt_elements()
        # Take the model's oxide C per length of trace: both terminals' over the trace length
        model = 2 * shunt.c_oxide_each_f / (spiral.trace_length_um() * 1e-6)
        rows.append((name, {"w_um": w_um, "s_um": s_um, "model_f_per_m": model,
                            "alone_f_per_m": float(alone.ground_f_per_m[0]),
                            "beside_f_per_m": float(pair.ground_f_per_m[0]), "mutual_f_per_m": pair.mutual_f_per_m,
                            "model_between_f": shunt.c_between_f, "seconds": alone.seconds + pair.seconds}))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m odeline.models.field_c",
                                     description="Compare field-solved TopMetal2 C per length with the spiral model.")
    parser.add_argument("--cells", type=int, default=DEFAULT_CELLS, help="mesh intervals per axis")
    parser.add_argument("--stack", help="stack file (the kit's by default)")
    arguments = parser.parse_args(argv)
    try:
        rows = compare_spirals(arguments.cells, arguments.stack)
    except (tech.KitError, FieldError) as error:
        print(f"field C: {error}", file=sys.stderr)
        return 1
    print(f"mesh {arguments.cells} x {arguments.cells} intervals, C in pF/m")
    print(f"{'cell':26} {'model':>7} {'alone':>7} {'ratio':>6} {'beside':>7} {'ratio':>6} {'mutual':>7} {'time s':>6}")
    for name, row in rows:
        model = row["model_f_per_m"]
        print(f"{name:26} {model * 1e12:7.2f} {row['alone_f_per_m'] * 1e12:7.2f} {row['alone_f_per_m'] / model:6.3f} "
              f"{row['beside_f_per_m'] * 1e12:7.2f} {row['beside_f_per_m'] / model:6.3f} "
              f"{row['mutual_f_per_m'] * 1e12:7.2f} {row['seconds']:6.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
