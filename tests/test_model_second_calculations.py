"""Spiral model against the filament and field solves"""
import math

import pytest

from odeline import library
from odeline.extract.segments import spiral_segments
from odeline.extract.spiral_netlist import leads
from odeline.models import field_c, filament, inductor, turn_c

R_AGREEMENT = 0.25        # series R, model against filament
C_AGREEMENT = 0.20        # C per length, model against field
Q_AGREEMENT = 0.25        # Q at 10 GHz, model against the filament L and a lone trace's field C at the port
SRF_AGREEMENT = 0.10      # self-resonance, model against the reference network, each bound
NETWORK_Q_AGREEMENT = 0.15  # Q at 10 GHz, model against the reference network, each bound
AT_HZ = 10e9
# Solve coarser than the defaults, 12 x 6 filaments a segment and a 200 x 200 mesh, and stay within
# 1.5 % of them on every figure here. Take the series R at 10 GHz on 10 x 5 (8 x 4 runs 4 % low); take
# the self-resonance on 8 x 4, whose L stays within 0.5 %, its R barely moving a resonance
R_ACROSS_WIDTH, R_ACROSS_THICKNESS = 10, 5
L_ACROSS_WIDTH, L_ACROSS_THICKNESS = 8, 4
CELLS = 120
# Settle the reference self-resonance to this share; the iteration is refused past its steps
SRF_TOLERANCE = 1e-3
SRF_STEPS = 10
BOUNDS = {False: "derived substrate", True: "grounded top"}
CHOKE_TURNS = 4

NETWORK_Q_MISS = pytest.mark.xfail(strict=True,
                                   reason="listed miss miss:model_choke_q_near_resonance in signoff/pending")


def choke_name(cells):
    """The one spiral of CHOKE_TURNS turns among cells {name: (w, s, d, turns)}."""
    found = [name for name, size in cells.items() if size[3] == CHOKE_TURNS]
    if len(found) != 1:
        raise LookupError(f"{len(found)} spiral cells of {CHOKE_TURNS} turns, not one: {found}")
    return found[0]


