"""Spiral inductor cells and their Greenhouse inductance"""
import math

import klayout.db as db
import pytest

from odeline import library, tech
from odeline.extract import greenhouse, segments
from odeline.extract.greenhouse import InductanceError, inductance_h, l_difference
from odeline.extract.segments import Segment, SegmentError, spiral_segments
from odeline.layout import geom
from odeline.models import inductor
from odeline.primitives.spiral import (NO_FILL_LAYERS, SpiralError, plan_spiral, spiral_inductor, spiral_name)

LG = "ind_w6_s2p1_d43p7_n2"
CHOKE = "ind_w4_s2p1_d94_n4"
L_AGREEMENT = 0.10  # model L against the Greenhouse sum of the drawn segments


def _region(cell, name):
    index = cell.layout().find_layer(*tech.layer(name))
    return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()


def _texts(cell, name):
    index = cell.layout().find_layer(*tech.layer(name))
    if index is None:
        return {}
    return {shape.text.string: (shape.text.x, shape.text.y) for shape in cell.shapes(index).each(db.Shapes.STexts)}


def _build(name):
    return library.build_spiral(name)


def wheeler_h(w_um, s_um, d_um, turns):
    """Modified Wheeler (Mohan et al.), octagon: L = K1 mu0 n^2 d_avg / (1 + K2 rho), K1 2.25, K2 3.55."""
    d_out_um = d_um + 2 * turns * w_um + 2 * (turns - 1) * s_um
    d_avg_m = (d_um + d_out_um) / 2 * 1e-6
    fill = (d_out_um - d_um) / (d_out_um + d_um)
    return 2.25 * 4e-7 * math.pi * turns ** 2 * d_avg_m / (1 + 3.55 * fill)


@pytest.mark.parametrize("name", list(library.SPIRAL_CELLS))
def test_name_states_the_sizes(name):
    w_um, s_um, d_um, turns = library.SPIRAL_CELLS[name]
    _, top = _build(name)
    print(f"{name}: drawn as {top.name}")
    assert top.name == name == spiral_name(w_um, s_um, d_um, turns)


@pytest.mark.parametrize("name", list(library.SPIRAL_CELLS))
def test_octagon_is_symmetric_about_its_axis(name):
    w_um, s_um, d_um, turns = library.SPIRAL_CELLS[name]
    plan = plan_spiral(w_um, s_um, d_um, turns)
    _, top = _build(name)
    print(f"{name}: TopMetal2 outside the crossing windows, and both top metals inside them, against x = 0")
    windows = db.Region(db.Box(-plan.gap, -10 * plan.marker_apothem, plan.gap, 10 * plan.marker_apothem))
    outside = _region(top, "TopMetal2") - windows
    inside = (_region(top, "TopMetal2") + _region(top, "TopMetal1")).merged() & windows
    for part in (outside, inside, _region(top, "IND.drawing")):
        assert not part.is_empty()
        assert (part ^ part.transformed(db.Trans.M90)).is_empty()


@pytest.mark.parametrize("name", list(library.SPIRAL_CELLS))
def test_turns_are_topmetal2_pieces(name):
    turns = library.SPIRAL_CELLS[name][3]
    _, top = _build(name)
    marker = _region(top, "IND.drawing")
    pieces = (_region(top, "TopMetal2") & marker).merged().count()
    print(f"{name}: {pieces} TopMetal2 pieces for {turns} turns")
    assert pieces == turns


@pytest.mark.parametrize("name", list(library.SPIRAL_CELLS))
def test_ports_leave_on_one_side(name):
    _, top = _build(name)
    metal = _texts(top, "TopMetal1.text")
    marker = _texts(top, "IND.text")
    print(f"{name}: ports {metal}")
    assert set(metal) == set(marker) == {"LA", "LB"}
    assert metal["LA"][1] == metal["LB"][1] == 0 == top.dbbox().bottom + 1
    assert metal["LA"][0] == -metal["LB"][0] < 0
    for port, (x, y) in metal.items():
        assert not (_region(top, "TopMetal1") & db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).is_empty(), port


@pytest.mark.parametrize("name", list(library.SPIRAL_CELLS))
def test_markers_cover_the_spiral(name):
    _, top = _build(name)
    marker = _region(top, "IND.drawing")
    metal = (_region(top, "TopMetal2") + _region(top, "TopMetal1")).merged()
    assert marker.count() == 1
    # leads cross the marker's edge to their pins; everything else lies inside
    assert (metal - marker).bbox().top <= 0
    assert _region(top, "IND.pin").count() == 2
    assert (_region(top, "IND.pin") - _region(top, "TopMetal1.pin")).is_empty()
    for layer in NO_FILL_LAYERS:
        assert (_region(top, layer) ^ marker).is_empty(), layer
    device = _texts(top, "TEXT.drawing")
    assert "inductor2" in device
    assert marker.bbox().contains(db.Point(*device["inductor2"]))


