"""Geometry of the mirrored pair and the current mirrors"""
import klayout.db as db
import pytest

from odeline import library, tech
from odeline.layout import geom
from odeline.primitives.mirror import current_mirror
from odeline.primitives.mos import mos_core

PAIR_LAYERS = ("Activ", "GatPoly", "Cont", "pSD", "Metal1", "Via1", "Metal2")


def _region(cell, name):
    layout = cell.layout()
    index = layout.find_layer(*tech.layer(name))
    return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()


def _labels(cell):
    found = {}
    layout = cell.layout()
    for name in ("Metal1.text", "Metal2.text", "Metal3.text"):
        index = layout.find_layer(*tech.layer(name))
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            found[shape.text.string] = (name, shape.text.x * tech.DBU_UM, shape.text.y * tech.DBU_UM)
    return found


@pytest.mark.parametrize("name", list(library.PAIR_CELLS))
def test_pair_is_its_own_mirror_image(name):
    print(f"layout: {name} against its mirror image about x = 0")
    _, top = library.build_pair(name)
    for layer in PAIR_LAYERS:
        region = _region(top, layer)
        assert not region.is_empty(), f"{layer} is empty"
        assert (region ^ region.transformed(db.Trans.M90)).is_empty(), f"{layer} is not mirror-symmetric"


@pytest.mark.parametrize("name", list(library.PAIR_CELLS))
def test_pair_drains_leave_on_opposite_sides(name):
    _, top = library.build_pair(name)
    labels = _labels(top)
    assert set(labels) == {"DL", "DR", "G", "S", "B"}
    assert labels["DL"][0] == labels["DR"][0] == "Metal2.text"
    assert labels["DL"][1] == pytest.approx(-labels["DR"][1]) and labels["DR"][1] > 0
    assert labels["G"][1] == labels["S"][1] == labels["B"][1] == 0


@pytest.mark.parametrize("name", list(library.PAIR_CELLS))
def test_pair_holds_both_devices_in_one_ring(name):
    fingers, finger_w_um, l_um, mult, dummies = library.PAIR_CELLS[name]
    _, top = library.build_pair(name)
    rings = [inst.cell for inst in top.each_inst() if inst.cell.name.startswith("guard_ring_")]
    assert len(rings) == 1
    channels = (_region(top, "GatPoly") & _region(top, "Activ")).merged()
    assert channels.count() == 2 * (fingers * mult + 2 * dummies)
    ring_w_dbu = geom.to_dbu(library.RING_W_UM)
    hole = db.Region(_region(rings[0], "Activ").bbox().enlarged(-ring_w_dbu, -ring_w_dbu))
    assert ((_region(top, "Activ") - _region(rings[0], "Activ")) - hole).is_empty()


@pytest.mark.parametrize("name", list(library.MIRROR_CELLS))
def test_mirror_reference_at_the_centroid(name):
    print(f"layout: {name} reference position and finger count")
    output_fingers, rows, finger_w_um, l_um, dummies = library.MIRROR_CELLS[name]
    _, top = library.build_mirror(name)
    rows_by_height = sorted((inst for inst in top.each_inst() if inst.cell.name.startswith("core_")),
                            key=lambda inst: inst.bbox().center().y)
    assert len(rows_by_height) == rows
    # only the middle row holds a reference drain, and that row is centred on the axis
    holding = [index for index, inst in enumerate(rows_by_height) if inst.cell.name.split("_s")[-1].count("_r")]
    assert holding == [rows // 2]
    assert abs(rows_by_height[rows // 2].bbox().center().x) <= geom.to_dbu(0.01)
    channels = (_region(top, "GatPoly") & _region(top, "Activ")).merged()
    assert channels.count() == output_fingers + 2 + 2 * dummies * rows


@pytest.mark.parametrize("name", list(library.MIRROR_CELLS))
def test_mirror_ports(name):
    _, top = library.build_mirror(name)
    labels = _labels(top)
    assert {key: value[0] for key, value in labels.items()} == {
        "IREF": "Metal1.text", "OUT": "Metal2.text", "S": "Metal3.text", "B": "Metal1.text"}


def test_mirror_refuses_sizes_it_cannot_draw():
    for output_fingers, rows in ((120, 4), (84, 2), (122, 5), (90, 3)):
        with pytest.raises(ValueError):
            current_mirror(geom.new_layout(), output_fingers, rows, 1.25, 0.13, 1, 1.0, 1.0, 2.0, 0.6, 0.36)


def test_reference_drain_out_of_the_row_fails():
    with pytest.raises(ValueError):
        mos_core(geom.new_layout(), 2, 1.25, 0.13, 3, 1, 0.6, reference_drains=(3,))
    with pytest.raises(ValueError):
        mos_core(geom.new_layout(), 2, 1.25, 0.13, 3, 1, 0.6, reference_drains=(-1,))
