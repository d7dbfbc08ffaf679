"""Current mirror for the gate-line bias"""
import klayout.db as db

from odeline import tech
from odeline.layout import geom
from odeline.primitives.guard_ring import fmt_um, guard_ring
from odeline.primitives.mos import mos_core
from odeline.primitives.pair import moved, strap_metal2

PORTS = ("IREF", "OUT", "S", "B")
GROUP_FINGERS = 2


def mirror_name(reference_fingers, output_fingers, finger_w_um, l_um):
    return f"mirror_{reference_fingers}to{output_fingers}_w{fmt_um(finger_w_um)}_l{fmt_um(l_um)}"


def current_mirror(layout, output_fingers, output_rows, finger_w_um, l_um, dummies_per_side, strap_w_um,
                   row_gap_um, spine_w_um, ring_gap_um, ring_w_um):
    """A two-finger reference and output_fingers output fingers on one gate node, in one p+ ring.

    output_rows (odd) rows share the output fingers evenly, in two-finger groups, in a column
    centred on x = 0; the middle row holds one group more, the reference, in its middle. So the
    reference sits at the outputs' centroid, and each of its fingers shares its source and
    drain strips with a neighbour as an output finger does: the same contacts, strap and vias
    carry the same current per finger on both sides of the mirror. The reference drain runs
    down into the gate bus (diode connection); every gate bus runs left to a Metal1 spine
    (IREF), every output drain bar right to a Metal2 spine (OUT). Source straps are doubled on
    Metal2 and tied to one Metal3 plate over the column (S).
    """
    if output_rows < 1 or output_rows % 2 == 0:
        raise ValueError(f"output_rows must be odd, not {output_rows}")
    groups, left = divmod(output_fingers, GROUP_FINGERS * output_rows)
    if left or groups % 2:
        raise ValueError(f"{output_fingers} output fingers do not split into {output_rows} rows of an even "
                         f"number of {GROUP_FINGERS}-finger groups")
    output, output_ports = mos_core(layout, GROUP_FINGERS, finger_w_um, l_um, groups, dummies_per_side, strap_w_um)
    middle, middle_ports = mos_core(layout, GROUP_FINGERS, finger_w_um, l_um, groups + 1, dummies_per_side,
                                    strap_w_um, reference_drains=(groups // 2,))
    top = layout.create_cell(mirror_name(GROUP_FINGERS, output_fingers, finger_w_um, l_um))

    # stack rows bottom to top, each centred on x = 0
    placed = []
    y_um = 0.0
    for row in range(output_rows):
        cell, ports = (middle, middle_ports) if row == output_rows // 2 else (output, output_ports)
        x1, y1, x2, y2 = geom.bbox_um(cell)
        dx_um, dy_um = geom.snap_um(-(x1 + x2) / 2), geom.snap_um(y_um - y1)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(geom.to_dbu(dx_um), geom.to_dbu(dy_um))))
        placed.append((ports, dx_um, dy_um))
        y_um = dy_um + y2 + row_gap_um
    straps = [moved(ports.strap_box_um, dx, dy) for ports, dx, dy in placed]
    column_x1, column_x2 = min(s[0] for s in straps), max(s[2] for s in straps)

    m1_space_um = tech.rule_um("M1.e")
    m2_space_um = tech.rule_um("Mn.e")
    vn_um, vn_space_um, vn_end_um = tech.rule_um("Vn.a"), tech.rule_um("Vn.b"), tech.rule_um("Vn.c1")
    gate_spine_x2 = geom.snap_um(column_x1 - m1_space_um)
    gate_spine_x1 = geom.snap_um(gate_spine_x2 - spine_w_um)
    out_spine_x1 = geom.snap_um(column_x2 + m2_space_um)
    out_spine_x2 = geom.snap_um(out_spine_x1 + spine_w_um)

    gates, drains = [], []
    for (ports, dx_um, dy_um), strap in zip(placed, straps):
        # double the source strap on Metal2, tie it to the plate with rows of Via2
        strap_metal2(top, strap)
        geom.cut_array(top, "Via2", *strap, vn_um, vn_space_um, vn_end_um)
        # run the gate bus left to the gate spine, the drain bar right to the output spine
        gate = moved(ports.gate_box_um, dx_um, dy_um)
        drain = moved(ports.drain_box_um, dx_um, dy_um)
        geom.box(top, "Metal1", gate_spine_x1, gate[1], gate[2], gate[3])
        geom.box(top, "Metal2", drain[0], drain[1], out_spine_x2, drain[3])
        gates.append(gate)
        drains.append(drain)
    geom.box(top, "Metal1", gate_spine_x1, gates[0][1], gate_spine_x2, gates[-1][3])
    geom.box(top, "Metal2", out_spine_x1, drains[0][1], out_spine_x2, drains[-1][3])
    geom.box(top, "Metal3", column_x1, straps[0][1], column_x2, straps[-1][3])

    # ring around the whole
    x1, y1, x2, y2 = geom.bbox_um(top)
    ring_box = (geom.snap_um(x1 - ring_gap_um), geom.snap_um(y1 - ring_gap_um),
                geom.snap_um(x2 + ring_gap_um), geom.snap_um(y2 + ring_gap_um))
    ring = guard_ring(layout, *ring_box, ring_w_um, None)
    top.insert(db.CellInstArray(ring.cell_index(), db.Trans()))

    # label ports at the middle row
    middle_gate, middle_drain = gates[output_rows // 2], drains[output_rows // 2]
    middle_strap = straps[output_rows // 2]
    geom.label(top, "Metal1.text", "IREF", (gate_spine_x1 + gate_spine_x2) / 2, (middle_gate[1] + middle_gate[3]) / 2)
    geom.label(top, "Metal2.text", "OUT", (out_spine_x1 + out_spine_x2) / 2, (middle_drain[1] + middle_drain[3]) / 2)
    geom.label(top, "Metal3.text", "S", 0.0, (middle_strap[1] + middle_strap[3]) / 2)
    geom.label(top, "Metal1.text", "B", (ring_box[0] + ring_box[2]) / 2, ring_box[1] - ring_w_um / 2)
    return top
