"""Lumped model of the kit's inductor2 spiral"""
import argparse
import cmath
import math
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from odeline import stack as kit_stack
from odeline import tech
from odeline.primitives import spiral as spiral_cell

# Modified Wheeler coefficients of an octagon (Mohan et al., "Simple Accurate Expressions for
# Planar Spiral Inductances", Table 1)
WHEELER_K1 = 2.25
WHEELER_K2 = 3.55
# Single line over a plane (Sakurai and Tamaru, "Simple Formulas for Two- and
# Three-Dimensional Capacitances"): C/eps = 1.15 w/h + 2.80 (t/h)^0.222
SAKURAI_AREA = 1.15
SAKURAI_FRINGE = 2.80
SAKURAI_EXPONENT = 0.222
# Crowding onset (Kuhn and Ibrahim, "Analysis of Current Crowding Effects in Multiturn Spiral
# Inductors"): omega_crit = 3.1 (w+s) Rsheet / (mu0 w^2), R/Rdc = 1 + (omega/omega_crit)^2 / 10
KUHN_CRIT = 3.1
KUHN_ONSET = 10.0
# Assume crowding at most doubles the resistance of the turns that lie inside another turn, the
# ones whose current the outer turns' field crowds; the outermost turn has none outside it. The
# onset above is the paper's, the ceiling is not
CROWDING_MAX = 1.0
# Assume a p-substrate of 50 ohm cm (2 S/m) returning its current 20 um down: the kit's files
# here give no substrate resistivity
SUBSTRATE_RESISTIVITY_OHM_M = 0.5
SUBSTRATE_DEPTH_UM = 20.0
SILICON_ER = 11.9
# Fit the skin ladder over the band the amplifier uses
SKIN_FIT_BAND_HZ = (2e9, 40e9)
# fit the skin ladder at these trace widths and interpolate between them: the four-face skin
# depends on the width
SKIN_FIT_WIDTHS_UM = (2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0, 12.0, 16.0, 20.0, 30.0)
OCTAGON_PERIMETER_PER_WIDTH = 8 * math.tan(math.pi / 8)
SQRT2 = math.sqrt(2.0)
KIT_LAYER_TRACE, KIT_LAYER_UNDERPASS, KIT_VIA = "TopMetal2", "TopMetal1", "TopVia2"


def skin_factor(f_hz, t_um, rpsq_ohm, w_um):
    """R/Rdc of a w x t bar whose current flows in a skin on all four faces.

    Take each face's skin as delta (1 - exp(-side / (2 delta))), so that it fills the bar at low
    frequency: a current on the top and bottom faces alone overstates R, as the filament solve
    of a lone bar shows, where the sides carry current too.
    """
    delta_um = skin_depth_um(f_hz, t_um, rpsq_ohm)
    skin_w_um = -delta_um * math.expm1(-w_um / (2 * delta_um))
    skin_t_um = -delta_um * math.expm1(-t_um / (2 * delta_um))
    carrying_um2 = w_um * t_um - (w_um - 2 * skin_w_um) * (t_um - 2 * skin_t_um)
    return w_um * t_um / carrying_um2


def skin_depth_um(f_hz, t_um=None, rpsq_ohm=None):
    """Skin depth of the trace metal (TopMetal2 unless t_um and rpsq_ohm are given)."""
    if not (math.isfinite(f_hz) and f_hz > 0):
        raise ValueError(f"frequency {f_hz!r} Hz is not a positive number")
    if t_um is None or rpsq_ohm is None:
        values = stack_values()
        t_um, rpsq_ohm = values.trace_t_um, values.trace_rpsq_ohm
    resistivity_ohm_m = rpsq_ohm * t_um * 1e-6
    return math.sqrt(resistivity_ohm_m / (math.pi * f_hz * kit_stack.MU0_H_PER_M)) * 1e6


