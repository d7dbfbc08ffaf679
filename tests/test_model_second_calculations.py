"""Spiral model against the filament and field solves"""
import math

import pytest

from odeline import library
from odeline.extract.segments import spiral_segments
from odeline.extract.spiral_netlist import leads
from odeline.models import field_c, filament, inductor

R_AGREEMENT = 0.25      # series R, model against filament
C_AGREEMENT = 0.20      # C per length, model against field
Q_SRF_AGREEMENT = 0.25  # Q at 10 GHz and self-resonance, model against the two solves together
AT_HZ = 10e9
# coarser than the solvers' defaults: within 2 % of them at 10 GHz and a few seconds in all
ACROSS_WIDTH, ACROSS_THICKNESS = 8, 4
CELLS = 120

SRF_MISS = pytest.mark.xfail(strict=True, reason="listed miss miss:model_srf_over_field in signoff/pending")
Q_MISS = pytest.mark.xfail(strict=True, reason="listed miss miss:model_choke_q_over_field in signoff/pending")
TURN_C_MISS = pytest.mark.xfail(strict=True, reason="listed miss miss:model_turn_c in signoff/pending")
CHOKE = "ind_w4_s2p1_d108p02_n4"


def relative_difference(model, reference):
    return abs(model / reference - 1)


def model_c_per_m(w_um):
    """The model's oxide C per length of one trace, as shunt_elements takes it."""
    values = inductor.stack_values()
    geometry = (inductor.SAKURAI_AREA * w_um / values.trace_height_um
                + inductor.SAKURAI_FRINGE * (values.trace_t_um / values.trace_height_um) ** inductor.SAKURAI_EXPONENT)
    return (inductor.effective_er(values.trace_er, w_um, values.trace_height_um) * inductor.kit_stack.EPS0_F_PER_M
            * geometry)


@pytest.fixture(scope="module")
def figures():
    """Per cell: the model's and the two solves' R, C, Q and self-resonance, each side with what it lacks.

    The filament path runs from LA to LB through the leads but has no vias; the model has vias but
    no leads. Add the model's via R to the filaments and the extracted leads' R to the model.
    """
    section, table = field_c.kit_section(), {}
    for name, size in library.SPIRAL_CELLS.items():
        spiral = inductor.Spiral(*size)
        layout, top = library.build_spiral(name)
        lead_a, lead_b = leads(top)
        values = inductor.stack_values()
        via_ohm = spiral.via_arrays() * values.via_rpv_ohm / spiral.vias_per_array()
        r_ohm, l_h = filament.spiral_r_l(top, [AT_HZ], ACROSS_WIDTH, ACROSS_THICKNESS)
        field_f_per_m = float(field_c.solve(section, size[0], None, CELLS).ground_f_per_m[0])
        trace_m = sum(segment.length_um for segment in spiral_segments(top) if segment.layer == "TopMetal2") * 1e-6
        omega = 2 * math.pi * AT_HZ
        # put half the trace's field-solved C at the driven port, as the model's pi does
        port_f = field_f_per_m * trace_m / 2
        solved_in = 1 / (1 / complex(r_ohm[0] + via_ohm, omega * l_h[0]) + 1j * omega * port_f)
        model_in = lead_a.r_ohm + lead_b.r_ohm + 1 / spiral.y_matrix(AT_HZ)[0, 0]
        table[name] = {
            "r_model_ohm": spiral.series_r_ohm(AT_HZ) + lead_a.r_ohm + lead_b.r_ohm,
            "r_solved_ohm": r_ohm[0] + via_ohm,
            "c_model_f_per_m": model_c_per_m(size[0]), "c_solved_f_per_m": field_f_per_m,
            "q_model": model_in.imag / model_in.real, "q_solved": solved_in.imag / solved_in.real,
            "srf_model_hz": spiral.srf_hz(), "srf_solved_hz": 1 / (2 * math.pi * math.sqrt(l_h[0] * port_f)),
            "via_ohm": via_ohm, "lead_ohm": lead_a.r_ohm + lead_b.r_ohm,
        }
        row = table[name]
        print(f"second calculation: {name} at 10 GHz ({ACROSS_WIDTH} x {ACROSS_THICKNESS} filaments a segment, "
              f"{CELLS} x {CELLS} mesh): R {row['r_model_ohm']:.3f} / {row['r_solved_ohm']:.3f} ohm, "
              f"C {row['c_model_f_per_m'] * 1e12:.2f} / {row['c_solved_f_per_m'] * 1e12:.2f} pF/m, "
              f"Q {row['q_model']:.2f} / {row['q_solved']:.2f}, "
              f"self-resonance {row['srf_model_hz'] / 1e9:.1f} / {row['srf_solved_hz'] / 1e9:.1f} GHz")
    return table


