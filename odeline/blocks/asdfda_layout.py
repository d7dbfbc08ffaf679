"""AS-DFDA layout"""
import argparse
import sys
from pathlib import Path

import klayout.db as db

from odeline import library, tech
from odeline.blocks import asdfda_floorplan as floorplan
from odeline.checks import layout as layout_check
from odeline.layout import geom, route
from odeline.primitives import spiral

ROOT = Path(__file__).resolve().parents[2]
TOP = "asdfda"
HALF = "asdfda_left_half"
# KLayout transformation codes of the floorplan's facings and orientations
FACING_TRANS = {"down": (0, False), "up": (0, True), "right": (1, False), "left": (1, True)}
ORIENTATION_TRANS = {"R0": (0, False), "R90": (1, False), "R180": (2, False), "R270": (3, False),
                     "M0": (0, True), "M45": (1, True), "M90": (2, True), "M135": (3, True)}


def placement_trans(place):
    rotation, mirror = FACING_TRANS[place.facing] if floorplan.is_spiral(place.cell) else \
        ORIENTATION_TRANS[place.orientation]
    return db.Trans(rotation, mirror, geom.to_dbu(geom.snap_um(place.x_um)), geom.to_dbu(geom.snap_um(place.y_um)))


def library_cell(layout, name, cache):
    """The library cell `name` copied into the block's layout, once."""
    if name not in cache:
        source_layout, source_top = library.builders()[name](name)
        cell = layout.create_cell(name)
        cell.copy_tree(source_top)
        cache[name] = cell
    return cache[name]


def place_cells(layout, half, top, cache):
    """Instances of the left half in its own cell, those on the axis and the lone one in the top cell."""
    for place in floorplan.PLACES:
        cell = library_cell(layout, place.cell, cache)
        target = half if place.side == "left" else top
        target.insert(db.CellInstArray(cell.cell_index(), placement_trans(place)))


def build():
    layout = geom.new_layout()
    top = layout.create_cell(TOP)
    half = layout.create_cell(HALF)
    cache = {}
    place_cells(layout, half, top, cache)
    draw_gate_hub(top, half)
    draw_drain_hubs(half)
    draw_idle_ends(half)
    draw_dual_feed(top, half)
    draw_output(top, half)
    draw_supply(top, half)
    draw_ground(top, half)
    draw_bias(top, half)
    declare_exceptions(layout, top)
    draw_ports(top)
    # place the left half, then its mirror image about the axis
    top.insert(db.CellInstArray(half.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(half.cell_index(), db.Trans(db.Trans.M90)))
    return layout, top


PLACE = {place.name: place for place in floorplan.PLACES}
# widths of the RF wiring, um
LINE_W_UM = 6.0       # TopMetal2 feeds and lines
LINK_W_UM = 4.0       # TopMetal1 links between leads
BUS_W_UM = 4.0        # supply rails on TopMetal1
GROUND_W_UM = 4.0     # ground straps on Metal3
WIDE_GROUND_W_UM = 8.0  # ground bar along the bottom on Metal3
BIAS_W_UM = 2.0       # bias wires on Metal2


def lead_box(name, port, out_um):
    """(x1, y1, x2, y2) of a spiral's lead from its marker's edge to out_um past it: nothing of the block
    enters a marker, where the own extraction takes the spiral cell whole."""
    place = PLACE[name]
    plan = spiral.plan_spiral(*library.SPIRAL_CELLS[place.cell])
    lead_x = plan.lead_x
    sign = -1 if port == "LA" else 1
    x1, x2 = sorted((sign * lead_x, sign * (lead_x + plan.w)))
    local = db.Box(x1, -geom.to_dbu(out_um), x2, 0)
    moved = placement_trans(place) * local
    return tuple(value * tech.DBU_UM for value in (moved.left, moved.bottom, moved.right, moved.top))


def extend(cell, name, port, out_um, layer="TopMetal1"):
    """Draw a spiral's lead out past its marker; returns the box."""
    box = lead_box(name, port, out_um)
    geom.box(cell, layer, *box)
    return box


def draw_gate_hub(top, half):
    """Gate line's hub: the first half section to the DC block, both taps, the drain stacks of the pairs."""
    # link the first half section's outer lead to the DC block's bottom plate from below
    extend(top, "xlg0", "LA", 10.0)
    route.path(top, "TopMetal1", [(-48.0, -3.05), (-48.0, -22.0)], LINK_W_UM)
    route.via_stack(top, (-50.0, -25.0, -46.0, -19.0), "Metal4", "TopMetal1")
    route.path(top, "Metal4", [(-48.0, -22.0), (-30.4, -22.0)], LINK_W_UM)
    route.via_stack(top, (-31.6, -25.0, -29.2, -19.0), "Metal4", "Metal5")
    # join each half section to the centre section past the taps (left drawn, right mirrored)
    extend(half, "xlg0", "LB", 20.0)
    route.path(half, "TopMetal1", [(-38.0, 3.05), (-38.0, 132.0), (-4.05, 132.0)], LINK_W_UM)
    extend(half, "xlg1", "LA", 10.0)
    # tap 1 takes its gate from the left, tap 2 from the right
    for sign, gate_y in ((-1, 74.31), (1, 99.31)):
        route.via_stack(top, sorted_box(sign * 16.3, gate_y, sign * 6.0, gate_y + 0.6), "Metal1", "Metal2")
        geom.box(top, "Metal2", sign * 38.0, gate_y, sign * 16.3, gate_y + 0.6)
        route.via_stack(top, sorted_box(sign * 40.0, gate_y - 3.0, sign * 36.0, gate_y + 0.6), "Metal2", "TopMetal1")
    # stack each pair's drain strap up to TopMetal2 beside the pair, arrays at every level
    for strap_y in (75.275, 100.275):
        geom.box(half, "Metal2", -23.0, strap_y, -18.18, strap_y + 0.7)
        route.via_stack(half, (-27.0, strap_y, -23.0, strap_y + 3.0), "Metal2", "TopMetal2")
    # tie each pair's sources to its ring
    for ring_y in (75.0, 100.0):
        geom.box(top, "Metal1", -16.0, ring_y + 1.8, 16.0, ring_y + 2.7)


def sorted_box(x1, y1, x2, y2):
    return min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)


