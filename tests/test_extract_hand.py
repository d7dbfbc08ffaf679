"""Hand R and C of the TopMetal2 test line"""
from pathlib import Path

import pytest
from extract_cases import load_line

from odeline import tech
from odeline.extract import hand
from odeline.layout import geom
from odeline.models import field_c

CASES = Path(__file__).resolve().parent / "cases"
EPS0_F_PER_UM = 8.8541878128e-18
# the limit the extractor's line is held to
LINE_TOLERANCE = 0.25


def test_r_from_the_stack_file():
    line = load_line()
    r_ohm = hand.line_r_ohm("TopMetal2", line.port_spacing_um(), line.WIDTH_UM)
    print(f"hand: line R {r_ohm:.4f} ohm between the pins' centres")
    # Take 0.011 ohm per square over 199 um of 8 um width
    assert r_ohm == pytest.approx(0.011 * 199.0 / 8.0, rel=1e-9)


def test_c_by_hand_from_the_stack_rows():
    line = load_line()
    c_f = hand.line_c_f("TopMetal2", line.LENGTH_UM, line.WIDTH_UM)
    # Stack the dielectrics under TopMetal2 as the kit's stack file lists them (um, er)
    below = [(0.4, 8.85), (0.4, 3.95), (0.04, 6.5), (0.64, 4.1), (0.92, 4.1), (1.03, 4.1), (1.03, 4.1),
             (1.03, 4.1), (1.34, 4.1), (4.8, 4.1)]
    h_um = sum(t for t, _ in below)
    er = h_um / sum(t / e for t, e in below)
    expected_f = EPS0_F_PER_UM * er * (1.15 * 8.0 * 200.0 / h_um + 1.40 * (3.0 / h_um) ** 0.222 * 2 * (200.0 + 8.0))
    print(f"hand: line C {c_f * 1e15:.3f} fF over h {h_um:.2f} um, er {er:.3f}")
    assert c_f == pytest.approx(expected_f, rel=1e-9)


def test_factor_two_is_caught_both_ways():
    line = load_line()
    for label, value in (("R", hand.line_r_ohm("TopMetal2", line.port_spacing_um(), line.WIDTH_UM)),
                         ("C", hand.line_c_f("TopMetal2", line.LENGTH_UM, line.WIDTH_UM))):
        print(f"hand: {label} {value:.4g} against half, double and just inside the limit")
        assert not hand.within(2 * value, value, LINE_TOLERANCE)
        assert not hand.within(value / 2, value, LINE_TOLERANCE)
        assert not hand.within(1.26 * value, value, LINE_TOLERANCE)
        assert not hand.within(0.74 * value, value, LINE_TOLERANCE)
        assert hand.within(1.24 * value, value, LINE_TOLERANCE)
        assert hand.within(0.76 * value, value, LINE_TOLERANCE)


def test_factor_limit_both_ways():
    assert hand.within_factor(1.49, 1.0, 1.5) and hand.within_factor(1 / 1.49, 1.0, 1.5)
    assert not hand.within_factor(1.51, 1.0, 1.5) and not hand.within_factor(1 / 1.51, 1.0, 1.5)


@pytest.mark.parametrize("found, expected", [(float("nan"), 1.0), (1.0, float("nan")), (None, 1.0), (1.0, 0.0)])
def test_bad_figures_fail(found, expected):
    with pytest.raises(ValueError):
        hand.within(found, expected, LINE_TOLERANCE)
    with pytest.raises(ValueError):
        hand.within_factor(found, expected, 1.5)


def test_hand_c_against_the_field_solve():
    # Expect the homogeneous formula above the 2D solve: the line's top sees nitride and air, not oxide
    line = load_line()
    section = field_c.kit_section()
    solved = field_c.solve(section, line.WIDTH_UM, None, field_c.DEFAULT_CELLS)
    per_um_f = solved.ground_f_per_m[0] * 1e-6
    hand_per_um_f = (hand.line_c_f("TopMetal2", 2000.0, line.WIDTH_UM) - hand.line_c_f("TopMetal2", 1000.0, line.WIDTH_UM)) / 1000.0
    ratio = per_um_f / hand_per_um_f
    print(f"hand: field solve {per_um_f * 1e18:.2f} aF/um, hand {hand_per_um_f * 1e18:.2f} aF/um, ratio {ratio:.3f}")
    assert hand.within(per_um_f, hand_per_um_f, LINE_TOLERANCE)


@pytest.mark.parametrize("length_um, width_um", [(0.0, 8.0), (200.0, -8.0), (float("nan"), 8.0), (200.0, None)])
def test_bad_sizes_fail(length_um, width_um):
    with pytest.raises(ValueError):
        hand.line_r_ohm("TopMetal2", length_um, width_um)
    with pytest.raises(ValueError):
        hand.line_c_f("TopMetal2", length_um, width_um)


@pytest.mark.parametrize("layer, path", [("Metal9", None), ("TopMetal2", CASES / "nokit.itf"),
                                         ("TopMetal2", CASES / "ind_stack_garbled_er.itf"),
                                         ("TopMetal2", CASES / "ind_stack_no_rpsq.itf")])
def test_bad_stacks_fail(layer, path):
    with pytest.raises(tech.KitError):
        hand.line_r_ohm(layer, 200.0, 8.0, path)
    with pytest.raises(tech.KitError):
        hand.line_c_f(layer, 200.0, 8.0, path)


def test_line_layout_as_drawn(tmp_path):
    line = load_line()
    path = line.write(tmp_path)
    layout, cell = geom.read_top_cell(path, RuntimeError)
    print(f"hand: wrote {path.name}, box {geom.bbox_um(cell)}")
    assert cell.name == "line_tm2_200x8"
    assert geom.bbox_um(cell) == pytest.approx((0.0, -4.0, 200.0, 4.0))
    texts = {}
    for shape in cell.shapes(layout.find_layer(*tech.layer("TopMetal2.text"))).each():
        texts[shape.text.string] = (shape.text.x * layout.dbu, shape.text.y * layout.dbu)
    assert texts == {"A": pytest.approx((0.5, 0.0)), "B": pytest.approx((199.5, 0.0))}
    assert (CASES / "line_tm2_200x8.spice").read_text().count(".subckt line_tm2_200x8 A B") == 1
