"""Library cells at the amplifier's sizes"""
import sys
from pathlib import Path

from odeline.layout import geom
from odeline.primitives.cmim import cmim_array
from odeline.primitives.guard_ring import guard_ring
from odeline.primitives.mirror import current_mirror, mirror_name
from odeline.primitives.mos import mos
from odeline.primitives.pair import mirrored_pair, pair_name
from odeline.primitives.rppd import rppd_termination
from odeline.primitives.spiral import spiral_inductor, spiral_name

# drawing choices shared by the MOS cells (um)
STRAP_W_UM = 0.6      # source strap and gate bus height
RING_GAP_UM = 0.6     # row outline to the ring's inner edge
RING_W_UM = 0.36      # ring width: one contact with room for Cnt.c and pSD

MOS_CELLS = {
    # name: (fingers, finger_w_um, l_um, mult, dummies_per_side)
    "nmos_f10_w1p25_l0p13_m3": (10, 1.25, 0.13, 3, 1),   # active-split device
    "nmos_f14_w1p25_l0p13_m3": (14, 1.25, 0.13, 3, 1),   # dual-feed device
    "nmos_f2_w1p25_l0p13_m1": (2, 1.25, 0.13, 1, 1),     # bias reference, diode-connected in the block
}

PAIR_GAP_UM = 1.2     # between the two rows of a mirrored pair, on its axis
PAIR_CELLS = {
    # name: (fingers, finger_w_um, l_um, mult, dummies_per_side)
    pair_name(10, 1.25, 0.13, 3): (10, 1.25, 0.13, 3, 1),   # active-split pair of one gate-line tap
}

MIRROR_STRAP_W_UM = 1.0   # two rows of vias on each source strap
MIRROR_ROW_GAP_UM = 1.0
MIRROR_SPINE_W_UM = 2.0
MIRROR_CELLS = {
    # name: (output_fingers, output_rows, finger_w_um, l_um, dummies_per_side); reference: two fingers
    mirror_name(2, 120, 1.25, 0.13): (120, 5, 1.25, 0.13, 1),   # active-split gate-line bias, 4 devices
    mirror_name(2, 84, 1.25, 0.13): (84, 3, 1.25, 0.13, 1),     # dual-feed gate bias, 2 devices
}

# square MIM units under the kit's largest (MIM.g); 10 pF needs more than one, so the two large
# capacitors take 2 x 2 units and C_C one
CMIM_CELLS = {
    # name: (unit_w_um, unit_l_um, rows, columns)
    "cmim_w18p2_l18p2_r1_c1": (18.2, 18.2, 1, 1),   # coupling capacitor C_C, 0.50 pF
    "cmim_w28p8_l28p8_r2_c2": (28.8, 28.8, 2, 2),   # DC block, 5.0 pF
    "cmim_w40p8_l40p8_r2_c2": (40.8, 40.8, 2, 2),   # supply decoupling, 10.0 pF
}

# straight rppd bodies: (w_um, l_um, target_ohm), l from the target at the typical corner
RPPD_CELLS = {
    "rppd_w12_l2p04": (12.0, 2.04, 50.0),    # input gate-line termination
    "rppd_w6_l2p275": (6.0, 2.275, 110.0),   # idle drain-line termination
    "rppd_w2_l38p42": (2.0, 38.42, 5000.0),  # dual-feed gate bias
    "rppd_w6_l3p2": (6.0, 3.2, 150.0),       # centre of the dual-feed drain line
}
RPPD_PLATE_UM = 1.0   # Metal1 plate over each head, along the current

# TopMetal2 spirals: (w_um, s_um, d_um, turns); d is the inner diameter across flats, from the
# model's diameter_for (the Wheeler L corrected by the filament fit) at the inductance given.
# Draw the line spirals 10 % over the lines' inductance: it holds their impedance with the
# spirals' own C and their L falling towards the band (docs/asdfda-design.md, re-centring)
SPIRAL_CELLS = {
    spiral_name(6, 2.1, 43.7, 2): (6.0, 2.1, 43.7, 2),        # Lg, 0.341 nH
    spiral_name(8, 2.1, 72.08, 2): (8.0, 2.1, 72.08, 2),      # Lint, 0.572 nH
    spiral_name(8, 2.1, 86.56, 2): (8.0, 2.1, 86.56, 2),      # Ld 0.70 nH, whole dual-feed drain section
    spiral_name(4, 2.1, 94.0, 4): (4.0, 2.1, 94.0, 4),        # single supply choke, 3.0 nH, unused
    spiral_name(4, 2.1, 36.34, 2): (4.0, 2.1, 36.34, 2),      # half section, 0.286 nH
    spiral_name(6, 2.1, 49.04, 2): (6.0, 2.1, 49.04, 2),      # dual-feed drain line end, 0.385 nH
    spiral_name(3, 2.5, 80.54, 3): (3.0, 2.5, 80.54, 3),      # half a supply choke, 1.5 nH: two in series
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


def build_pair(name):
    layout = geom.new_layout()
    fingers, finger_w_um, l_um, mult, dummies = PAIR_CELLS[name]
    top = mirrored_pair(layout, fingers, finger_w_um, l_um, mult, dummies, STRAP_W_UM, PAIR_GAP_UM, RING_GAP_UM,
                        RING_W_UM)
    return layout, top


def build_mirror(name):
    layout = geom.new_layout()
    output_fingers, rows, finger_w_um, l_um, dummies = MIRROR_CELLS[name]
    top = current_mirror(layout, output_fingers, rows, finger_w_um, l_um, dummies, MIRROR_STRAP_W_UM,
                         MIRROR_ROW_GAP_UM, MIRROR_SPINE_W_UM, RING_GAP_UM, RING_W_UM)
    return layout, top


def build_cmim(name):
    layout = geom.new_layout()
    top = cmim_array(layout, *CMIM_CELLS[name])
    return layout, top


def build_rppd(name):
    layout = geom.new_layout()
    w_um, l_um, _ = RPPD_CELLS[name]
    top = rppd_termination(layout, w_um, l_um, RPPD_PLATE_UM)
    return layout, top


def build_spiral(name):
    layout = geom.new_layout()
    top = spiral_inductor(layout, *SPIRAL_CELLS[name])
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


def builders():
    """{cell name: function returning (layout, top cell)} for every cell of the library."""
    table = {name: build_mos for name in MOS_CELLS}
    table[RING_CELL] = lambda name: build_ring()
    table.update({name: build_pair for name in PAIR_CELLS})
    table.update({name: build_mirror for name in MIRROR_CELLS})
    table.update({name: build_cmim for name in CMIM_CELLS})
    table.update({name: build_rppd for name in RPPD_CELLS})
    table.update({name: build_spiral for name in SPIRAL_CELLS})
    return table


def all_cells():
    return list(builders())


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, build in builders().items():
        layout, top = build(name)
        if top.name != name:
            raise RuntimeError(f"cell {name} was drawn as {top.name}")
        top.write(str(folder / f"{name}.gds"))
    return all_cells()


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m odeline.library OUT_FOLDER")
    for name in write_all(sys.argv[1]):
        print(f"wrote {sys.argv[1]}/{name}.gds")
