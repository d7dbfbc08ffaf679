"""Multi-finger NMOS cell"""
from dataclasses import dataclass

import klayout.db as db

from odeline import tech
from odeline.layout import geom
from odeline.primitives.guard_ring import fmt_um, guard_ring

PORTS = ("D", "G", "S", "B")


def mos_name(fingers, finger_w_um, l_um, mult):
    return f"nmos_f{fingers}_w{fmt_um(finger_w_um)}_l{fmt_um(l_um)}_m{mult}"


@dataclass
class MosPorts:
    """Label points and metal boxes (um) of the drawn ports, in the core cell's coordinates.

    Boxes are (x1, y1, x2, y2): the source strap on Metal1, the gate bus on Metal1, the drain bar
    on Metal2. A cell that holds several cores joins them through these.
    """
    d_xy_um: tuple
    g_xy_um: tuple
    s_xy_um: tuple
    strap_box_um: tuple
    gate_box_um: tuple
    drain_box_um: tuple


def _strip_kinds(gates_real, dummies_per_side):
    """Kind of each diffusion strip, left to right: 'S' or 'D'. Strip k lies left of gate k."""
    kinds = []
    total_gates = gates_real + 2 * dummies_per_side
    for k in range(total_gates + 1):
        j = k - dummies_per_side
        if j < 0 or j > gates_real:
            kinds.append("S")
        else:
            kinds.append("S" if j % 2 == 0 else "D")
    return kinds


