"""Mirrored device pair"""
import klayout.db as db

from odeline import tech
from odeline.layout import geom
from odeline.primitives.guard_ring import fmt_um, guard_ring
from odeline.primitives.mos import mos_core

PORTS = ("DL", "DR", "G", "S", "B")


def pair_name(fingers, finger_w_um, l_um, mult):
    return f"pair_nmos_f{fingers}_w{fmt_um(finger_w_um)}_l{fmt_um(l_um)}_m{mult}"


def moved(box_um, dx_um, dy_um, mirror=False):
    """A core box (x1, y1, x2, y2) placed at (dx, dy), mirrored about x = 0 first if asked."""
    x1, y1, x2, y2 = box_um
    if mirror:
        x1, x2 = -x2, -x1
    return (geom.snap_um(x1 + dx_um), geom.snap_um(y1 + dy_um), geom.snap_um(x2 + dx_um), geom.snap_um(y2 + dy_um))


def strap_metal2(cell, strap_box_um):
    """Metal2 over a Metal1 source strap, joined by one row of Via1 along it; returns the count."""
    v1_um, v1_space_um, v1_end_um = tech.rule_um("V1.a"), tech.rule_um("V1.b"), tech.rule_um("V1.c1")
    geom.box(cell, "Metal2", *strap_box_um)
    return geom.cut_array(cell, "Via1", *strap_box_um, v1_um, v1_space_um, v1_end_um)


def mirrored_pair(layout, fingers, finger_w_um, l_um, mult, dummies_per_side, strap_w_um, gap_um,
                  ring_gap_um, ring_w_um):
    """Two mos_core rows mirrored about x = 0 with gap_um between them, in one p+ ring.

    The left row is the right one placed with db.Trans.M90, so the pair is exactly
    mirror-symmetric. Gates and sources join across the axis; each drain bar runs out on
    Metal2 to its own side of the ring.

    Ports: DL, DR the left and right drains (Metal2, at the ring's outer edge), G the shared
    gate and S the shared source (Metal1, on the axis), B the ring.
    """
    core, ports = mos_core(layout, fingers, finger_w_um, l_um, mult, dummies_per_side, strap_w_um)
    top = layout.create_cell(pair_name(fingers, finger_w_um, l_um, mult))
    offset_um = gap_um / 2
    top.insert(db.CellInstArray(core.cell_index(), db.Trans(0, False, geom.to_dbu(offset_um), 0)))
    top.insert(db.CellInstArray(core.cell_index(), db.Trans(db.Trans.M90, geom.to_dbu(-offset_um), 0)))

    # join gate buses and source straps across the axis
    gate_right = moved(ports.gate_box_um, offset_um, 0)
    strap_right = moved(ports.strap_box_um, offset_um, 0)
    overlap_um = tech.rule_um("M1.a")
    geom.box(top, "Metal1", -(gate_right[0] + overlap_um), gate_right[1], gate_right[0] + overlap_um, gate_right[3])
    geom.box(top, "Metal1", -(strap_right[0] + overlap_um), strap_right[1], strap_right[0] + overlap_um,
             strap_right[3])
    # double the source straps on Metal2, one strip across both rows
    strap_metal2(top, (-strap_right[2], strap_right[1], strap_right[2], strap_right[3]))

    # ring around both rows
    x1, y1, x2, y2 = geom.bbox_um(top)
    ring_x1, ring_y1 = geom.snap_um(x1 - ring_gap_um), geom.snap_um(y1 - ring_gap_um)
    ring_x2, ring_y2 = -ring_x1, geom.snap_um(y2 + ring_gap_um)
    ring = guard_ring(layout, ring_x1, ring_y1, ring_x2, ring_y2, ring_w_um, None)
    top.insert(db.CellInstArray(ring.cell_index(), db.Trans()))

    # run each drain bar out to the ring's outer edge
    drain_right = moved(ports.drain_box_um, offset_um, 0)
    edge_um = ring_x2 + ring_w_um
    geom.box(top, "Metal2", drain_right[0], drain_right[1], edge_um, drain_right[3])
    geom.box(top, "Metal2", -edge_um, drain_right[1], -drain_right[0], drain_right[3])

    # label ports, the shared ones on the axis
    drain_y_um = (drain_right[1] + drain_right[3]) / 2
    geom.label(top, "Metal2.text", "DL", -(edge_um - ring_w_um / 2), drain_y_um)
    geom.label(top, "Metal2.text", "DR", edge_um - ring_w_um / 2, drain_y_um)
    geom.label(top, "Metal1.text", "G", 0.0, (gate_right[1] + gate_right[3]) / 2)
    geom.label(top, "Metal1.text", "S", 0.0, (strap_right[1] + strap_right[3]) / 2)
    geom.label(top, "Metal1.text", "B", 0.0, ring_y1 - ring_w_um / 2)
    return top
