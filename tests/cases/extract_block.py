"""Small block for the extraction tests"""
import sys
from pathlib import Path

import klayout.db as db

from odeline import library, tech
from odeline.layout import geom

NAME = "extract_block"
SPIRAL = "ind_w4_s2p1_d36p34_n2"
CMIM = "cmim_w18p2_l18p2_r1_c1"
RPPD = "rppd_w6_l3p2"
PORTS = ("A", "B", "C", "D")
# turn the spiral a quarter: its leads leave the marker's right edge at x = 0, LA below the axis
SPIRAL_TRANS = db.Trans(db.Trans.R90, db.Vector(0, 0))
CMIM_AT_UM = (25.0, -10.0)
RPPD_AT_UM = (60.0, -3.0)
STACK_UM = (52.0, -1.5, 55.0, 1.5)
STACK = (("Metal5", "Via4"), ("Metal4", "Via3"), ("Metal3", "Via2"), ("Metal2", "Via1"), ("Metal1", None))
CUT_ENCLOSURE_UM = 0.1
# the gap cut into the Metal1 wire from the via stack to the rppd, for the open
CUT_UM = (56.0, 57.0)


def place(top, name, x_um, y_um, trans=None):
    """Place a library cell, drawn by its builder and copied into top's layout."""
    source_layout, source = library.builders()[name](name)
    cell = top.layout().create_cell(name)
    cell.copy_tree(source)
    at = db.Trans(geom.to_dbu(x_um), geom.to_dbu(y_um)) if trans is None else trans
    top.insert(db.CellInstArray(cell.cell_index(), at))
    return cell


def draw(open_wire=False, la_wire=True, into_marker=False):
    """(layout, top cell): A on the spiral's LA, B from LB to the cmim's top plate, C from the cmim's Metal5 down
    a via stack to the rppd's PLUS plate, D on the rppd's MINUS plate.

    open_wire cuts the Metal1 wire of C between the stack and the rppd; la_wire False leaves the LA lead's stub
    unjoined; into_marker runs B's wire 2 um into the spiral's marker."""
    layout = geom.new_layout()
    top = layout.create_cell(NAME)
    place(top, SPIRAL, 0, 0, SPIRAL_TRANS)
    place(top, CMIM, *CMIM_AT_UM)
    place(top, RPPD, *RPPD_AT_UM)
    # draw A: along the LA stub, then down
    if la_wire:
        geom.box(top, "TopMetal1", 0.5, -5.05, 12.0, -1.05)
        geom.box(top, "TopMetal1", 8.0, -40.0, 12.0, -1.05)
        geom.label(top, "TopMetal1.text", "A", 10.0, -35.0)
    # draw B: from the LB stub onto the cmim's top plate
    geom.box(top, "TopMetal1", -2.0 if into_marker else 0.5, 1.05, 26.0, 5.05)
    geom.label(top, "TopMetal1.text", "B", 15.0, 3.05)
    # draw C: a Metal5 strip from the cmim's bottom plate to a stack down to Metal1, on to the rppd
    geom.box(top, "Metal5", 43.0, -1.5, STACK_UM[2], 1.5)
    geom.label(top, "Metal5.text", "C", 48.0, 0.0)
    cut_um, space_um = tech.rule_um("V1.a"), tech.rule_um("V1.b")
    for metal, via in STACK:
        geom.box(top, metal, *STACK_UM)
        if via is not None:
            geom.cut_array(top, via, *STACK_UM, cut_um, space_um, CUT_ENCLOSURE_UM)
    plus_x_um = RPPD_AT_UM[0] - 0.65
    if open_wire:
        geom.box(top, "Metal1", STACK_UM[0], -1.0, CUT_UM[0], 1.0)
        geom.box(top, "Metal1", CUT_UM[1], -1.0, plus_x_um, 1.0)
    else:
        geom.box(top, "Metal1", STACK_UM[0], -1.0, plus_x_um, 1.0)
    # draw D: from the rppd's MINUS plate to the right
    minus_x_um = RPPD_AT_UM[0] + 3.85
    geom.box(top, "Metal1", minus_x_um, -1.0, 75.0, 1.0)
    geom.label(top, "Metal1.text", "D", 72.0, 0.0)
    return layout, top


def write(folder, **options):
    """Write NAME.gds into folder; returns its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout, top = draw(**options)
    path = folder / f"{NAME}.gds"
    layout.write(str(path))
    return path


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(f"usage: python3 tests/cases/{NAME}.py OUT_FOLDER")
    print(f"wrote {write(sys.argv[1])}")
