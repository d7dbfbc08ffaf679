"""Geometry helpers on kit layers"""
import math
from pathlib import Path

import klayout.db as db

from odeline import tech


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    return layout


def layer_index(layout, name):
    number, datatype = tech.layer(name)
    return layout.layer(number, datatype)


def to_dbu(value_um):
    """um to database units, refusing a value off the kit's 1 nm grid."""
    count = round(value_um / tech.DBU_UM)
    if abs(count * tech.DBU_UM - value_um) > 1e-6:
        raise ValueError(f"{value_um} um is off the {tech.DBU_UM} um grid")
    return count


def snap_um(value_um):
    """Round a computed coordinate to the kit's grid."""
    return round(value_um / tech.DBU_UM) * tech.DBU_UM


def box(cell, layer_name, x1_um, y1_um, x2_um, y2_um):
    """Draw one rectangle; corners in um, any order."""
    if x1_um == x2_um or y1_um == y2_um:
        raise ValueError(f"empty box on {layer_name}: ({x1_um}, {y1_um}) ({x2_um}, {y2_um})")
    shape = db.Box(to_dbu(snap_um(min(x1_um, x2_um))), to_dbu(snap_um(min(y1_um, y2_um))),
                   to_dbu(snap_um(max(x1_um, x2_um))), to_dbu(snap_um(max(y1_um, y2_um))))
    cell.shapes(layer_index(cell.layout(), layer_name)).insert(shape)
    return shape


def cut_count(span_um, cut_um, space_um, enclosure_um):
    """How many square cuts of size cut_um fit in span_um with the given space and enclosure at both ends."""
    room_um = span_um - 2 * enclosure_um
    if room_um < cut_um - 1e-9:
        return 0
    return int(math.floor((room_um - cut_um) / (cut_um + space_um) + 1e-9)) + 1


def cut_positions(lo_um, hi_um, cut_um, space_um, enclosure_um):
    """Lower edges of a centred row of cuts between lo_um and hi_um (grid-snapped)."""
    count = cut_count(hi_um - lo_um, cut_um, space_um, enclosure_um)
    if count == 0:
        raise ValueError(f"no {cut_um} um cut fits in {lo_um}..{hi_um} um with enclosure {enclosure_um} um")
    used_um = count * cut_um + (count - 1) * space_um
    start_um = snap_um(lo_um + (hi_um - lo_um - used_um) / 2)
    return [snap_um(start_um + k * (cut_um + space_um)) for k in range(count)]


def cut_array(cell, layer_name, x1_um, y1_um, x2_um, y2_um, cut_um, space_um, enclosure_um):
    """Fill the box with square cuts (contacts or vias), centred; returns the count drawn."""
    xs = cut_positions(x1_um, x2_um, cut_um, space_um, enclosure_um)
    ys = cut_positions(y1_um, y2_um, cut_um, space_um, enclosure_um)
    for x in xs:
        for y in ys:
            box(cell, layer_name, x, y, x + cut_um, y + cut_um)
    return len(xs) * len(ys)


def label(cell, layer_name, text, x_um, y_um):
    """A text label at a point, on a kit text layer such as 'Metal1.text'."""
    cell.shapes(layer_index(cell.layout(), layer_name)).insert(db.Text(text, db.Trans(to_dbu(snap_um(x_um)), to_dbu(snap_um(y_um)))))


def read_top_cell(path, error):
    """(layout, its one top cell) from a GDS file; error is the exception class to raise.

    Keep the layout while the cell is used: the cell dies with it.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as reason:
        raise error(f"{path} is not a readable GDS (cannot be read): {reason}") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise error(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def bbox_um(cell):
    b = cell.dbbox()
    return b.left, b.bottom, b.right, b.top
