"""Geometry of the drawn MOS cells: fingers, gate length and width, labels, the ring around them."""
import klayout.db as db
import pytest

from odeline import library, tech
from odeline.layout import geom
from odeline.primitives.mos import mos, mos_name


def _region(cell, name):
    layout = cell.layout()
    number, datatype = tech.layer(name)
    index = layout.find_layer(number, datatype)
    return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()


def _labels(cell):
    found = {}
    layout = cell.layout()
    for name in ("Metal1.text", "Metal2.text"):
        index = layout.find_layer(*tech.layer(name))
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            found[shape.text.string] = name
    return found


@pytest.mark.parametrize("name", list(library.MOS_CELLS))
def test_fingers_length_and_width(name):
    fingers, finger_w_um, l_um, mult, dummies = library.MOS_CELLS[name]
    _, top = library.build_mos(name)
    channels = (_region(top, "GatPoly") & _region(top, "Activ")).merged()
    boxes = [piece.bbox() for piece in channels.each()]
    assert len(boxes) == fingers * mult + 2 * dummies
    for b in boxes:
        assert b.width() * tech.DBU_UM == pytest.approx(l_um)
        assert b.height() * tech.DBU_UM == pytest.approx(finger_w_um)


@pytest.mark.parametrize("name", list(library.MOS_CELLS))
def test_ports_labelled_in_top_cell(name):
    _, top = library.build_mos(name)
    assert _labels(top) == {"D": "Metal2.text", "G": "Metal1.text", "S": "Metal1.text", "B": "Metal1.text"}


@pytest.mark.parametrize("name", list(library.MOS_CELLS))
def test_ring_encloses_the_row(name):
    _, top = library.build_mos(name)
    ring = next(inst.cell for inst in top.each_inst() if inst.cell.name.startswith("guard_ring_"))
    core = next(inst.cell for inst in top.each_inst() if inst.cell.name.startswith("core_"))
    ring_w_dbu = geom.to_dbu(library.RING_W_UM)
    hole = db.Region(_region(ring, "Activ").bbox().enlarged(-ring_w_dbu, -ring_w_dbu))
    assert (hole & _region(ring, "Activ")).is_empty()  # the ring's hole holds no ring Activ
    assert (_region(core, "Activ") - hole).is_empty()   # the row lies inside that hole
    assert (_region(core, "Activ") & _region(ring, "pSD")).is_empty()


def test_name_states_the_sizes():
    assert mos_name(10, 1.25, 0.13, 3) == "nmos_f10_w1p25_l0p13_m3"


def test_garbled_sizes_fail():
    with pytest.raises(ValueError):
        mos(geom.new_layout(), 0, 1.25, 0.13, 3, 1, 0.6, 0.6, 0.36)
    with pytest.raises(ValueError, match="Gat.a1"):
        mos(geom.new_layout(), 10, 1.25, 0.12, 3, 1, 0.6, 0.6, 0.36)
    with pytest.raises(ValueError, match="contact"):
        mos(geom.new_layout(), 10, 0.2, 0.13, 3, 1, 0.6, 0.6, 0.36)