def _pair_fraction(f_hz, corner_hz):
    x2 = (f_hz / corner_hz) ** 2
    return x2 / (1 + x2)


def fit_skin_ladder(t_um, rpsq_ohm, w_um, band_hz=SKIN_FIT_BAND_HZ):
    """((k, corner_hz), (k, corner_hz)) of two R-L pairs with R = k Rdc fitting skin_factor in band."""
    f_hz = np.logspace(math.log10(band_hz[0]), math.log10(band_hz[1]), 60)
    target = np.array([skin_factor(f, t_um, rpsq_ohm, w_um) for f in f_hz])
    excess, best = target - 1, None
    # Search both corners on a log grid; solve the two amplitudes by least squares on relative error
    for corner_a in np.logspace(8.5, 10.5, 41):
        for corner_b in np.logspace(9.5, 12.0, 41):
            if corner_b <= 1.5 * corner_a:
                continue
            basis = np.stack([_pair_fraction(f_hz, corner_a), _pair_fraction(f_hz, corner_b)], 1)
            basis = basis / target[:, None]
            k, *_ = np.linalg.lstsq(basis, excess / target, rcond=None)
            if (k <= 0).any():
                continue
            error = float(np.max(np.abs(basis @ k - excess / target)))
            if best is None or error < best[0]:
                best = (error, ((float(k[0]), float(corner_a)), (float(k[1]), float(corner_b))))
    if best is None:
        raise tech.KitError("no skin ladder fits the stack's trace metal")
    return best[1]


def effective_er(er_below, w_um, h_um):
    """Microstrip effective permittivity (Hammerstad and Jensen, "Accurate Models for Microstrip
    Computer-Aided Design"): the field above the trace runs in thin passivation and air, not in
    the oxide below."""
    return (er_below + 1) / 2 + (er_below - 1) / 2 / math.sqrt(1 + 12 * h_um / w_um)


def skin_pairs(w_um):
    """((k, corner_hz), (k, corner_hz)) of the skin ladder at w_um, linear between the fitted widths."""
    table = stack_values().skin_ladder
    widths = [w for w, _ in table]
    if not widths[0] <= w_um <= widths[-1]:
        raise ValueError(f"trace width {w_um} um lies outside the skin ladder's fitted {widths[0]} to {widths[-1]} um")
    for (w_low, low), (w_high, high) in zip(table, table[1:]):
        if w_low <= w_um <= w_high:
            share = (w_um - w_low) / (w_high - w_low)
            return tuple((a[0] + share * (b[0] - a[0]), a[1] + share * (b[1] - a[1])) for a, b in zip(low, high))
    raise ValueError(f"trace width {w_um} um found no fitted interval")


def interpolation_text(table):
    """An ngspice .param expression of w, linear between (w_um, value) points, as skin_pairs takes them."""
    text = _number(table[-1][1])
    for (w_low, low), (w_high, high) in reversed(list(zip(table, table[1:]))):
        slope = (high - low) / ((w_high - w_low) * 1e-6)
        text = f"(w <= {_number(w_high * 1e-6)} ? {_number(low)}+{_number(slope)}*(w-{_number(w_low * 1e-6)}) : {text})"
    return text


@dataclass(frozen=True)
class StackValues:
    trace_t_um: float
    trace_rpsq_ohm: float
    trace_height_um: float
    trace_er: float
    underpass_rpsq_ohm: float
    underpass_gap_um: float
    underpass_er: float
    via_rpv_ohm: float
    via_size_um: float
    via_space_um: float
    via_enclosure_um: float
    grid_um: float
    skin_ladder: tuple