def draw_drain_hubs(half):
    """Split drain line's hub: its three spirals' leads, and the feeds across to the pairs' drains."""
    # keep the two feeds TM2.bR apart: both are wider than TM2.bR_w and run side by side for over 200 um
    upper_feed_y = 95.0
    lower_feed_y = upper_feed_y - LINE_W_UM - tech.rule_um("TM2.bR")
    # tap 1: the lower half section and the centre section meet, then feed the first pair's drain
    extend(half, "xlil0", "LB", 34.0)
    extend(half, "xlil1", "LA", 69.05)
    route.via_stack(half, (-242.0, 81.0, -237.0, 88.9), "TopMetal1", "TopMetal2")
    route.path(half, "TopMetal2", [(-239.5, lower_feed_y), (-25.0, lower_feed_y), (-25.0, 76.775)], LINE_W_UM)
    # tap 2: the centre section and the upper half section, to the second pair's drain
    extend(half, "xlil1", "LB", 63.0)
    extend(half, "xlil2", "LA", 34.0)
    route.via_stack(half, (-258.0, 91.5, -250.0, 98.5), "TopMetal1", "TopMetal2")
    route.path(half, "TopMetal2", [(-254.0, upper_feed_y), (-25.0, upper_feed_y), (-25.0, 101.775)], LINE_W_UM)
    # split output: up past the gate line to the dual-feed gate line's first half section
    extend(half, "xlil2", "LB", 21.0)
    route.via_stack(half, (-240.95, 104.0, -236.95, 110.0), "TopMetal1", "TopMetal2")
    route.path(half, "TopMetal2", [(-238.95, 107.0), (-166.0, 107.0), (-166.0, 235.0), (-94.0, 235.0),
                                   (-94.0, 307.0)], LINE_W_UM)
    extend(half, "xlf0", "LA", 9.0)
    route.via_stack(half, (-97.0, 305.0, -91.0, 308.9), "TopMetal1", "TopMetal2")