def mos_core(layout, fingers, finger_w_um, l_um, mult, dummies_per_side, strap_w_um, reference_drains=()):
    """The transistor row without its ring; returns (cell, MosPorts).

    One row of shared source/drain diffusion, x along the row and y across it, the active
    row from y = 0 to finger_w_um. The multiplier is drawn as m copies of the finger group
    abutted in the row. Dummy gates at both ends are tied to source through a poly head
    under the source strap. Gates are strapped in poly with contacts below the row; sources
    run up on Metal1 to a strap above the row; drains go up through Via1 to a Metal2 bar
    over the row, so drain and source are on separate metal stacks.

    fingers: gate fingers of one device; finger_w_um: width of one finger; l_um: gate length;
    mult: copies of the device in the row; dummies_per_side: dummy gates at each end, tied to
    source; strap_w_um: height of the source strap (Metal1) and of the gate bus (Metal1).
    reference_drains: indices, left to right from 0, of drain strips that belong to a
    diode-connected reference: each runs down on Metal1 into the gate bus instead of up to the
    drain bar, which passes over it unconnected.
    """
    if fingers < 1 or mult < 1 or dummies_per_side < 0:
        raise ValueError("fingers and mult must be at least 1, dummies_per_side at least 0")
    if l_um < tech.rule_um("Gat.a1") - 1e-9:
        raise ValueError(f"gate length {l_um} um is below the kit's Gat.a1 {tech.rule_um('Gat.a1')} um")
    cnt_um, cnt_sp_um = tech.rule_um("Cnt.a"), tech.rule_um("Cnt.b")
    cnt_in_act_um, cnt_in_poly_um = tech.rule_um("Cnt.c"), tech.rule_um("Cnt.d")
    cnt_poly_to_act_um, cnt_to_gate_um = tech.rule_um("Cnt.e"), tech.rule_um("Cnt.f")
    endcap_um = tech.rule_um("Gat.c")
    m1_end_um = tech.rule_um("M1.c1")
    m1_wide_space_um = tech.rule_um("M1.e")  # space where one line is wider than M1.e_w
    v1_um, v1_sp_um, v1_in_m1_um = tech.rule_um("V1.a"), tech.rule_um("V1.b"), tech.rule_um("V1.c")
    m2_end_um = tech.rule_um("V1.c1")  # Metal2 endcap over Via1: the same 0.05 um as Metal1's
    if finger_w_um < cnt_um + 2 * cnt_in_act_um - 1e-9:
        raise ValueError(f"finger width {finger_w_um} um holds no contact")
    if strap_w_um < cnt_um + 2 * m1_end_um - 1e-9:
        raise ValueError(f"strap width {strap_w_um} um does not cover a contact")

    gates_real = fingers * mult
    gates = gates_real + 2 * dummies_per_side
    kinds = _strip_kinds(gates_real, dummies_per_side)
    end_um = cnt_in_act_um + cnt_um + cnt_to_gate_um
    inner_um = 2 * cnt_to_gate_um + cnt_um
    pitch_um = l_um + inner_um
    m1_w_um = v1_um + 2 * v1_in_m1_um
    gate_x = [end_um + k * pitch_um for k in range(gates)]
    strip_x = [(0.0, end_um)] + [(gate_x[k - 1] + l_um, gate_x[k]) for k in range(1, gates)]
    strip_x.append((gate_x[-1] + l_um, gate_x[-1] + l_um + end_um))
    row_x2_um = strip_x[-1][1]

    drain_count = sum(1 for kind in kinds if kind == "D")
    if any(index not in range(drain_count) for index in reference_drains):
        raise ValueError(f"reference drains {sorted(reference_drains)} are not among the row's {drain_count} drains")
    name = f"core_{mos_name(fingers, finger_w_um, l_um, mult)}_s{fmt_um(strap_w_um)}"
    name += "".join(f"_r{index}" for index in sorted(reference_drains))
    cell = layout.create_cell(name)
    geom.box(cell, "Activ", 0.0, 0.0, row_x2_um, finger_w_um)

    # contact column of each strip, centred across the row
    cnt_y = geom.cut_positions(0.0, finger_w_um, cnt_um, cnt_sp_um, cnt_in_act_um)
    sd_m1_lo_um = cnt_y[0] - m1_end_um
    sd_m1_hi_um = cnt_y[-1] + cnt_um + m1_end_um
    # source strap above the row, clear of the drain strips' ends
    strap_lo_um = geom.snap_um(max(sd_m1_hi_um + m1_wide_space_um, finger_w_um + cnt_poly_to_act_um - m1_end_um))
    strap_hi_um = strap_lo_um + strap_w_um
    # gate contacts below the row, clear of the source and drain strips' lower ends
    gcnt_hi_um = geom.snap_um(min(-cnt_poly_to_act_um, sd_m1_lo_um - m1_wide_space_um - m1_end_um))
    gcnt_lo_um = gcnt_hi_um - cnt_um
    gpoly_lo_um, gpoly_hi_um = gcnt_lo_um - cnt_in_poly_um, gcnt_hi_um + cnt_in_poly_um
    gm1_lo_um = min(gcnt_lo_um - m1_end_um, gcnt_hi_um + m1_end_um - strap_w_um)
    gm1_hi_um = gcnt_hi_um + m1_end_um

    drains_x, drains_seen = [], 0
    for k, (x1, x2) in enumerate(strip_x):
        if k == 0:
            cx1 = x1 + cnt_in_act_um
        elif k == len(strip_x) - 1:
            cx1 = x2 - cnt_in_act_um - cnt_um
        else:
            cx1 = geom.snap_um((x1 + x2 - cnt_um) / 2)
        for y in cnt_y:
            geom.box(cell, "Cont", cx1, y, cx1 + cnt_um, y + cnt_um)
        mx1 = geom.snap_um(cx1 + cnt_um / 2 - m1_w_um / 2)
        if kinds[k] == "S":
            geom.box(cell, "Metal1", mx1, sd_m1_lo_um, mx1 + m1_w_um, strap_hi_um)
        elif drains_seen in reference_drains:
            geom.box(cell, "Metal1", mx1, gm1_lo_um, mx1 + m1_w_um, sd_m1_hi_um)
        else:
            geom.box(cell, "Metal1", mx1, sd_m1_lo_um, mx1 + m1_w_um, sd_m1_hi_um)
            for y in geom.cut_positions(sd_m1_lo_um, sd_m1_hi_um, v1_um, v1_sp_um, m1_end_um):
                geom.box(cell, "Via1", mx1 + v1_in_m1_um, y, mx1 + v1_in_m1_um + v1_um, y + v1_um)
            drains_x.append(mx1)
        drains_seen += kinds[k] == "D"
    # source strap across the whole row
    strap_box_um = (strip_x[0][0] + cnt_in_act_um - (m1_w_um - cnt_um) / 2, strap_lo_um,
                    row_x2_um - cnt_in_act_um + (m1_w_um - cnt_um) / 2, strap_hi_um)
    geom.box(cell, "Metal1", *strap_box_um)

    # gates: real ones run down into the poly strap, dummies end in a contacted head under the source strap
    first_real, last_real = dummies_per_side, dummies_per_side + gates_real - 1
    head_cnt_lo_um = max(finger_w_um + cnt_poly_to_act_um, strap_lo_um + m1_end_um)
    if dummies_per_side and head_cnt_lo_um + cnt_um + m1_end_um > strap_hi_um + 1e-9:
        raise ValueError(f"strap width {strap_w_um} um does not cover the dummies' gate contacts")
    for k, x in enumerate(gate_x):
        if first_real <= k <= last_real:
            geom.box(cell, "GatPoly", x, gpoly_hi_um, x + l_um, finger_w_um + endcap_um)
        else:
            head_w_um = cnt_um + 2 * cnt_in_poly_um
            hx1 = geom.snap_um(x + l_um / 2 - head_w_um / 2)
            geom.box(cell, "GatPoly", x, -endcap_um, x + l_um, head_cnt_lo_um + cnt_um + cnt_in_poly_um)
            geom.box(cell, "GatPoly", hx1, head_cnt_lo_um - cnt_in_poly_um, hx1 + head_w_um,
                     head_cnt_lo_um + cnt_um + cnt_in_poly_um)
            geom.box(cell, "Cont", hx1 + cnt_in_poly_um, head_cnt_lo_um, hx1 + cnt_in_poly_um + cnt_um,
                     head_cnt_lo_um + cnt_um)
    strap_x1_um, strap_x2_um = gate_x[first_real], gate_x[last_real] + l_um
    # widen a strap too short for one contact, centred on its gates
    strap_min_um = cnt_um + 2 * cnt_in_poly_um
    if strap_x2_um - strap_x1_um < strap_min_um:
        centre_um = (strap_x1_um + strap_x2_um) / 2
        strap_x1_um = geom.snap_um(centre_um - strap_min_um / 2)
        strap_x2_um = strap_x1_um + strap_min_um
    geom.box(cell, "GatPoly", strap_x1_um, gpoly_lo_um, strap_x2_um, gpoly_hi_um)
    gx = geom.cut_positions(strap_x1_um, strap_x2_um, cnt_um, cnt_sp_um, cnt_in_poly_um)
    for x in gx:
        geom.box(cell, "Cont", x, gcnt_lo_um, x + cnt_um, gcnt_hi_um)
    gate_box_um = (gx[0] - m1_end_um, gm1_lo_um, gx[-1] + cnt_um + m1_end_um, gm1_hi_um)
    geom.box(cell, "Metal1", *gate_box_um)

    # drain bar on Metal2 over the row, covering every drain via
    vias_y = geom.cut_positions(sd_m1_lo_um, sd_m1_hi_um, v1_um, v1_sp_um, m1_end_um)
    d_lo_um, d_hi_um = vias_y[0] - m2_end_um, vias_y[-1] + v1_um + m2_end_um
    d_x1_um = drains_x[0] + v1_in_m1_um - m2_end_um
    d_x2_um = drains_x[-1] + v1_in_m1_um + v1_um + m2_end_um
    geom.box(cell, "Metal2", d_x1_um, d_lo_um, d_x2_um, d_hi_um)

    ports = MosPorts(d_xy_um=((d_x1_um + d_x2_um) / 2, (d_lo_um + d_hi_um) / 2),
                     g_xy_um=((gx[0] + gx[-1] + cnt_um) / 2, (gm1_lo_um + gm1_hi_um) / 2),
                     s_xy_um=(row_x2_um / 2, (strap_lo_um + strap_hi_um) / 2),
                     strap_box_um=strap_box_um, gate_box_um=gate_box_um,
                     drain_box_um=(d_x1_um, d_lo_um, d_x2_um, d_hi_um))
    return cell, ports


