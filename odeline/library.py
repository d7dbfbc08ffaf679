"""The cells of the library at the sizes the AS-DFDA uses, and a writer of one GDS per cell.

Sizes: architecture decision D11 (Table 1 of the reference paper, L = 0.13 um by D1).
Run: python3 -m odeline.library build/gds
"""
import sys
from pathlib import Path

from odeline.layout import geom
from odeline.primitives.guard_ring import guard_ring
from odeline.primitives.mos import mos

# drawing choices shared by the MOS cells (um)
STRAP_W_UM = 0.6      # source strap and gate bus height
RING_GAP_UM = 0.6     # row outline to the ring's inner edge
RING_W_UM = 0.36      # ring width: one contact with room for Cnt.c and pSD

MOS_CELLS = {
    # name: (fingers, finger_w_um, l_um, mult, dummies_per_side)
    "nmos_f10_w1p25_l0p13_m3": (10, 1.25, 0.13, 3, 1),   # active-split device
    "nmos_f14_w1p25_l0p13_m3": (14, 1.25, 0.13, 3, 1),   # dual-feed device
}

# the ring of the active-split device, standing alone for DRC (its LVS: signoff/pending)
RING_CELL = "guard_ring_17p88x3p89_r0p36"


def build_mos(name):
    layout = geom.new_layout()
    fingers, finger_w_um, l_um, mult, dummies = MOS_CELLS[name]
    top = mos(layout, fingers, finger_w_um, l_um, mult, dummies, STRAP_W_UM, RING_GAP_UM, RING_W_UM)
    if top.name != name:
        raise RuntimeError(f"cell {name} was drawn as {top.name}")
    return layout, top


def build_ring():
    """The active-split device's ring, with the same inner box, labelled VSS."""
    layout, top = build_mos("nmos_f10_w1p25_l0p13_m3")
    ring = next(inst.cell for inst in top.each_inst() if inst.cell.name.startswith("guard_ring_"))
    box = ring.dbbox()
    alone = geom.new_layout()
    cell = guard_ring(alone, box.left + RING_W_UM, box.bottom + RING_W_UM, box.right - RING_W_UM,
                      box.top - RING_W_UM, RING_W_UM, "VSS")
    if cell.name != RING_CELL:
        raise RuntimeError(f"the ring was drawn as {cell.name}, not {RING_CELL}")
    return alone, cell


def all_cells():
    return list(MOS_CELLS) + [RING_CELL]


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in MOS_CELLS:
        layout, top = build_mos(name)
        top.write(str(folder / f"{name}.gds"))
    layout, top = build_ring()
    top.write(str(folder / f"{RING_CELL}.gds"))
    return all_cells()


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m odeline.library OUT_FOLDER")
    for name in write_all(sys.argv[1]):
        print(f"wrote {sys.argv[1]}/{name}.gds")
