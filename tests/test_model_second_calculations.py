"""Spiral model against the filament and field solves"""
import pytest

from odeline import library
from odeline.models import field_c, filament, inductor

R_AGREEMENT = 0.25   # the model's series R against the filament R at 10 GHz
C_AGREEMENT = 0.20   # the model's C per length against the field-solved one of a lone trace
AT_HZ = 10e9
# coarser than the solvers' defaults: within 2 % of them at 10 GHz and well under a minute in all
ACROSS_WIDTH, ACROSS_THICKNESS = 8, 4
CELLS = 120

R_MISS = pytest.mark.xfail(strict=True, reason="listed miss miss:model_r_over_filament in signoff/pending")
C_MISS = pytest.mark.xfail(strict=True, reason="listed miss miss:model_c_over_field in signoff/pending")


def relative_difference(model, reference):
    return abs(model / reference - 1)


@pytest.mark.parametrize("name", [pytest.param(name, marks=R_MISS) for name in library.SPIRAL_CELLS])
def test_series_r_against_the_filament_solve(name):
    layout, top = library.build_spiral(name)
    r_ohm, _ = filament.spiral_r_l(top, [AT_HZ], ACROSS_WIDTH, ACROSS_THICKNESS)
    model_ohm = inductor.Spiral(*library.SPIRAL_CELLS[name]).series_r_ohm(AT_HZ)
    print(f"second calculation: {name} R at 10 GHz, model {model_ohm:.3f} ohm, filament {r_ohm[0]:.3f} ohm "
          f"({ACROSS_WIDTH} x {ACROSS_THICKNESS} filaments a segment)")
    assert relative_difference(model_ohm, r_ohm[0]) <= R_AGREEMENT


@pytest.mark.parametrize("name", [pytest.param(name, marks=C_MISS) for name in library.SPIRAL_CELLS])
def test_c_per_length_against_the_field_solve(name):
    w_um, s_um, d_um, turns = library.SPIRAL_CELLS[name]
    values = inductor.stack_values()
    model_f_per_m = field_c.sakurai_f_per_m(values.trace_er, w_um, values.trace_t_um, values.trace_height_um)
    field_f_per_m = float(field_c.solve(field_c.kit_section(), w_um, None, CELLS).ground_f_per_m[0])
    print(f"second calculation: {name} C per length, model {model_f_per_m * 1e12:.2f} pF/m, "
          f"field {field_f_per_m * 1e12:.2f} pF/m ({CELLS} x {CELLS} mesh)")
    assert relative_difference(model_f_per_m, field_f_per_m) <= C_AGREEMENT


def test_agreement_just_past_each_limit():
    assert relative_difference(1.251, 1.0) > R_AGREEMENT and relative_difference(0.749, 1.0) > R_AGREEMENT
    assert relative_difference(1.249, 1.0) <= R_AGREEMENT
    assert relative_difference(1.201, 1.0) > C_AGREEMENT and relative_difference(0.799, 1.0) > C_AGREEMENT
    assert relative_difference(1.199, 1.0) <= C_AGREEMENT
