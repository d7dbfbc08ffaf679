"""Field-solved trace capacitance"""
from pathlib import Path

import numpy as np
import pytest

from odeline import stack as kit_stack
from odeline.models import field_c
from odeline.models.field_c import FieldError, Section, solve
from odeline.tech import KitError

CASES = Path(__file__).resolve().parent / "cases"
EPS0 = 8.8541878128e-12
CELLS = 120
PLATE_TOLERANCE = 0.03  # fringe of a 200:1 plate adds about 1.5 %
SAKURAI_TOLERANCE = 0.06  # the formula's stated error inside its range


def report(label, result):
    print(f"{label}: mesh {result.cells} x {result.cells} intervals, {result.nodes} nodes, "
          f"{result.seconds:.2f} s, ground C {result.ground_f_per_m * 1e12} pF/m")


def test_wide_plate_against_parallel_plate():
    # Set w/h = 200 in one dielectric of er 3.9
    section = Section(1.0, 0.1, ((0.0, 50.0, 3.9),))
    result = solve(section, 200.0, None, CELLS)
    report("plate", result)
    plate_f_per_m = 3.9 * EPS0 * 200.0 / 1.0
    ratio = result.ground_f_per_m[0] / plate_f_per_m
    print(f"plate ratio {ratio:.4f}")
    assert 1.0 <= ratio <= 1 + PLATE_TOLERANCE


@pytest.mark.parametrize("w_um, t_um", [(10.0, 5.0), (3.0, 3.5)])
def test_line_against_sakurai(w_um, t_um):
    # Stay inside the formula's range, 0.3 <= w/h, t/h <= 30, with h = 10 um in one dielectric
    h_um, er = 10.0, 2.0
    section = Section(h_um, t_um, ((0.0, 500.0, er),))
    result = solve(section, w_um, None, CELLS)
    report(f"line w {w_um} t {t_um}", result)
    ratio = result.ground_f_per_m[0] / field_c.sakurai_f_per_m(er, w_um, t_um, h_um)
    print(f"line ratio {ratio:.4f}")
    assert abs(ratio - 1) <= SAKURAI_TOLERANCE


def test_pair_matrix_symmetric_and_below_single():
    section = Section(10.0, 3.0, ((0.0, 500.0, 4.0),))
    alone = solve(section, 6.0, None, CELLS)
    pair = solve(section, 6.0, 2.0, CELLS)
    report("alone", alone)
    report("pair", pair)
    print(f"mutual {pair.mutual_f_per_m * 1e12:.2f} pF/m")
    maxwell = pair.maxwell_f_per_m
    assert maxwell[0, 1] == pytest.approx(maxwell[1, 0], rel=1e-9)
    assert pair.ground_f_per_m[0] == pytest.approx(pair.ground_f_per_m[1], rel=1e-3)
    assert 0 < pair.ground_f_per_m[0] < alone.ground_f_per_m[0]
    assert pair.mutual_f_per_m > 0


def test_turns_side_by_side_share_the_ground_c():
    # Drive four traces together: each stores less C to ground than a pair's, a pair's less than one alone
    section = Section(10.0, 3.0, ((0.0, 500.0, 4.0),))
    alone = solve(section, 6.0, None, CELLS)
    pair = solve(section, 6.0, 2.0, CELLS)
    four = solve(section, 6.0, 2.0, CELLS, turns=4)
    report("four", four)
    print(f"together per trace: alone {alone.together_f_per_m * 1e12:.2f}, pair {pair.together_f_per_m * 1e12:.2f}, "
          f"four {four.together_f_per_m * 1e12:.2f} pF/m")
    assert solve(section, 6.0, 2.0, CELLS, turns=2).maxwell_f_per_m == pytest.approx(pair.maxwell_f_per_m, rel=1e-9)
    assert four.maxwell_f_per_m == pytest.approx(four.maxwell_f_per_m.T, rel=1e-9)
    assert four.ground_f_per_m[0] == pytest.approx(four.ground_f_per_m[3], rel=1e-3)
    assert 0 < four.together_f_per_m < pair.together_f_per_m < alone.together_f_per_m