@pytest.mark.parametrize("w_um, s_um, d_um, turns, words", [
    (8, 2.1, 48, 0, "turns"),
    (8, 2.1, 48, 2.0, "turns"),
    (-8, 2.1, 48, 2, "w must be positive"),
    (8, 2.1, 0, 2, "d must be positive"),
    (8, 2.1, float("nan"), 2, "d must be positive"),
    (1.99, 2.1, 48, 2, "TM2.a"),
    (8, 1.99, 48, 2, "TM2.b"),
    (8, 2.1, 46, 2, "too small"),
    (8, 2.1, 40, 2, "too small"),
    (8, 2.1, 20, 4, "too small"),
    (8, 2.1, 48.005, 2, "multiple"),
])
def test_garbled_sizes_fail(w_um, s_um, d_um, turns, words):
    print(f"w {w_um} s {s_um} d {d_um} turns {turns}: refused")
    with pytest.raises(SpiralError, match=words.replace("w must be positive", "w must be a positive")
                       .replace("d must be positive", "d must be a positive")):
        spiral_inductor(geom.new_layout(), w_um, s_um, d_um, turns)


def test_least_diameter_is_drawn():
    print("w 8 s 2.1 d 48, 2 turns: drawn just over the least d, 47.92 um")
    assert spiral_inductor(geom.new_layout(), 8, 2.1, 48, 2).name == "ind_w8_s2p1_d48_n2"


def _bar_cell(length_um, width_um):
    layout = geom.new_layout()
    cell = layout.create_cell("bar")
    geom.box(cell, "TopMetal2", 0, -width_um / 2, length_um, width_um / 2)
    geom.label(cell, "TopMetal2.text", "LA", 0.5, 0)
    geom.label(cell, "TopMetal2.text", "LB", length_um - 0.5, 0)
    return layout, cell


@pytest.mark.parametrize("length_um, width_um", [(100.0, 8.0), (200.0, 4.0), (30.0, 10.0)])
def test_straight_bar_against_closed_form(length_um, width_um):
    layout, cell = _bar_cell(length_um, width_um)
    found = spiral_segments(cell)
    assert len(found) == 1 and found[0].layer == "TopMetal2"
    thickness_um = found[0].thickness_um
    # closed form: L = 2e-7 l [ln(2l/(w+t)) + 0.50049 + (w+t)/(3l)], l w t in m
    l_m, wt_m = length_um * 1e-6, (width_um + thickness_um) * 1e-6
    hand_h = 2e-7 * l_m * (math.log(2 * l_m / wt_m) + 0.50049 + wt_m / (3 * l_m))
    drawn_h = inductance_h(found)
    print(f"bar {length_um} x {width_um} um, t {thickness_um} um: {drawn_h * 1e12:.3f} pH, hand {hand_h * 1e12:.3f} pH")
    assert found[0].length_um == pytest.approx(length_um, abs=1e-3)
    assert found[0].width_um == pytest.approx(width_um, abs=1e-3)
    assert drawn_h == pytest.approx(hand_h, rel=1e-6)


def test_lg_against_modified_wheeler():
    w_um, s_um, d_um, turns = library.SPIRAL_CELLS[LG]
    layout, top = _build(LG)
    drawn_h = inductance_h(spiral_segments(top))
    hand_h = wheeler_h(w_um, s_um, d_um, turns)
    print(f"{LG}: Greenhouse {drawn_h * 1e9:.3f} nH, modified Wheeler {hand_h * 1e9:.3f} nH, "
          f"ratio {drawn_h / hand_h:.3f}")
    assert drawn_h == pytest.approx(hand_h, rel=0.05)


@pytest.mark.parametrize("name", list(library.SPIRAL_CELLS))
def test_every_size_against_the_model(name):
    w_um, s_um, d_um, turns = library.SPIRAL_CELLS[name]
    layout, top = _build(name)
    found = spiral_segments(top)
    drawn_h = inductance_h(found)
    model_h = inductor.Spiral(w_um, s_um, d_um, turns).series_l_h()
    print(f"{name}: {len(found)} segments, Greenhouse {drawn_h * 1e9:.3f} nH, model {model_h * 1e9:.3f} nH, "
          f"difference {100 * l_difference(drawn_h, model_h):.1f} %")
    assert l_difference(drawn_h, model_h) <= L_AGREEMENT


