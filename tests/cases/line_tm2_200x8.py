"""Straight TopMetal2 test line"""
import sys
from pathlib import Path

from odeline.layout import geom

NAME = "line_tm2_200x8"
LENGTH_UM = 200.0
WIDTH_UM = 8.0
LAYER = "TopMetal2"
# keep each pin a short strip at the line's end: the port's point is the strip's centre
PIN_UM = 1.0
PORTS = ("A", "B")


def port_points_um():
    """{port: (x, y)} of the labels, on the line's centre line."""
    return {"A": (PIN_UM / 2, 0.0), "B": (LENGTH_UM - PIN_UM / 2, 0.0)}


def port_spacing_um():
    a, b = port_points_um().values()
    return abs(b[0] - a[0])


def draw(layout=None):
    """(layout, cell) of the line along x from 0 to LENGTH_UM, centred on y = 0."""
    layout = geom.new_layout() if layout is None else layout
    cell = layout.create_cell(NAME)
    geom.box(cell, LAYER, 0.0, -WIDTH_UM / 2, LENGTH_UM, WIDTH_UM / 2)
    # pin strips and labels at both ends, as the cells label their TopMetal2 ports
    for port, (x_um, y_um) in port_points_um().items():
        geom.box(cell, f"{LAYER}.pin", x_um - PIN_UM / 2, -WIDTH_UM / 2, x_um + PIN_UM / 2, WIDTH_UM / 2)
        geom.label(cell, f"{LAYER}.text", port, x_um, y_um)
    return layout, cell


def write(folder):
    """Write NAME.gds into folder; returns its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout, cell = draw()
    path = folder / f"{NAME}.gds"
    cell.write(str(path))
    return path


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(f"usage: python3 tests/cases/{NAME}.py OUT_FOLDER")
    print(f"wrote {write(sys.argv[1])}")