@pytest.mark.parametrize("s_um, turns", [(2.0, 1), (2.0, 0), (2.0, 2.5), (2.0, True), (None, 3)])
def test_bad_trace_count_fails(s_um, turns):
    section = Section(10.0, 3.0, ((0.0, 500.0, 4.0),))
    with pytest.raises(FieldError, match="trace count"):
        solve(section, 6.0, s_um, CELLS, turns)


def test_mutual_falls_with_spacing():
    section = Section(10.0, 3.0, ((0.0, 500.0, 4.0),))
    near, far = (solve(section, 6.0, s_um, CELLS).mutual_f_per_m for s_um in (2.0, 8.0))
    print(f"mutual at 2 um {near * 1e12:.2f}, at 8 um {far * 1e12:.2f} pF/m")
    assert near > far > 0


def test_higher_er_above_raises_c():
    # Put a second dielectric over the trace, lower then higher than the one under it
    low = Section(10.0, 3.0, ((0.0, 12.0, 4.0), (12.0, 60.0, 1.0)))
    high = Section(10.0, 3.0, ((0.0, 12.0, 4.0), (12.0, 60.0, 7.0)))
    c_low, c_high = (solve(section, 6.0, None, CELLS).ground_f_per_m[0] for section in (low, high))
    print(f"air above {c_low * 1e12:.2f}, er 7 above {c_high * 1e12:.2f} pF/m")
    assert c_high > c_low


def test_kit_section_reads_stack():
    section = field_c.kit_section()
    conductors, _ = kit_stack.read_stack()
    print(f"TopMetal2 at {section.z_um:.2f} um, {section.t_um} um thick, {len(section.dielectrics)} dielectrics")
    assert section.z_um == conductors["TopMetal2"]["z_um"]
    assert section.t_um == conductors["TopMetal2"]["t_um"]


@pytest.mark.parametrize("cells", [0, -5, 2.5, True, None])
def test_bad_mesh_count_fails(cells):
    section = Section(10.0, 3.0, ((0.0, 500.0, 4.0),))
    with pytest.raises(FieldError, match="mesh count"):
        solve(section, 6.0, None, cells)


def test_mesh_count_below_segments_fails():
    # Cut the vertical axis into ground..bottom..top..interface..box top: 4 segments
    section = Section(10.0, 3.0, ((0.0, 20.0, 4.0),))
    print("mesh count 4 solves, 3 fails")
    assert solve(section, 6.0, None, 4).ground_f_per_m[0] > 0
    with pytest.raises(FieldError, match="below"):
        solve(section, 6.0, None, 3)


@pytest.mark.parametrize("w_um, s_um", [(0.0, None), (-1.0, None), (float("nan"), None), (6.0, 0.0),
                                         (6.0, -2.0)])
def test_bad_geometry_fails(w_um, s_um):
    section = Section(10.0, 3.0, ((0.0, 500.0, 4.0),))
    with pytest.raises(FieldError):
        solve(section, w_um, s_um, CELLS)


@pytest.mark.parametrize("dielectrics", [(), ((0.0, 5.0, 4.0), (6.0, 9.0, 4.0)), ((0.0, 5.0, 0.0),),
                                         ((1.0, 5.0, 4.0),)])
def test_bad_section_fails(dielectrics):
    with pytest.raises(FieldError):
        Section(10.0, 3.0, dielectrics)


def test_garbled_stack_fails():
    with pytest.raises(KitError, match="ER"):
        field_c.kit_section(CASES / "ind_stack_garbled_er.itf")


def test_missing_stack_fails():
    with pytest.raises(KitError, match="does not exist"):
        field_c.kit_section(CASES / "no_such_stack.itf")


def test_stack_without_trace_layer_fails():
    with pytest.raises(KitError, match="no conductor"):
        field_c.kit_section(conductor="nokit_metal")


def test_er_lookup_across_interfaces():
    section = Section(10.0, 3.0, ((0.0, 5.0, 4.0), (5.0, 12.0, 6.0)))
    values = section.er_at(np.array([1.0, 6.0, 20.0]))
    print(f"er at 1, 6, 20 um: {values}")
    assert list(values) == [4.0, 6.0, field_c.AIR_ER]