def mos(layout, fingers, finger_w_um, l_um, mult, dummies_per_side, strap_w_um, ring_gap_um, ring_w_um):
    """A MOS cell: the row of mos_core inside a p+ guard ring, ports D G S B labelled on metal.

    ring_gap_um: clearance from the row's outline to the ring's inner edge;
    ring_w_um: width of the ring (Activ and Metal1).
    """
    core, ports = mos_core(layout, fingers, finger_w_um, l_um, mult, dummies_per_side, strap_w_um)
    top = layout.create_cell(mos_name(fingers, finger_w_um, l_um, mult))
    top.insert(db.CellInstArray(core.cell_index(), db.Trans()))
    x1, y1, x2, y2 = geom.bbox_um(core)
    ring = guard_ring(layout, geom.snap_um(x1 - ring_gap_um), geom.snap_um(y1 - ring_gap_um),
                      geom.snap_um(x2 + ring_gap_um), geom.snap_um(y2 + ring_gap_um), ring_w_um, None)
    top.insert(db.CellInstArray(ring.cell_index(), db.Trans()))
    geom.label(top, "Metal2.text", "D", *ports.d_xy_um)
    geom.label(top, "Metal1.text", "G", *ports.g_xy_um)
    geom.label(top, "Metal1.text", "S", *ports.s_xy_um)
    geom.label(top, "Metal1.text", "B", x1 - ring_gap_um - ring_w_um / 2, (y1 + y2) / 2)
    return top
