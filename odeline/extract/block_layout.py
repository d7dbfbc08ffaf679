"""Spiral instances of a block"""
from dataclasses import dataclass

import klayout.db as db

from odeline import tech
from odeline.extract.segments import PORT_TEXT_LAYERS, label_places

MARKER = "IND"
PINS = ("LA", "LB")
# cut this much round each of a spiral's substrate taps, past its implant's enclosure
TAP_MARGIN_UM = 1.0
# conductors and cuts that a block's own drawing must keep out of a spiral's marker
WIRE_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
               "Metal5", "MIM", "Vmim", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")


def geom_dbu(value_um):
    return round(value_um / tech.DBU_UM)


class BlockError(ValueError):
    """A block whose spirals can't be told apart from its wires."""


@dataclass
class Placed:
    """One instance of a spiral cell: the cell, where it lies in the top cell, and its lead pins there."""
    cell: db.Cell
    trans: db.ICplxTrans
    pins: dict
    name: str = ""

    @property
    def marker(self):
        return db.Region(self.cell.shapes(marker_index(self.cell.layout()))).transformed(self.trans)

    @property
    def taps(self):
        """The spiral's substrate taps, with room for their implant: the spiral's own netlist holds them."""
        index = self.cell.layout().find_layer(*tech.layer("Activ"))
        if index is None:
            return db.Region()
        return db.Region(self.cell.shapes(index)).transformed(self.trans).sized(geom_dbu(TAP_MARGIN_UM))

    @property
    def where_um(self):
        centre = self.marker.bbox().center()
        return centre.x * tech.DBU_UM, centre.y * tech.DBU_UM


def marker_index(layout):
    return layout.find_layer(*tech.layer(MARKER))


def holds_marker(cell):
    """True where the cell's own shapes, not its children's, hold the IND marker."""
    index = marker_index(cell.layout())
    return index is not None and not cell.shapes(index).is_empty()


def spiral_pins(cell):
    """{pin: (layer, Point)} of the LA and LB labels of a spiral cell, in its own frame."""
    found = label_places(cell, PINS)
    missing = [name for name in PINS if name not in found]
    if missing:
        raise BlockError(f"spiral cell {cell.name} has no label {', '.join(missing)} on "
                         f"{' or '.join(PORT_TEXT_LAYERS)}: its leads can't be joined")
    return found


def spiral_instances(top):
    """Every instance of a spiral cell (one whose own shapes hold the IND marker) below top, in top's frame,
    named XL0, XL1, ... from the lowest marker up, left to right."""
    index = marker_index(top.layout())
    if index is None:
        return []
    found = []
    below = {}

    def marked_below(cell):
        if cell.cell_index() not in below:
            below[cell.cell_index()] = not db.Region(cell.begin_shapes_rec(index)).is_empty()
        return below[cell.cell_index()]

    def walk(cell, trans):
        for instance in cell.each_inst():
            child = instance.cell
            for each in instance.cell_inst.each_cplx_trans():
                whole = trans * each
                if holds_marker(child):
                    pins = {name: (layer, whole * point) for name, (layer, point) in spiral_pins(child).items()}
                    found.append(Placed(child, whole, pins))
                elif marked_below(child):
                    walk(child, whole)

    walk(top, db.ICplxTrans())
    found.sort(key=lambda placed: (placed.marker.bbox().center().y, placed.marker.bbox().center().x))
    for number, placed in enumerate(found):
        placed.name = f"XL{number}"
    return found


def check_clear(top, spirals):
    """A BlockError where the block's own drawing, outside the spiral cells, puts a wire or cut inside a
    spiral's marker: the extraction would cut it there."""
    layout = top.layout()
    skipped = sorted({placed.cell.cell_index() for placed in spirals})
    markers = {placed.name: placed.marker for placed in spirals}
    every = db.Region()
    for marker in markers.values():
        every += marker
    for name in WIRE_LAYERS:
        index = layout.find_layer(*tech.layer(name))
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        shapes.unselect_cells(skipped)
        inside = db.Region(shapes) & every
        if inside.is_empty():
            continue
        centre = inside.bbox().center()
        spiral = next(placed for placed in spirals if not (inside & markers[placed.name]).is_empty())
        raise BlockError(f"{name} of the block at {centre.x * tech.DBU_UM:.3f}, {centre.y * tech.DBU_UM:.3f} um "
                         f"lies inside the IND marker of {spiral.name} ({spiral.cell.name}): join a lead outside "
                         f"the marker and route around it")


def flat_without_spirals(top, spirals):
    """(layout, cell) of top flattened into one cell of its name, each spiral's marker region cut out of every
    layer and the IND marker left out; the texts are top's own, the labels of the cells below dropped."""
    layout = top.layout()
    index = marker_index(layout)
    markers = db.Region()
    for placed in spirals:
        markers += placed.marker + placed.taps
    markers.merge()
    flat = db.Layout()
    flat.dbu = layout.dbu
    cell = flat.create_cell(top.name)
    for layer in layout.layer_indexes():
        target = flat.layer(layout.get_info(layer))
        if layer != index:
            cell.shapes(target).insert(db.Region(top.begin_shapes_rec(layer)) - markers)
        for shape in top.shapes(layer).each(db.Shapes.STexts):
            cell.shapes(target).insert(shape.text)
    return flat, cell
