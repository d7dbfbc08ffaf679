"""Substrate guard ring"""
from odeline import tech
from odeline.layout import geom


def fmt_um(value_um):
    """1.25 -> '1p25': sizes in cell names."""
    text = f"{value_um:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p").replace("-", "m")


def ring_name(inner_w_um, inner_h_um, ring_w_um):
    return f"guard_ring_{fmt_um(inner_w_um)}x{fmt_um(inner_h_um)}_r{fmt_um(ring_w_um)}"


def ring_boxes_um(x1_um, y1_um, x2_um, y2_um, ring_w_um):
    """The four sides of a ring whose inner edge is the given box: bottom, top, left, right."""
    return [
        (x1_um - ring_w_um, y1_um - ring_w_um, x2_um + ring_w_um, y1_um),
        (x1_um - ring_w_um, y2_um, x2_um + ring_w_um, y2_um + ring_w_um),
        (x1_um - ring_w_um, y1_um, x1_um, y2_um),
        (x2_um, y1_um, x2_um + ring_w_um, y2_um),
    ]


def guard_ring(layout, x1_um, y1_um, x2_um, y2_um, ring_w_um, label_text):
    """A cell holding a closed p+ ring (Activ, pSD, Cont, Metal1) whose inner edge is the box
    (x1, y1)-(x2, y2), in um. It ties the substrate to the net labelled on it.

    ring_w_um is the Activ and Metal1 width of each side. label_text (e.g. 'VSS') is put on
    its Metal1 when the ring stands as its own cell; a cell that holds the ring passes None
    and labels the ring in its own top cell (B in a MOS cell), so the net has one name.
    """
    cnt_um = tech.rule_um("Cnt.a")
    cnt_space_um = tech.rule_um("Cnt.b")
    cnt_in_act_um = tech.rule_um("Cnt.c")
    psd_over_act_um = tech.rule_um("pSD.c1")
    if ring_w_um < cnt_um + 2 * cnt_in_act_um - 1e-9:
        raise ValueError(f"ring width {ring_w_um} um holds no contact (Cnt.a + 2 Cnt.c)")
    if x2_um <= x1_um or y2_um <= y1_um:
        raise ValueError("the inner box of a guard ring must have a positive size")
    name = ring_name(x2_um - x1_um, y2_um - y1_um, ring_w_um)
    cell = layout.create_cell(name)
    for bx1, by1, bx2, by2 in ring_boxes_um(x1_um, y1_um, x2_um, y2_um, ring_w_um):
        geom.box(cell, "Activ", bx1, by1, bx2, by2)
        geom.box(cell, "Metal1", bx1, by1, bx2, by2)
    # pSD over the ring with its enclosure, as four sides again (a closed frame)
    for bx1, by1, bx2, by2 in ring_boxes_um(x1_um + psd_over_act_um, y1_um + psd_over_act_um,
                                           x2_um - psd_over_act_um, y2_um - psd_over_act_um,
                                           ring_w_um + 2 * psd_over_act_um):
        geom.box(cell, "pSD", bx1, by1, bx2, by2)
    # contacts: full rows along bottom and top, the sides between them
    edge_um = (ring_w_um - cnt_um) / 2
    for y_lo in (y1_um - ring_w_um, y2_um):
        for x in geom.cut_positions(x1_um - ring_w_um, x2_um + ring_w_um, cnt_um, cnt_space_um, cnt_in_act_um):
            geom.box(cell, "Cont", x, y_lo + edge_um, x + cnt_um, y_lo + edge_um + cnt_um)
    side_lo_um = y1_um - edge_um + cnt_space_um
    side_hi_um = y2_um + edge_um - cnt_space_um
    if side_hi_um - side_lo_um >= cnt_um:
        for x_lo in (x1_um - ring_w_um, x2_um):
            for y in geom.cut_positions(side_lo_um, side_hi_um, cnt_um, cnt_space_um, 0.0):
                geom.box(cell, "Cont", x_lo + edge_um, y, x_lo + edge_um + cnt_um, y + cnt_um)
    if label_text is not None:
        geom.label(cell, "Metal1.text", label_text, x1_um - ring_w_um / 2, (y1_um + y2_um) / 2)
    return cell