def draw_idle_ends(half):
    """Split drain line's idle end: down to its termination, up to its choke; the choke's halves and supply."""
    extend(half, "xlil0", "LA", 9.0)
    route.via_stack(half, (-247.05, 58.0, -243.05, 64.0), "TopMetal1", "TopMetal2")
    route.path(half, "TopMetal2", [(-245.05, 61.0), (-178.0, 61.0), (-178.0, -97.0), (-219.0, -97.0)], LINE_W_UM)
    # termination: resistor, then DC block to ground
    geom.box(half, "Metal1", -223.85, -100.0, -217.0, -94.0)
    route.via_stack(half, (-221.0, -100.0, -217.0, -94.0), "Metal1", "TopMetal2")
    geom.box(half, "Metal1", -236.0, -100.0, -226.425, -94.0)
    route.via_stack(half, (-236.0, -100.0, -232.0, -94.0), "Metal1", "TopMetal1")
    route.path(half, "TopMetal1", [(-234.0, -97.0), (-246.0, -97.0)], LINE_W_UM)
    # choke feed: up the channel beside the hub and across to the outer column
    route.via_stack(half, (-181.0, 58.0, -175.0, 64.0), "TopMetal1", "TopMetal2")
    route.path(half, "TopMetal1", [(-178.0, 61.0), (-178.0, 246.0), (-308.0, 246.0), (-308.0, 426.0),
                                   (-389.45, 426.0)], LINK_W_UM)
    extend(half, "xlcl", "LB", 8.0)
    # the choke's halves in series: inner leads joined straight across the gap
    extend(half, "xlcl", "LA", 22.0)
    extend(half, "xlcl2", "LA", 22.0)
    # supply at the outer half's other lead
    extend(half, "xlcl2", "LB", 8.0)
    route.path(half, "TopMetal1", [(-389.45, 436.0), (-303.0, 436.0), (-303.0, 822.5)], BUS_W_UM)


def draw_dual_feed(top, half):
    """Dual-feed stage: gate line taps, coupling, bias, device, and the device's drain up to the drain loop."""
    # tap of the gate line between its half section and its centre section
    extend(half, "xlf0", "LB", 4.0)
    route.path(half, "TopMetal1", [(-98.0, 313.05), (-5.05, 313.05)], LINK_W_UM)
    extend(half, "xlf1", "LA", 9.0)
    # tap to the coupling capacitor's top plate
    route.path(half, "TopMetal1", [(-88.0, 313.05), (-88.0, 506.0)], LINK_W_UM)
    # gate: coupling capacitor's bottom plate, bias resistor and device gate on Metal5
    geom.box(half, "Metal1", -121.85, 504.0, -114.0, 506.0)
    route.via_stack(half, (-117.0, 503.5, -113.5, 507.0), "Metal1", "Metal5")
    geom.box(half, "Metal5", -114.0, 504.0, -110.0, 506.0)
    route.via_stack(half, (-57.0, 514.31, -50.0, 514.91), "Metal1", "Metal2")
    geom.box(half, "Metal2", -64.0, 514.31, -57.0, 514.91)
    route.via_stack(half, (-66.0, 511.3, -62.0, 514.91), "Metal2", "Metal5")
    route.path(half, "Metal5", [(-64.0, 513.0), (-90.0, 513.0)], 2.0)
    # drain: arrays at every level along the strap, then TopMetal1 and TopMetal2 slabs over the device;
    # keep the riser 2 um off the spirals' pin boxes, which the kit's LVS joins to any TopMetal2 touching them
    route.via_stack(half, (-56.975, 515.275, -36.285, 515.975), "Metal2", "Metal5")
    top_via_row(half, -56.975, 515.275, -36.285, 515.975)
    geom.box(half, "TopMetal1", -57.2, 514.4, -36.0, 516.85)
    route.via_stack(half, (-56.0, 514.4, -37.0, 516.85), "TopMetal1", "TopMetal2")
    route.path(half, "TopMetal2", [(-38.0, 515.625), (-26.0, 515.625), (-26.0, 754.0)], LINE_W_UM)
    extend(half, "xld1", "LA", 9.0)
    route.via_stack(half, (-29.0, 595.0, -23.0, 598.9), "TopMetal1", "TopMetal2")
    extend(half, "xld0", "LB", 9.0)
    route.via_stack(half, (-29.0, 751.1, -23.0, 757.0), "TopMetal1", "TopMetal2")
    # sources to the ring
    geom.box(half, "Metal1", -56.0, 516.8, -37.0, 517.7)


def top_via_row(cell, x1, y1, x2, y2):
    """One row of TopVia1 cuts along a Metal5 strap too narrow for a whole stack."""
    cut_um = tech.rule_um("TV1.a")
    space_um = tech.rule_um("TV1.b")
    edge_um = tech.rule_um("TV1.c")
    middle = geom.snap_um((y1 + y2) / 2)
    for x in geom.cut_positions(x1, x2, cut_um, space_um, edge_um):
        # snap onto the kit's 5 nm drawing grid, which cut_positions does not keep
        x = round(x / 0.005) * 0.005
        geom.box(cell, "TopVia1", x, middle - cut_um / 2, x + cut_um, middle + cut_um / 2)