def relative_difference(model, reference):
    """|model / reference - 1| of two positive finite figures; anything else cannot be compared."""
    for label, value in (("model", model), ("reference", reference)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{label} figure {value!r} is not a positive finite number")
    return abs(model / reference - 1)


def reference_srf_hz(branches, start_hz):
    """Self-resonance at p (m, sub grounded) of a network whose branches(f) are (series ohm, shunt at p S,
    C between the terminals F) at f.

    Freeze the branches at f and put the zero of Im Y11 in closed form, Im Y11 = -wL / (R^2 + w^2 L^2) + wC,
    then solve again there until f moves by under SRF_TOLERANCE: the real shunt part does not move the zero.
    """
    f_hz = start_hz
    for _ in range(SRF_STEPS):
        series_ohm, shunt_s, between_f = branches(f_hz)
        omega = 2 * math.pi * f_hz
        r_ohm, l_h, c_f = series_ohm.real, series_ohm.imag / omega, between_f + shunt_s.imag / omega
        if not all(math.isfinite(value) for value in (r_ohm, l_h, c_f)) or not (l_h > 0 and c_f > 0):
            raise ValueError(f"the reference network at {f_hz / 1e9:.3g} GHz has R {r_ohm!r} ohm, L {l_h!r} H "
                             f"and C {c_f!r} F: no self-resonance follows")
        omega_squared = (l_h / c_f - r_ohm ** 2) / l_h ** 2
        if not omega_squared > 0:
            raise ValueError(f"the reference network does not resonate: R {r_ohm:.3g} ohm over sqrt(L/C) "
                             f"{math.sqrt(l_h / c_f):.3g} ohm")
        next_hz = math.sqrt(omega_squared) / (2 * math.pi)
        if abs(next_hz / f_hz - 1) < SRF_TOLERANCE:
            return next_hz
        f_hz = next_hz
    raise ValueError(f"the reference self-resonance did not settle within {SRF_STEPS} steps")


def input_z_ohm(series_ohm, shunt_s, between_f, f_hz):
    """Z at p with m and sub grounded."""
    return 1 / (1 / series_ohm + 2j * math.pi * f_hz * between_f + shunt_s)


@pytest.fixture(scope="module")
def figures():
    """Per cell: the model's and the solves' R, L, C, Q and self-resonance, each side with what it lacks.

    The filament path runs from LA to LB through the leads but has no vias; the model has vias but
    no leads. Add the model's via R to the filaments and the extracted leads' R to the model, or, for
    the reference network, take the leads' R out of the filaments. The reference network puts the
    field-solved shunt of the spiral's turns side by side, per length times the drawn trace length,
    half at each terminal, and the field-solved turn-to-turn C between the terminals.
    """
    section, vendor, table = field_c.kit_section(), field_c.vendor_substrate(), {}
    values = inductor.stack_values()
    for name, size in library.SPIRAL_CELLS.items():
        w_um, s_um, d_um, turns = size
        spiral = inductor.Spiral(*size)
        layout, top = library.build_spiral(name)
        lead_a, lead_b = leads(top)
        lead_ohm = lead_a.r_ohm + lead_b.r_ohm
        via_ohm = spiral.via_arrays() * values.via_rpv_ohm / spiral.vias_per_array()
        r_ohm, l_h = (float(value[0]) for value in filament.spiral_r_l(top, [AT_HZ], R_ACROSS_WIDTH,
                                                                        R_ACROSS_THICKNESS))
        coarse = filament.spiral_filaments(top, L_ACROSS_WIDTH, L_ACROSS_THICKNESS)
        coarse_h = filament.inductance_matrix_h(coarse)
        trace_m = sum(segment.length_um for segment in spiral_segments(top) if segment.layer == "TopMetal2") * 1e-6
        alone_f_per_m = float(field_c.solve(section, w_um, None, CELLS).ground_f_per_m[0])
        band_f_per_m = float(field_c.solve(section, spiral.band_um(), None, CELLS).ground_f_per_m[0]) / turns
        side = field_c.solve(section, w_um, s_um, CELLS, turns)
        side_f_per_m = side.together_f_per_m
        # Take the field-solved C between each pair of neighbouring rings along the octagon at their gap,
        # weighted by the pair's squared share of the voltage across the symmetric winding: the C between
        # the terminals that stores the same energy
        between_f = sum(weight * -float(side.maxwell_f_per_m[k, k + 1])
                        * inductor.OCTAGON_PERIMETER_PER_WIDTH * diameter_um * 1e-6
                        for k, (weight, diameter_um) in enumerate(zip(turn_c.winding_weights(turns),
                                                                      turn_c.gap_diameters_um(*size))))
        omega = 2 * math.pi * AT_HZ
        # Put half the lone trace's field-solved C at the driven port, as the model's pi does
        port_f = alone_f_per_m * trace_m / 2
        solved_in = 1 / (1 / complex(r_ohm + via_ohm, omega * l_h) + 1j * omega * port_f)
        model_in = lead_ohm + 1 / spiral.y_matrix(AT_HZ)[0, 0]
        row = {
            "r_model_ohm": spiral.series_r_ohm(AT_HZ) + lead_ohm, "r_solved_ohm": r_ohm + via_ohm,
            "c_model_f_per_m": 2 * spiral.shunt_elements(True).c_oxide_each_f / (spiral.trace_length_um() * 1e-6),
            "c_solved_f_per_m": band_f_per_m,
            "q_model": model_in.imag / model_in.real, "q_solved": solved_in.imag / solved_in.real,
            "via_ohm": via_ohm, "lead_ohm": lead_ohm, "between_f": between_f,
            "series_model_ohm": spiral.series_z_ohm(AT_HZ), "series_filament_ohm": complex(r_ohm, omega * l_h),
        }

        def series_ohm(f_hz):
            resistance_ohm, inductance_h = filament.series_r_l(coarse, [f_hz], coarse_h)
            return complex(resistance_ohm[0] + via_ohm - lead_ohm, 2 * math.pi * f_hz * inductance_h[0])

        shunts = {
            False: lambda f_hz: complex(field_c.solve_lossy(section, vendor, w_um, [f_hz], turns, s_um, CELLS)
                                        .admittance_s_per_m[0]) * trace_m / 2,
            True: lambda f_hz: 2j * math.pi * f_hz * side_f_per_m * trace_m / 2,
        }
        series_at_ohm = complex(r_ohm + via_ohm - lead_ohm, omega * l_h)
        for bound, shunt in shunts.items():
            reference_in = input_z_ohm(series_at_ohm, shunt(AT_HZ), between_f, AT_HZ)
            srf_hz = reference_srf_hz(lambda f_hz: (series_ohm(f_hz), shunt(f_hz), between_f),
                                      spiral.srf_hz(sub_short=bound))
            q_model, _ = spiral.q_and_l(AT_HZ, sub_short=bound)
            row[bound] = {"srf_model_hz": spiral.srf_hz(sub_short=bound), "srf_reference_hz": srf_hz,
                          "q_model": q_model, "q_reference": reference_in.imag / reference_in.real}
        table[name] = row
        model_z, solved_z = row["series_model_ohm"], row["series_filament_ohm"]
        print(f"second calculation: {name} at 10 GHz ({R_ACROSS_WIDTH} x {R_ACROSS_THICKNESS} filaments a "
              f"segment, {CELLS} x {CELLS} mesh): R {row['r_model_ohm']:.3f} / {row['r_solved_ohm']:.3f} ohm "
              f"with leads and vias, series R {model_z.real:.3f} / {solved_z.real:.3f} ohm and L "
              f"{model_z.imag / omega * 1e9:.4f} / {solved_z.imag / omega * 1e9:.4f} nH, model / filament; "
              f"oxide C {row['c_model_f_per_m'] * 1e12:.2f} / {row['c_solved_f_per_m'] * 1e12:.2f} pF/m; "
              f"Q {row['q_model']:.2f} / {row['q_solved']:.2f} against a lone trace's C")
        for bound, label in BOUNDS.items():
            found = row[bound]
            print(f"second calculation: {name}, {label}: self-resonance {found['srf_model_hz'] / 1e9:.2f} / "
                  f"{found['srf_reference_hz'] / 1e9:.2f} GHz, Q at 10 GHz {found['q_model']:.2f} / "
                  f"{found['q_reference']:.2f}, model / reference network")
    return table


@pytest.mark.parametrize("name", list(library.SPIRAL_CELLS))
def test_series_r_against_the_filament_solve(figures, name):
    row = figures[name]
    assert relative_difference(row["r_model_ohm"], row["r_solved_ohm"]) <= R_AGREEMENT


@pytest.mark.parametrize("name", list(library.SPIRAL_CELLS))
def test_oxide_c_per_length_against_the_field_solve_of_the_band(figures, name):
    # Hold the model's oxide C at the grounded-top bound, both terminals' over the trace length, to the
    # field solve of the band of turns it stands for, per band length over the turns
    row = figures[name]
    assert relative_difference(row["c_model_f_per_m"], row["c_solved_f_per_m"]) <= C_AGREEMENT


@pytest.mark.parametrize("name", list(library.SPIRAL_CELLS))
def test_q_against_the_solves(figures, name):
    row = figures[name]
    assert relative_difference(row["q_model"], row["q_solved"]) <= Q_AGREEMENT


def _bound_cases(misses):
    return [pytest.param(name, bound, marks=NETWORK_Q_MISS, id=f"{name}-{label.replace(' ', '_')}")
            if misses(name) else pytest.param(name, bound, id=f"{name}-{label.replace(' ', '_')}")
            for name in library.SPIRAL_CELLS for bound, label in BOUNDS.items()]


@pytest.mark.parametrize("name, bound", _bound_cases(lambda name: False))
def test_self_resonance_against_the_reference_network(figures, name, bound):
    found = figures[name][bound]
    assert relative_difference(found["srf_model_hz"], found["srf_reference_hz"]) <= SRF_AGREEMENT


# The single 4-turn choke, which the block no longer uses, resonates near 14 GHz: at 10 GHz its Q
# turns on the small difference of two large reactances
@pytest.mark.parametrize("name, bound", _bound_cases(lambda name: name == choke_name(library.SPIRAL_CELLS)))
def test_q_against_the_reference_network(figures, name, bound):
    found = figures[name][bound]
    assert relative_difference(found["q_model"], found["q_reference"]) <= NETWORK_Q_AGREEMENT


@pytest.mark.parametrize("name", list(library.SPIRAL_CELLS))
def test_c_between_terminals_against_the_turn_to_turn_field(figures, name):
    spiral = inductor.Spiral(*library.SPIRAL_CELLS[name])
    model_rings_f = spiral.turn_c_f()
    field_between_f = figures[name]["between_f"]
    print(f"second calculation: {name} C between the terminals from the rings, model {model_rings_f * 1e15:.2f} "
          f"fF, field {field_between_f * 1e15:.2f} fF; the underpasses add "
          f"{(spiral.shunt_elements().c_between_f - model_rings_f) * 1e15:.2f} fF in the model")
    assert relative_difference(model_rings_f, field_between_f) <= C_AGREEMENT


def _without_ladder(figures, monkeypatch):
    """([cells the bare model misses], [cells it comes closer on]) with the ladder taken out of the model."""
    # take the ladder out of a copy of the model in this process, as a faulty model would have it
    monkeypatch.setattr(inductor.Spiral, "ladder", lambda self: [])
    missed, closer = [], []
    for name, size in library.SPIRAL_CELLS.items():
        row = figures[name]
        bare_ohm = inductor.Spiral(*size).series_r_ohm(AT_HZ) + row["lead_ohm"]
        difference = relative_difference(bare_ohm, row["r_solved_ohm"])
        print(f"second calculation: {name} without the ladder, R {bare_ohm:.3f} / {row['r_solved_ohm']:.3f} ohm, "
              f"{100 * difference:.1f} % off")
        if difference > R_AGREEMENT:
            missed.append(name)
        if difference <= relative_difference(row["r_model_ohm"], row["r_solved_ohm"]):
            closer.append(name)
    return missed, closer


def test_a_model_without_its_ladder_misses_the_filament_r(figures, monkeypatch):
    # hold the check to catch the fault on some drawn size
    missed, _ = _without_ladder(figures, monkeypatch)
    assert missed


@pytest.mark.xfail(strict=True, reason="listed miss miss:model_ladder_narrow_trace in signoff/pending")
def test_the_ladder_helps_on_every_drawn_size(figures, monkeypatch):
    _, closer = _without_ladder(figures, monkeypatch)
    assert not closer, f"the bare model comes closer to the filament R on {closer}"


def test_agreement_just_past_each_limit():
    for limit in (R_AGREEMENT, C_AGREEMENT, Q_AGREEMENT, SRF_AGREEMENT, NETWORK_Q_AGREEMENT):
        print(f"limit {100 * limit:g} %: 1 +- {limit + 0.001:.3f} fails, 1 +- {limit - 0.001:.3f} passes")
        for model in (1 + limit + 0.001, 1 - limit - 0.001):
            assert relative_difference(model, 1.0) > limit
        for model in (1 + limit - 0.001, 1 - limit + 0.001):
            assert relative_difference(model, 1.0) <= limit


@pytest.mark.parametrize("model, reference", [(math.nan, 1.0), (1.0, math.nan), (math.inf, 1.0), (1.0, math.inf),
                                              (0.0, 1.0), (1.0, 0.0), (-1.0, -1.0), (None, 1.0), ("1", 1.0),
                                              (True, 1.0)])
def test_garbled_figure_fails(model, reference):
    with pytest.raises(ValueError, match="not a positive finite number"):
        relative_difference(model, reference)


def _lumped(r_ohm, l_h, c_f, between_f=0.0):
    # a fixed R, L and shunt C, as a network that does not change with frequency
    return lambda f_hz: (complex(r_ohm, 2 * math.pi * f_hz * l_h), 2j * math.pi * f_hz * c_f, between_f)


def test_reference_srf_of_a_fixed_network_against_the_closed_form():
    r_ohm, l_h, c_f, between_f = 2.0, 1e-9, 50e-15, 20e-15
    expected_hz = math.sqrt(1 / (l_h * (c_f + between_f)) - (r_ohm / l_h) ** 2) / (2 * math.pi)
    found_hz = reference_srf_hz(_lumped(r_ohm, l_h, c_f, between_f), 3e9)
    print(f"closed form {expected_hz / 1e9:.4f} GHz, reference iteration {found_hz / 1e9:.4f} GHz")
    assert found_hz == pytest.approx(expected_hz, rel=1e-9)
    series, shunt, between = _lumped(r_ohm, l_h, c_f, between_f)(found_hz)
    assert abs(input_z_ohm(series, shunt, between, found_hz).imag) < 1e-6 * abs(series)


@pytest.mark.parametrize("branches, message", [
    (_lumped(math.nan, 1e-9, 50e-15), "no self-resonance"),
    (_lumped(1.0, -1e-9, 50e-15), "no self-resonance"),
    (_lumped(1.0, 1e-9, 0.0), "no self-resonance"),
    (_lumped(1e3, 1e-9, 50e-15), "does not resonate"),
    # let the shunt C fall as 1/f^2: every step moves f by the same factor
    (lambda f_hz: (complex(1.0, 2 * math.pi * f_hz * 1e-9), 2j * math.pi * f_hz * 50e-15 * (1e10 / f_hz) ** 2, 0.0),
     "did not settle"),
])
def test_reference_srf_refuses_a_garbled_or_unsettled_network(branches, message):
    with pytest.raises(ValueError, match=message):
        reference_srf_hz(branches, 10e9)


def test_the_choke_is_the_one_spiral_of_its_turns():
    assert choke_name({"a": (6.0, 2.1, 40.0, 2), "b": (4.0, 2.1, 100.0, CHOKE_TURNS)}) == "b"
    assert choke_name({"b": (4.0, 2.1, 100.0, CHOKE_TURNS), "a": (6.0, 2.1, 40.0, 2)}) == "b"
    with pytest.raises(LookupError, match="0 spiral cells"):
        choke_name({"a": (6.0, 2.1, 40.0, 2)})
    with pytest.raises(LookupError, match="2 spiral cells"):
        choke_name({"a": (4.0, 2.1, 60.0, CHOKE_TURNS), "b": (4.0, 2.1, 100.0, CHOKE_TURNS)})