@lru_cache(maxsize=None)
def stack_values(path=None):
    """Stack and rule values the model needs, read from the kit."""
    conductors, dielectrics = kit_stack.read_stack(path)
    vias = kit_stack.read_vias(path)
    for name in (KIT_LAYER_TRACE, KIT_LAYER_UNDERPASS):
        if name not in conductors:
            raise tech.KitError(f"the stack has no conductor {name}")
    if KIT_VIA not in vias:
        raise tech.KitError(f"the stack has no via {KIT_VIA}")
    trace, underpass = conductors[KIT_LAYER_TRACE], conductors[KIT_LAYER_UNDERPASS]
    height_um, er = kit_stack.gap(conductors, dielectrics, None, KIT_LAYER_TRACE)
    gap_um, gap_er = kit_stack.gap(conductors, dielectrics, KIT_LAYER_UNDERPASS, KIT_LAYER_TRACE)
    for label, value in (("TopMetal2 THICKNESS", trace["t_um"]), ("TopMetal2 RPSQ", trace["rpsq_ohm"]),
                         ("TopMetal1 RPSQ", underpass["rpsq_ohm"]), ("TopVia2 RPV", vias[KIT_VIA]["rpv_ohm"])):
        if not value > 0:
            raise tech.KitError(f"the stack's {label} is {value}, not a positive number")
    return StackValues(
        trace_t_um=trace["t_um"], trace_rpsq_ohm=trace["rpsq_ohm"], trace_height_um=height_um, trace_er=er,
        underpass_rpsq_ohm=underpass["rpsq_ohm"], underpass_gap_um=gap_um, underpass_er=gap_er,
        via_rpv_ohm=vias[KIT_VIA]["rpv_ohm"], via_size_um=tech.rule_um("TV2.a"),
        via_space_um=tech.rule_um("TV2.b"),
        via_enclosure_um=max(tech.rule_um("TV2.c"), tech.rule_um("TV2.d")), grid_um=tech.rule_um("grid"),
        skin_ladder=tuple((w_um, fit_skin_ladder(trace["t_um"], trace["rpsq_ohm"], w_um)) for w_um in SKIN_FIT_WIDTHS_UM))


def drawing_error(w_um, s_um, d_um, turns):
    """Why odeline's spiral cell cannot draw this size, or None; d is taken on the drawing's grid."""
    step_um = 2 * spiral_cell.GRID_DBU * tech.DBU_UM
    try:
        spiral_cell.plan_spiral(w_um, s_um, snap_um(d_um, step_um), turns)
    except spiral_cell.SpiralError as error:
        return str(error)
    return None


@dataclass(frozen=True)
class ShuntElements:
    """Shunt elements of one spiral: each terminal's oxide C to a node tied to sub by Rsub || Csub."""
    c_oxide_each_f: float
    r_substrate_each_ohm: float
    c_substrate_each_f: float
    c_between_f: float

    def elements(self, p, m, sub):
        """[(name, node, node, value)] of the elements the model drops with shunt=0; R names begin with R."""
        rows = [(f"Cpm_{p}_{m}", p, m, self.c_between_f)]
        for node in (p, m):
            inner = f"{node}_ox"
            rows += [(f"Cox_{node}", node, inner, self.c_oxide_each_f),
                     (f"Rsub_{node}", inner, sub, self.r_substrate_each_ohm),
                     (f"Csub_{node}", inner, sub, self.c_substrate_each_f)]
        return rows

    def netlist(self, p, m, sub):
        return [f"{name} {a} {b} {value!r}" for name, a, b, value in self.elements(p, m, sub)]