def draw_output(top, half):
    """Dual-feed drain loop's centre and output nodes, the output choke and DC block."""
    # centre node across the axis, to the centre resistor
    extend(half, "xld1", "LB", 32.0)
    geom.box(top, "Metal1", -3.0, 603.0, 3.0, 609.85)
    route.via_stack(top, (-3.0, 601.05, 3.0, 605.05), "Metal1", "TopMetal1")
    # output node across the axis
    extend(half, "xld0", "LA", 32.0)
    # output choke's halves joined across the axis at their lower leads
    extend(half, "xlcd", "LA", 40.0)
    # output node up to the first half of the choke and to the DC block
    route.via_stack(top, (-16.0, 743.0, -10.0, 748.9), "TopMetal1", "TopMetal2")
    route.path(top, "TopMetal2", [(-13.0, 746.0), (-13.0, 952.0)], LINK_W_UM)
    route.path(top, "TopMetal2", [(-13.0, 920.55), (-34.0, 920.55)], LINK_W_UM)
    extend(top, "xlcd", "LB", 9.0)
    route.via_stack(top, (-37.0, 919.05, -31.0, 922.05), "TopMetal1", "TopMetal2")
    route.via_stack(top, (-16.0, 945.0, -10.0, 955.0), "TopMetal1", "TopMetal2")
    # output from the DC block's bottom plate to the top edge
    geom.box(top, "Metal5", -10.0, 1000.0, 10.0, 1008.0)
    route.via_stack(top, (-10.0, 1004.0, 10.0, 1014.0), "Metal5", "TopMetal2")


def draw_supply(top, half):
    """Supply: the rail over the drain loop, the centre resistor's feed, the output choke and the decoupling."""
    route.path(half, "TopMetal1", [(-303.0, 822.5), (0.0, 822.5)], BUS_W_UM)
    geom.box(top, "Metal1", -3.0, 613.35, 3.0, 620.0)
    route.via_stack(top, (-3.0, 618.0, 3.0, 624.0), "Metal1", "TopMetal2")
    route.path(top, "TopMetal2", [(0.0, 621.0), (0.0, 822.5)], LINE_W_UM)
    route.via_stack(top, (-3.0, 820.5, 3.0, 824.5), "TopMetal1", "TopMetal2")
    # second half of the output choke: its outer lead down to the rail
    geom.box(top, "TopMetal1", 31.0, 919.05, 40.0, 922.05)
    route.via_stack(top, (31.0, 919.05, 37.0, 922.05), "TopMetal1", "TopMetal2")
    route.path(top, "TopMetal2", [(34.0, 920.55), (34.0, 822.5)], LINK_W_UM)
    route.via_stack(top, (32.0, 820.5, 36.0, 824.5), "TopMetal1", "TopMetal2")
    # supply decoupling, alone at the top left
    route.path(top, "TopMetal1", [(-303.0, 690.0), (-401.0, 690.0)], BUS_W_UM)