@pytest.mark.parametrize("name", list(library.SPIRAL_CELLS))
def test_series_r_against_the_filament_solve(figures, name):
    row = figures[name]
    assert relative_difference(row["r_model_ohm"], row["r_solved_ohm"]) <= R_AGREEMENT


@pytest.mark.parametrize("name", list(library.SPIRAL_CELLS))
def test_c_per_length_against_the_field_solve(figures, name):
    row = figures[name]
    assert relative_difference(row["c_model_f_per_m"], row["c_solved_f_per_m"]) <= C_AGREEMENT


@pytest.mark.parametrize("name", [pytest.param(name, marks=Q_MISS) if name == CHOKE else name
                                  for name in library.SPIRAL_CELLS])
def test_q_against_the_solves(figures, name):
    row = figures[name]
    assert relative_difference(row["q_model"], row["q_solved"]) <= Q_SRF_AGREEMENT


@pytest.mark.parametrize("name", [pytest.param(name, marks=SRF_MISS) for name in library.SPIRAL_CELLS])
def test_self_resonance_against_the_solves(figures, name):
    row = figures[name]
    assert relative_difference(row["srf_model_hz"], row["srf_solved_hz"]) <= Q_SRF_AGREEMENT


@pytest.mark.parametrize("name", [pytest.param(name, marks=TURN_C_MISS) for name in library.SPIRAL_CELLS])
def test_c_between_terminals_against_the_turn_to_turn_field(name):
    # take the field-solved C between neighbouring turns along each inner turn's length, with a turn's
    # share of the voltage, 1/n, across it: C between the terminals that stores the same energy
    w_um, s_um, d_um, turns = library.SPIRAL_CELLS[name]
    spiral = inductor.Spiral(w_um, s_um, d_um, turns)
    mutual_f_per_m = field_c.solve(field_c.kit_section(), w_um, s_um, CELLS).mutual_f_per_m
    neighbours_m = sum(inductor.OCTAGON_PERIMETER_PER_WIDTH * (d_um + w_um + 2 * k * (w_um + s_um))
                       for k in range(turns - 1)) * 1e-6
    field_between_f = mutual_f_per_m * neighbours_m / turns ** 2
    model_between_f = spiral.shunt_elements().c_between_f
    print(f"second calculation: {name} C between the terminals, model {model_between_f * 1e15:.2f} fF "
          f"(underpasses only), turn-to-turn field {field_between_f * 1e15:.2f} fF")
    assert relative_difference(model_between_f, field_between_f) <= C_AGREEMENT


def test_a_model_without_its_ladder_misses_the_filament_r(figures, monkeypatch):
    # take the ladder out of a copy of the model in this process, as a faulty model would have it
    monkeypatch.setattr(inductor.Spiral, "ladder", lambda self: [])
    missed = []
    for name, size in library.SPIRAL_CELLS.items():
        row = figures[name]
        bare_ohm = inductor.Spiral(*size).series_r_ohm(AT_HZ) + row["lead_ohm"]
        difference = relative_difference(bare_ohm, row["r_solved_ohm"])
        print(f"second calculation: {name} without the ladder, R {bare_ohm:.3f} / {row['r_solved_ohm']:.3f} ohm, "
              f"{100 * difference:.1f} % off")
        if difference > R_AGREEMENT:
            missed.append(name)
    assert missed == ["ind_w8_s2p1_d66_n2", "ind_w8_s2p1_d86p56_n2"]


def test_agreement_just_past_each_limit():
    assert relative_difference(1.251, 1.0) > R_AGREEMENT and relative_difference(0.749, 1.0) > R_AGREEMENT
    assert relative_difference(1.249, 1.0) <= R_AGREEMENT
    assert relative_difference(1.201, 1.0) > C_AGREEMENT and relative_difference(0.799, 1.0) > C_AGREEMENT
    assert relative_difference(1.199, 1.0) <= C_AGREEMENT