@dataclass(frozen=True)
class Spiral:
    """A kit inductor2 spiral: d is the inner diameter across flats of the innermost octagon."""
    w_um: float
    s_um: float
    d_um: float
    turns: int

    def __post_init__(self):
        for label in ("w_um", "s_um", "d_um", "turns"):
            value = getattr(self, label)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"spiral {label} is {value!r}, not a finite number")
        if self.turns != int(self.turns) or self.turns < 1:
            raise ValueError(f"spiral turns is {self.turns!r}: it must be a whole number of 1 or more")
        if self.w_um <= 0:
            raise ValueError(f"spiral width {self.w_um} um is not positive")
        # Let one turn carry no spacing: it has no neighbouring turn
        if self.s_um < 0 or (self.s_um == 0 and self.turns != 1):
            raise ValueError(f"spiral spacing {self.s_um} um is not positive")
        # model only what the spiral cell can draw and the kit's LVS deck reads
        error = drawing_error(self.w_um, self.s_um, self.d_um, int(self.turns))
        if error:
            raise ValueError(f"spiral w {self.w_um}, s {self.s_um}, d {self.d_um} um, {int(self.turns)} turns "
                             f"cannot be drawn: {error}")
        object.__setattr__(self, "turns", int(self.turns))

    # Geometry
    def outer_diameter_um(self):
        return self.d_um + 2 * self.turns * self.w_um + 2 * (self.turns - 1) * self.s_um

    def trace_length_um(self):
        # Sum one octagon per turn along its centre line
        n, pitch_um = self.turns, self.w_um + self.s_um
        return OCTAGON_PERIMETER_PER_WIDTH * (n * (self.d_um + self.w_um) + n * (n - 1) * pitch_um)

    def underpass_length_um(self):
        # Count one diagonal leg per crossover and each lead's run under the outer turns
        return (self.turns - 1) * (self.w_um + self.s_um) * (2 + SQRT2)

    def via_arrays(self):
        return 0 if self.turns == 1 else 2 * self.turns

    def vias_per_array(self):
        values = stack_values()
        across = math.floor((self.w_um - 2 * values.via_enclosure_um + values.via_space_um)
                            / (values.via_size_um + values.via_space_um))
        return max(across, 1) ** 2

    def overlaps(self):
        # Count underpass crossings: each lead under the outer turns, each crossover leg
        return 3 * (self.turns - 1)

    # Series branch
    def wheeler_l_h(self):
        n, inner_m = self.turns, self.d_um * 1e-6
        outer_m = self.outer_diameter_um() * 1e-6
        average_m, fill = (inner_m + outer_m) / 2, (outer_m - inner_m) / (outer_m + inner_m)
        return WHEELER_K1 * kit_stack.MU0_H_PER_M * n ** 2 * average_m / (1 + WHEELER_K2 * fill)

    def trace_dc_r_ohm(self):
        return stack_values().trace_rpsq_ohm * self.trace_length_um() / self.w_um

    def dc_r_ohm(self):
        values = stack_values()
        underpass_ohm = values.underpass_rpsq_ohm * self.underpass_length_um() / self.w_um
        via_ohm = self.via_arrays() * values.via_rpv_ohm / self.vias_per_array()
        return self.trace_dc_r_ohm() + underpass_ohm + via_ohm

    def crowding_onset_hz(self):
        w_m, s_m = self.w_um * 1e-6, self.s_um * 1e-6
        omega = KUHN_CRIT * (w_m + s_m) * stack_values().trace_rpsq_ohm / (kit_stack.MU0_H_PER_M * w_m ** 2)
        return omega / (2 * math.pi)

    def inner_share(self):
        """Share of the trace length in turns that lie inside another turn."""
        n, pitch_um = self.turns, self.w_um + self.s_um
        inner_um = (n - 1) * (self.d_um + self.w_um) + (n - 1) * (n - 2) * pitch_um
        return inner_um / (n * (self.d_um + self.w_um) + n * (n - 1) * pitch_um)

    def ladder(self):
        """[(R ohm, L H)] of the parallel R-L pairs in series with the trace."""
        r_trace_ohm = self.trace_dc_r_ohm()
        pairs = list(skin_pairs(self.w_um))
        # Match the crowding pair's low-frequency rise to Kuhn's (f/f_crit)^2 / 10 on the inner turns
        if self.turns > 1:
            pairs.append((CROWDING_MAX * self.inner_share(),
                          self.crowding_onset_hz() * math.sqrt(KUHN_ONSET * CROWDING_MAX)))
        return [(k * r_trace_ohm, k * r_trace_ohm / (2 * math.pi * corner_hz)) for k, corner_hz in pairs]

    def series_z_ohm(self, f_hz):
        omega = 2 * math.pi * f_hz
        z = self.dc_r_ohm() + 1j * omega * self.wheeler_l_h()
        for r_ohm, l_h in self.ladder():
            z += 1 / (1 / r_ohm + 1 / (1j * omega * l_h))
        return z

    def series_r_ohm(self, f_hz):
        return self.series_z_ohm(f_hz).real

    # Shunt branch
    def shunt_elements(self):
        values = stack_values()
        eps_f_per_m = effective_er(values.trace_er, self.w_um, values.trace_height_um) * kit_stack.EPS0_F_PER_M
        per_m = eps_f_per_m * (SAKURAI_AREA * self.w_um / values.trace_height_um
                               + SAKURAI_FRINGE * (values.trace_t_um / values.trace_height_um) ** SAKURAI_EXPONENT)
        length_m = self.trace_length_um() * 1e-6
        area_half_m2 = length_m * self.w_um * 1e-6 / 2
        depth_m = SUBSTRATE_DEPTH_UM * 1e-6
        between_f = (self.overlaps() * values.underpass_er * kit_stack.EPS0_F_PER_M
                     * (self.w_um * 1e-6) ** 2 / (values.underpass_gap_um * 1e-6))
        return ShuntElements(
            c_oxide_each_f=per_m * length_m / 2,
            r_substrate_each_ohm=SUBSTRATE_RESISTIVITY_OHM_M * depth_m / area_half_m2,
            c_substrate_each_f=SILICON_ER * kit_stack.EPS0_F_PER_M * area_half_m2 / depth_m,
            c_between_f=between_f)

    # Whole model
    def y_matrix(self, f_hz, shunt=True):
        """2x2 admittance between p and m with sub grounded."""
        omega = 2 * math.pi * f_hz
        y_between = 1 / self.series_z_ohm(f_hz)
        y_side = 0j
        if shunt:
            elements = self.shunt_elements()
            y_between += 1j * omega * elements.c_between_f
            z_substrate = 1 / (1 / elements.r_substrate_each_ohm + 1j * omega * elements.c_substrate_each_f)
            y_side = 1 / (1 / (1j * omega * elements.c_oxide_each_f) + z_substrate)
        return np.array([[y_between + y_side, -y_between], [-y_between, y_between + y_side]])

    def q_and_l(self, f_hz, shunt=True):
        """(Q, L H) seen at p with m and sub grounded: Im Z / Re Z and Im Z / omega of Z = 1/Y11."""
        z_in = 1 / self.y_matrix(f_hz, shunt)[0, 0]
        return z_in.imag / z_in.real, z_in.imag / (2 * math.pi * f_hz)

    def srf_hz(self, top_hz=200e9):
        """Lowest frequency where the reactance at p (m, sub grounded) turns capacitive."""
        reactance = lambda f: (1 / self.y_matrix(f)[0, 0]).imag  # noqa: E731
        grid = np.logspace(8, math.log10(top_hz), 400)
        for low, high in zip(grid[:-1], grid[1:]):
            if reactance(low) > 0 >= reactance(high):
                for _ in range(60):
                    middle = math.sqrt(low * high)
                    low, high = (middle, high) if reactance(middle) > 0 else (low, middle)
                return math.sqrt(low * high)
        return math.inf