def draw_ground(top, half):
    """Ground straps on Metal3: the bar between the taps, where the port sits, straps from it to each
    device's ring and capacitor, the bottom bar and the outer risers."""
    route.path(half, "Metal3", [(0.0, -187.0), (-303.0, -187.0)], WIDE_GROUND_W_UM)
    # keep the riser narrow: it passes between the split drain line's spirals
    route.path(half, "Metal3", [(-303.0, -190.0), (-303.0, 621.0)], GROUND_W_UM)
    geom.box(half, "Metal3", -305.0, 81.0, 0.0, 95.0)
    # references' rings straight up to the bar between the taps, beside the DC block and its termination
    route.path(half, "Metal3", [(-53.0, -187.0), (-53.0, 88.0)], GROUND_W_UM)
    # dual-feed device's ring down past the dual-feed gate line to the same bar
    route.path(half, "Metal3", [(-46.5, 520.0), (-86.5, 520.0), (-86.5, 88.0)], GROUND_W_UM)
    # pairs' rings, above the first and below the second
    geom.box(top, "Metal1", -10.0, 77.5, 10.0, 80.0)
    route.via_stack(top, (-10.0, 78.0, 10.0, 81.5), "Metal1", "Metal3")
    geom.box(top, "Metal1", -10.0, 94.5, 10.0, 98.6)
    route.via_stack(top, (-10.0, 94.5, 10.0, 97.5), "Metal1", "Metal3")
    # bottom plates of the idle termination's and the bias decoupling's capacitors
    route.via_stack(half, (-302.6, -125.0, -300.2, -115.0), "Metal3", "Metal5")
    route.via_stack(half, (-149.8, -175.0, -147.4, -168.0), "Metal3", "Metal5")
    route.path(half, "Metal3", [(-148.6, -171.0), (-148.6, -187.0)], 2.4)
    # bias reference's ring from above, its sources tied to it
    geom.box(half, "Metal1", -51.9, -98.2, -49.7, -97.3)
    geom.box(half, "Metal1", -52.5, -97.2, -49.5, -94.5)
    route.via_stack(half, (-52.5, -97.0, -49.5, -94.5), "Metal1", "Metal3")
    route.path(half, "Metal3", [(-51.0, -95.75), (-51.0, -187.0)], 2.0)
    # dual-feed device's ring from above
    geom.box(half, "Metal1", -52.0, 517.5, -41.0, 521.0)
    route.via_stack(half, (-52.0, 518.0, -41.0, 521.5), "Metal1", "Metal3")
    route.path(half, "Metal3", [(-46.5, 520.0), (-303.0, 520.0)], 3.0)
    # supply decoupling's bottom plate
    route.path(top, "Metal3", [(-303.0, 619.0), (-481.3, 619.0), (-481.3, 632.0)], 2.6)
    route.via_stack(top, (-482.6, 630.0, -480.0, 636.0), "Metal3", "Metal5")


def draw_bias(top, half):
    """Bias: both references diode-connected, the dual-feed bias rail to both bias resistors."""
    # diode-connect each reference: its drain strap over its gate bus and out below the ring
    geom.box(half, "Metal2", -50.975, -102.5, -50.685, -99.025)
    geom.box(half, "Via1", -50.925, -100.485, -50.735, -100.295)
    # dual-feed bias rail across both gate bias resistors, fed from the left reference by a riser on each side
    geom.box(half, "Metal1", -166.0, 504.0, -160.57, 506.0)
    route.via_stack(half, (-166.0, 503.0, -162.0, 507.0), "Metal1", "Metal2")
    route.path(half, "Metal2", [(-164.0, 505.0), (-164.0, 494.0)], BIAS_W_UM)
    route.path(half, "Metal2", [(0.0, 494.0), (-222.0, 494.0), (-222.0, 246.0), (-178.0, 246.0), (-178.0, -62.0),
                                (-60.0, -62.0)], BIAS_W_UM)
    # left: the riser's foot to the dual-feed reference and its decoupling
    route.path(top, "Metal2", [(-60.0, -62.0), (-60.0, -102.0), (-50.83, -102.0)], 1.0)
    route.via_stack(top, (-62.0, -108.0, -58.0, -104.0), "Metal2", "TopMetal1")
    route.path(top, "Metal2", [(-60.0, -102.0), (-60.0, -106.0)], 1.0)
    route.path(top, "TopMetal1", [(-60.0, -106.0), (-67.0, -106.0)], LINK_W_UM)
    # right: the gate line's termination resistor to the active-split reference and its decoupling
    geom.box(top, "TopMetal1", 46.0, -5.05, 56.0, -1.05)
    route.via_stack(top, (46.0, -5.05, 50.0, -1.05), "Metal1", "TopMetal1")
    geom.box(top, "Metal1", 45.15, -11.0, 50.0, -1.05)
    geom.box(top, "Metal1", 40.0, -26.0, 42.81, -8.0)
    route.via_stack(top, (40.0, -26.0, 42.8, -22.0), "Metal1", "Metal2")
    route.path(top, "Metal2", [(41.4, -24.0), (41.4, -102.0), (50.83, -102.0)], 1.0)
    route.via_stack(top, (56.0, -108.0, 60.0, -104.0), "Metal2", "TopMetal1")
    route.path(top, "Metal2", [(41.4, -102.0), (41.4, -106.0), (58.0, -106.0)], 1.0)
    route.path(top, "TopMetal1", [(58.0, -106.0), (67.0, -106.0)], LINK_W_UM)