WIDE_D_UM = 108.02


@pytest.mark.parametrize("wrong", ["one turn more", pytest.param("width doubled", marks=pytest.mark.xfail(
    strict=True, raises=SegmentError, reason="listed miss miss:spiral_walk_wide_choke in signoff/pending"))])
def test_a_wrongly_drawn_choke_misses_the_agreement(wrong):
    # draw the choke wrong, as a faulty drawing would, and hold it to the model of the intended size
    w_um, s_um, d_um, turns = library.SPIRAL_CELLS[CHOKE]
    # draw twice the width at a larger d: the cell refuses it at the choke's own d
    drawn = (w_um, s_um, d_um, turns + 1) if wrong == "one turn more" else (2 * w_um, s_um, WIDE_D_UM, turns)
    layout = geom.new_layout()
    drawn_h = inductance_h(spiral_segments(spiral_inductor(layout, *drawn)))
    model_h = inductor.Spiral(w_um, s_um, d_um, turns).series_l_h()
    print(f"choke drawn with {wrong}: Greenhouse {drawn_h * 1e9:.3f} nH, model {model_h * 1e9:.3f} nH, "
          f"difference {100 * l_difference(drawn_h, model_h):.0f} %")
    assert l_difference(drawn_h, model_h) > L_AGREEMENT


def test_agreement_just_past_ten_percent():
    assert l_difference(1.101e-9, 1e-9) > L_AGREEMENT
    assert l_difference(1e-9, 1.101e-9) > L_AGREEMENT
    assert l_difference(1.099e-9, 1e-9) <= L_AGREEMENT
    for bad in ((0.0, 1e-9), (1e-9, -1e-9), (math.nan, 1e-9)):
        with pytest.raises(ValueError):
            l_difference(*bad)


def _segment(start, end, z_um=10.0, width_um=4.0, thickness_um=3.0):
    return Segment("TopMetal2", start, end, width_um, thickness_um, z_um)


def test_path_runs_from_la_to_lb():
    layout, top = _build(LG)
    found = spiral_segments(top)
    assert found[0].start[0] < 0 < found[-1].end[0]
    for one, other in zip(found, found[1:]):
        assert math.dist(one.end, other.start) < 1e-6


def test_neumann_matches_closed_form_for_parallel_filaments():
    one = _segment((0, 0), (100, 0))
    other = _segment((30, 20), (150, 20))
    closed_h = greenhouse.parallel_filaments_h(0, 100, 30, 150, 20)
    numeric_h = greenhouse.neumann_filaments_h(one, other)
    print(f"parallel filaments: closed form {closed_h * 1e12:.4f} pH, Neumann {numeric_h * 1e12:.4f} pH")
    assert numeric_h == pytest.approx(closed_h, rel=1e-6)


def test_mutual_is_symmetric_and_signed():
    straight = _segment((0, 0), (100, 0))
    slanted = _segment((120, 10), (170, 60))
    back = _segment((100, 30), (0, 30))
    assert greenhouse.mutual_h(straight, slanted) == pytest.approx(greenhouse.mutual_h(slanted, straight), rel=1e-9)
    assert greenhouse.mutual_h(straight, slanted) > 0
    assert greenhouse.mutual_h(straight, back) < 0
    assert greenhouse.mutual_h(straight, _segment((50, 10), (50, 90))) == 0


@pytest.mark.parametrize("bad", [
    [],
    [_segment((0, 0), (0, 0))],
    [_segment((0, 0), (10, 0), width_um=0)],
    [_segment((0, 0), (10, 0), thickness_um=-1)],
])
def test_garbled_segments_fail(bad):
    with pytest.raises(InductanceError):
        inductance_h(bad)


def test_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(SegmentError, match="does not exist"):
        spiral_segments(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(SegmentError, match="cannot be read"):
        spiral_segments(garbled)


def test_unlabelled_spiral_fails():
    layout, top = _build(LG)
    for name in ("TopMetal1.text", "TopMetal2.text"):
        index = layout.find_layer(*tech.layer(name))
        if index is not None:
            top.shapes(index).clear()
    with pytest.raises(SegmentError, match="no label"):
        spiral_segments(top)


def test_broken_spiral_fails():
    layout, top = _build(LG)
    index = layout.find_layer(*tech.layer("TopMetal2"))
    region = db.Region(top.shapes(index)) - db.Region(db.Box(-60000, 70000, -20000, 75000))
    top.shapes(index).clear()
    top.shapes(index).insert(region)
    with pytest.raises(SegmentError, match="short of the end port"):
        spiral_segments(top)