def shunt_elements(spiral, p, m, sub):
    """[(name, node, node, value)] to place beside an instance with shunt=0, for an extracted netlist."""
    return spiral.shunt_elements().elements(p, m, sub)


def snap_um(value_um, step_um):
    return round(value_um / step_um) * step_um


def diameter_for(l_h, w_um, s_um, turns):
    """Inner diameter (um, on twice the kit grid so the octagon stays centred) whose Wheeler L is l_h."""
    if not (isinstance(l_h, (int, float)) and math.isfinite(l_h) and l_h > 0):
        raise ValueError(f"inductance {l_h!r} H is not a positive number")
    # Solve a u^2 - L u - L K2 B = 0 for u = d + B, the average diameter, with B = n w + (n-1) s
    a = WHEELER_K1 * kit_stack.MU0_H_PER_M * turns ** 2
    build_m = (turns * w_um + (turns - 1) * s_um) * 1e-6
    average_m = (l_h + math.sqrt(l_h ** 2 + 4 * a * l_h * WHEELER_K2 * build_m)) / (2 * a)
    step_um = 2 * spiral_cell.GRID_DBU * tech.DBU_UM
    d_um = snap_um((average_m - build_m) * 1e6, step_um)
    error = drawing_error(w_um, s_um, d_um, turns)
    if error:
        raise ValueError(f"{l_h * 1e9:.3f} nH needs d {d_um:.2f} um, which the spiral cell cannot draw: {error}")
    return d_um