def axis_crossing_box(name):
    """The box round an axis spiral's crossings: where its drawing differs from its mirror image."""
    place = PLACE[name]
    plan = spiral.plan_spiral(*library.SPIRAL_CELLS[place.cell])
    shapes, _ = spiral.spiral_shapes(plan)
    differ = db.Region()
    for region in shapes.values():
        differ += region ^ region.transformed(db.Trans.M90)
    box = placement_trans(place) * differ.bbox().enlarged(geom.to_dbu(1.0), geom.to_dbu(1.0))
    return tuple(value * tech.DBU_UM for value in (box.left, box.bottom, box.right, box.top))


def declare_exceptions(layout, top):
    """Every region that can't be mirror-symmetric, with its element and reason."""
    for name in ("xlg1", "xlf1"):
        layout_check.add_exception(layout, top, axis_crossing_box(name), name,
                                   "the crossing of a symmetric spiral on the axis swaps its two metals under the mirror")
    layout_check.add_exception(layout, top, (-54.0, -56.0, 54.0, 8.0), "xcin",
                               "the DC block's bottom plate lands on one side; the gate line enters it from the left "
                               "and leaves to its termination on the right")
    layout_check.add_exception(layout, top, (-41.0, 70.0, 41.0, 104.0), "xp1",
                               "tap 1 takes its gate from the left, tap 2 from the right")
    layout_check.add_exception(layout, top, (-66.0, -110.0, -38.0, -55.0), "xrefdf",
                               "the dual-feed bias pin joins its reference here, the active-split one on the other side")
    layout_check.add_exception(layout, top, (38.0, -110.0, 66.0, -55.0), "xrefas",
                               "the active-split bias pin joins its reference here, the dual-feed one on the other side")
    layout_check.add_exception(layout, top, (-42.0, 740.0, 42.0, 960.0), "xlcd",
                               "the output choke's outer leads carry the output node on one side, the supply on the other")
    layout_check.add_exception(layout, top, (-490.0, 612.0, -299.0, 716.0), "xcdv",
                               "the supply decoupling stands alone on one side")
    layout_check.add_exception(layout, top, (299.0, 612.0, 490.0, 716.0), "xcdv_mirror",
                               "the mirror image of the supply decoupling's place, left empty")


def draw_ports(top):
    """Port labels on metal in the top cell."""
    route.path(top, "TopMetal2", [(0.0, -35.0), (0.0, -200.0)], 10.0)
    route.via_stack(top, (-10.0, -45.0, 10.0, -25.0), "TopMetal1", "TopMetal2")
    geom.label(top, "TopMetal2.text", "IN", 0.0, -200.0)
    geom.label(top, "TopMetal2.text", "OUT", 0.0, 1010.0)
    geom.label(top, "TopMetal1.text", "VDD", -200.0, 822.5)
    geom.label(top, "Metal3.text", "VSS", 0.0, 88.0)
    geom.label(top, "Metal2.text", "IBIAS_AS", 41.4, -60.0)
    geom.label(top, "Metal2.text", "IBIAS_DF", -60.0, -80.0)
    # name the inner nets that the benches probe, each side on its own
    for sign, side in ((-1, "L"), (1, "R")):
        geom.label(top, "TopMetal2.text", f"AS{side}", sign * 166.0, 180.0)
        geom.label(top, "Metal5.text", f"DFG_{side}", sign * 75.0, 513.0)
        geom.label(top, "TopMetal2.text", f"DFD_{side}", sign * 26.0, 680.0)


def draw_png(gds_path, png_path):
    """A picture of the block with the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds_path), True)
    view.max_hier()
    view.load_layer_props(str(tech.layer_file()))
    view.zoom_fit()
    view.save_image_with_options(str(png_path), 900, 1100, 0, 0, 0, db.DBox(), False)
    # name the generator in the PNG's own text chunk
    from PIL import Image, PngImagePlugin
    note = PngImagePlugin.PngInfo()
    note.add_text("Description", "generated by python3 -m odeline.blocks.asdfda_layout --png; do not edit")
    Image.open(png_path).save(png_path, pnginfo=note)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m odeline.blocks.asdfda_layout")
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build" / "gds" / f"{TOP}.gds"), help="the GDS to write")
    parser.add_argument("--png", help="write a picture of the block too")
    arguments = parser.parse_args(argv[1:])
    out = Path(arguments.gds)
    try:
        layout, top = build()
    except (floorplan.FloorplanError, tech.KitError, ValueError) as error:
        print(f"asdfda layout: error: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f"asdfda layout: wrote {out}")
    if arguments.png:
        draw_png(out, arguments.png)
        print(f"asdfda layout: wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