def _number(value):
    return f"{value:.12g}"


def library_text():
    """The .lib: every element from the instance's w, s, d, nr_r (metres, turns) at simulation time."""
    values = stack_values()
    ladder = values.skin_ladder
    columns = {name: [(w_um, pairs[row][column]) for w_um, pairs in ladder]
               for name, row, column in (("ka", 0, 0), ("fa", 0, 1), ("kb", 1, 0), ("fb", 1, 1))}
    eps0, mu0 = kit_stack.EPS0_F_PER_M, kit_stack.MU0_H_PER_M
    stack_lines = [
        f"+ trace_t={_number(values.trace_t_um * 1e-6)} trace_rpsq={_number(values.trace_rpsq_ohm)}",
        f"+ trace_h={_number(values.trace_height_um * 1e-6)} trace_er={_number(values.trace_er)}",
        f"+ under_rpsq={_number(values.underpass_rpsq_ohm)} under_gap={_number(values.underpass_gap_um * 1e-6)}"
        f" under_er={_number(values.underpass_er)}",
        f"+ via_rpv={_number(values.via_rpv_ohm)} via_size={_number(values.via_size_um * 1e-6)}"
        f" via_space={_number(values.via_space_um * 1e-6)} via_enc={_number(values.via_enclosure_um * 1e-6)}",
    ]
    return "\n".join([
        "* Generated by python3 -m odeline.models.inductor: do not edit",
        "* Lumped model of the kit's inductor2 spiral (not a field solve)",
        "* p m: the spiral's terminals; sub: the substrate under it",
        "* w s d: trace width, spacing, inner diameter across flats (m); nr_r: turns",
        "* shunt=0 drops the oxide, substrate and between-terminal C for an extracted netlist",
        ".subckt inductor2 p m sub w=2e-6 s=2.1e-6 d=15.48e-6 nr_r=1 shunt=1",
        "* Stack values read from the kit's stack file and rules",
        f".param mu0={_number(mu0)} eps0={_number(eps0)} twopi={_number(2 * math.pi)}",
        ".param", *stack_lines,
        "* Geometry: octagon centre lines, underpass legs, via arrays",
        f".param perim={_number(OCTAGON_PERIMETER_PER_WIDTH)}",
        ".param n={nr_r} pitch={w+s} build={nr_r*w+(nr_r-1)*s}",
        ".param len={perim*(n*(d+w)+n*(n-1)*pitch)}",
        f".param under_len={{(n-1)*pitch*{_number(2 + SQRT2)}}}",
        ".param arrays={n > 1.5 ? 2*n : 0}",
        ".param across={max(floor((w-2*via_enc+via_space)/(via_size+via_space)), 1)}",
        "* Modified Wheeler (Mohan et al.), octagon",
        f".param lw={{{_number(WHEELER_K1)}*mu0*n*n*(d+build)/(1+{_number(WHEELER_K2)}*build/(d+build))}}",
        "* DC resistance: trace, underpass legs, via arrays",
        ".param rtrace={trace_rpsq*len/w}",
        ".param rdc={rtrace+under_rpsq*under_len/w+arrays*via_rpv/(across*across)}",
        "* Skin ladder: two R-L pairs fitted to the four-face skin factor, linear in w between fitted widths",
        f".param ka={{{interpolation_text(columns['ka'])}}}",
        f".param fa={{{interpolation_text(columns['fa'])}}}",
        f".param kb={{{interpolation_text(columns['kb'])}}}",
        f".param fb={{{interpolation_text(columns['fb'])}}}",
        ".param ra={ka*rtrace} la={ra/(twopi*fa)}",
        ".param rb={kb*rtrace} lb={rb/(twopi*fb)}",
        "* Crowding pair on the inner turns: rise (f/fcrit)^2/10 of Kuhn and Ibrahim, ceiling one Rdc of them",
        f".param fcrit={{{_number(KUHN_CRIT)}*pitch*trace_rpsq/(twopi*mu0*w*w)}}",
        ".param inner={(n-1)*(d+w+(n-2)*pitch)/(n*(d+w)+n*(n-1)*pitch)}",
        f".param rc={{max({_number(CROWDING_MAX)}*inner*rtrace, 1e-9)}}"
        f" lc={{rc/(twopi*fcrit*{_number(math.sqrt(KUHN_ONSET * CROWDING_MAX))})}}",
        "* Oxide C, single line over a plane (Sakurai and Tamaru), in the microstrip effective permittivity",
        "* (Hammerstad and Jensen), half to each terminal",
        ".param er_eff={(trace_er+1)/2+(trace_er-1)/2/sqrt(1+12*trace_h/w)}",
        f".param cox={{er_eff*eps0*len*({_number(SAKURAI_AREA)}*w/trace_h+{_number(SAKURAI_FRINGE)}"
        f"*pwr(trace_t/trace_h, {_number(SAKURAI_EXPONENT)}))/2}}",
        f"* Substrate under each half: {SUBSTRATE_RESISTIVITY_OHM_M * 100:g} ohm cm, "
        f"{SUBSTRATE_DEPTH_UM:g} um deep (assumed)",
        f".param area={{len*w/2}} rsub={{{_number(SUBSTRATE_RESISTIVITY_OHM_M)}*{_number(SUBSTRATE_DEPTH_UM * 1e-6)}/area}}",
        f".param csub={{{_number(SILICON_ER)}*eps0*area/{_number(SUBSTRATE_DEPTH_UM * 1e-6)}}}",
        "* Underpass overlaps between the terminals (Yue and Wong)",
        ".param cs={3*(n-1)*under_er*eps0*w*w/under_gap}",
        "rdc p n1 {rdc}",
        "l0 n1 n2 {lw}",
        "ra n2 n3 {ra}",
        "la n2 n3 {la}",
        "rb n3 n4 {rb}",
        "lb n3 n4 {lb}",
        "rc n4 m {rc}",
        "lc n4 m {lc}",
        "cpm p m {cs*shunt}",
        "cpox p px {cox*shunt}",
        "rpsub px sub {rsub}",
        "cpsub px sub {csub}",
        "cmox m mx {cox*shunt}",
        "rmsub mx sub {rsub}",
        "cmsub mx sub {csub}",
        ".ends inductor2",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m odeline.models.inductor",
                                     description="Write the lumped inductor2 model for ngspice.")
    parser.add_argument("output", help="the .lib file to write, e.g. models/inductor2.lib")
    arguments = parser.parse_args(argv)
    try:
        text = library_text()
    except (tech.KitError, ValueError) as error:
        print(f"inductor model: {error}", file=sys.stderr)
        return 1
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
