"""Symmetric octagonal spiral inductor on TopMetal2"""
import math
from dataclasses import dataclass, field

import klayout.db as db

from odeline import tech
from odeline.layout import geom
from odeline.primitives.guard_ring import fmt_um

PORTS = ("LA", "LB", "SUB")
DEVICE_TEXT = "inductor2"
# octagon vertices on a 10 nm grid, which keeps every 45 degree edge exact on the kit's 5 nm check grid
GRID_DBU = 10
# clearance from the outer turn to the IND marker's edge, as the kit's inductor2 cell keeps it; the leads cross it
MARKER_MARGIN_UM = 30.0
# lead stub below the marker, holding the pins
PIN_HALF_UM = 1.0
# substrate taps in the marker box's lower corners, clear of the octagon: side and inset from the corner
TAP_UM = 1.0
TAP_INSET_UM = 2.0
TAN_22P5 = math.tan(math.pi / 8)
NO_FILL_LAYERS = ("PWell.block", "Activ.nofill", "GatPoly.nofill", "Metal1.nofill", "Metal2.nofill",
                  "Metal3.nofill", "Metal4.nofill", "Metal5.nofill", "TopMetal1.nofill", "TopMetal2.nofill",
                  "NoRCX.drawing")


class SpiralError(ValueError):
    """A spiral that cannot be drawn with these sizes."""


def spiral_name(w_um, s_um, d_um, turns):
    return f"ind_w{fmt_um(w_um)}_s{fmt_um(s_um)}_d{fmt_um(d_um)}_n{turns}"


def _grid(value_dbu, up=False):
    steps = value_dbu / GRID_DBU
    return int(math.ceil(steps - 1e-9) if up else round(steps)) * GRID_DBU


def octagon(apothem_dbu, center_y_dbu):
    """Regular octagon about (0, center_y) with flats at top, bottom and sides; 45 degree edges exact."""
    a = apothem_dbu
    h = _grid(a * TAN_22P5)
    points = [(h, -a), (a, -h), (a, h), (h, a), (-h, a), (-a, h), (-a, -h), (-h, -a)]
    return db.Polygon([db.Point(x, y + center_y_dbu) for x, y in points])


def half_flat_dbu(apothem_dbu):
    """Half length of an octagon's flat side, as octagon() draws it."""
    return _grid(apothem_dbu * TAN_22P5)


@dataclass
class SpiralPlan:
    """Sizes of a spiral in database units; y = 0 is the bottom edge of the IND marker."""
    w_um: float
    s_um: float
    d_um: float
    turns: int
    w: int = 0
    s: int = 0
    inner_apothems: list = field(default_factory=list)   # inner edge of each turn, innermost first
    center_y: int = 0
    marker_apothem: int = 0
    gap: int = 0            # half width of the window that a crossing cuts from a turn
    landing: int = 0        # TopMetal1 landing length past the window
    lead_x: int = 0         # inner edge of the right lead; the left lead is its mirror image

    @property
    def outer_apothem(self):
        return self.inner_apothems[-1] + self.w

    @property
    def crossings(self):
        """(inner turn, 'top' or 'bottom') of every crossing: top between turns 0-1, 2-3, ...; bottom 1-2, 3-4, ..."""
        return [(i, "top" if i % 2 == 0 else "bottom") for i in range(self.turns - 1)]


def plan_spiral(w_um, s_um, d_um, turns):
    """Check the sizes against the kit's rules and place every turn; raises SpiralError."""
    if not isinstance(turns, int) or isinstance(turns, bool) or turns < 1:
        raise SpiralError(f"turns must be a whole number of at least 1, not {turns!r}")
    for what, value in (("w", w_um), ("s", s_um), ("d", d_um)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SpiralError(f"{what} must be a positive number of um, not {value!r}")
    if w_um < tech.rule_um("TM2.a"):
        raise SpiralError(f"w {w_um} um is under TopMetal2's least width TM2.a {tech.rule_um('TM2.a')} um")
    if turns > 1 and w_um < tech.rule_um("TM1.a"):
        raise SpiralError(f"w {w_um} um is under TopMetal1's least width TM1.a {tech.rule_um('TM1.a')} um")
    if s_um < tech.rule_um("TM2.b"):
        raise SpiralError(f"s {s_um} um is under TopMetal2's least space TM2.b {tech.rule_um('TM2.b')} um")
    plan = SpiralPlan(w_um, s_um, d_um, turns)
    plan.w, plan.s = geom.to_dbu(w_um), geom.to_dbu(s_um)
    d = geom.to_dbu(d_um)
    for value, what in ((plan.w, "w"), (plan.s, "s"), (d, "d")):
        if value % GRID_DBU:
            raise SpiralError(f"{what} must be a multiple of {GRID_DBU * tech.DBU_UM} um")
    if (d // 2) % GRID_DBU:
        raise SpiralError(f"d must be a multiple of {2 * GRID_DBU * tech.DBU_UM} um")
    plan.inner_apothems = [d // 2 + i * (plan.w + plan.s) for i in range(turns)]
    plan.marker_apothem = plan.outer_apothem + geom.to_dbu(MARKER_MARGIN_UM)
    plan.center_y = plan.marker_apothem
    w, s = plan.w, plan.s
    # cut window: a turn's end keeps s from the 45 degree strip of the crossing
    plan.gap = _grid(w * math.sqrt(0.5) + s * (math.sqrt(2) - 0.5), up=True)
    plan.landing = w
    inner_flat = half_flat_dbu(plan.inner_apothems[0])
    if turns > 1 and plan.gap > inner_flat:
        raise SpiralError(f"d {d_um} um is too small for the crossing of w {w_um} um and s {s_um} um: the "
                          f"window of {2 * plan.gap * tech.DBU_UM:g} um does not fit the inner turn's flat side "
                          f"of {2 * inner_flat * tech.DBU_UM:g} um")
    # leads: beside each other when no crossing is at the bottom, else past the bottom landings
    if turns <= 2:
        plan.lead_x = s // 2
    else:
        plan.lead_x = _grid(plan.gap + max(plan.landing, 0) + geom.to_dbu(tech.rule_um("TM1.b")), up=True)
        for inner, side in plan.crossings:
            if side == "bottom":
                plan.lead_x = max(plan.lead_x, _grid(_landing_reach(plan, inner) + geom.to_dbu(tech.rule_um("TM1.b")),
                                                     up=True))
    # keep each cut end w / sqrt(2) from the outer corner: nearer, the kit's LVS deck reads the width there
    cut_x = max(plan.lead_x, plan.gap if turns > 1 else 0)
    corner_x = half_flat_dbu(plan.inner_apothems[0] + w)
    if corner_x - cut_x < w * math.sqrt(0.5):
        raise SpiralError(f"d {d_um} um is too small for w {w_um} um and {turns} turns: a cut end of the inner turn "
                          f"lies {(corner_x - cut_x) * tech.DBU_UM:.3g} um from its outer corner, under w / sqrt(2), "
                          f"where the kit's LVS deck measures the width")
    if plan.lead_x > inner_flat:
        raise SpiralError(f"d {d_um} um is too small for {turns} turns: the leads at {plan.lead_x * tech.DBU_UM:g} um "
                          f"from the axis do not fit the inner turn's flat side of {2 * inner_flat * tech.DBU_UM:g} um")
    return plan


def ring(plan, turn):
    return (db.Region(octagon(plan.inner_apothems[turn] + plan.w, plan.center_y))
            - db.Region(octagon(plan.inner_apothems[turn], plan.center_y)))


def _landing_reach(plan, inner):
    """Furthest x of the TopMetal1 landings of a crossing, from the axis."""
    reach = 0
    for turn in (inner, inner + 1):
        flat = half_flat_dbu(plan.inner_apothems[turn])
        reach = max(reach, plan.gap + plan.landing if plan.gap + plan.landing <= flat
                    else plan.inner_apothems[turn] + plan.w)
    return reach


def _landing(plan, turn):
    """TopMetal1 over the end of a turn, right of the window, above the centre (top frame)."""
    y0 = plan.center_y
    flat = half_flat_dbu(plan.inner_apothems[turn])
    big = 4 * plan.marker_apothem
    part = ring(plan, turn) & db.Region(db.Box(plan.gap, y0, big, y0 + big))
    # end on the flat side with a square cut, else across the 45 degree corner at its bisector
    if plan.gap + plan.landing <= flat:
        return part & db.Region(db.Box(plan.gap, y0, plan.gap + plan.landing, y0 + big))
    bisector = db.Polygon([db.Point(0, y0), db.Point(big, y0 + big), db.Point(0, y0 + big)])
    return part & db.Region(bisector)


def _crossing_strip(plan, inner):
    """The TopMetal2 strip from the left end of the inner turn up to the right end of the next (top frame)."""
    w, s, g = plan.w, plan.s, plan.gap
    low = plan.center_y + plan.inner_apothems[inner]
    high = low + w + s
    p = -_grid(s / 2 + w * (1 - math.sqrt(0.5)))
    q = p - _grid(w * (math.sqrt(2) - 1))
    rise = w + s
    points = [(-g, low), (p, low), (p + rise, high), (g, high), (g, high + w), (q + rise, high + w), (q, low + w),
              (-g, low + w)]
    return db.Polygon([db.Point(x, y) for x, y in points])


def _vias(region, plan):
    """TopVia2 cuts inside a region shrunk by the larger of the two enclosures, on the via pitch."""
    cut = geom.to_dbu(tech.rule_um("TV2.a"))
    pitch = cut + geom.to_dbu(tech.rule_um("TV2.b"))
    enclosure = geom.to_dbu(max(tech.rule_um("TV2.c"), tech.rule_um("TV2.d")))
    room = region.sized(-enclosure)
    box = region.bbox()
    cuts = []
    x = box.left + enclosure
    while x + cut <= box.right:
        y = box.bottom + enclosure
        while y + cut <= box.top:
            candidate = db.Box(x, y, x + cut, y + cut)
            if (db.Region(candidate) - room).is_empty():
                cuts.append(candidate)
            y += pitch
        x += pitch
    return cuts


def spiral_shapes(plan):
    """{layer name: Region} of the spiral, and the via count of each TopMetal1 landing."""
    y0 = plan.center_y
    mirror_y = db.Trans(db.Trans.M0, db.Vector(0, 2 * y0))
    mirror_x = db.Trans.M90
    rings = [ring(plan, turn) for turn in range(plan.turns)]
    top2, top1, vias, counts = db.Region(), db.Region(), [], []
    for inner, side in plan.crossings:
        frame = db.Trans() if side == "top" else mirror_y
        window = db.Region(db.Box(-plan.gap, y0, plan.gap, y0 + 4 * plan.marker_apothem))
        for turn in (inner, inner + 1):
            rings[turn] -= window.transformed(frame)
        strip = db.Region(_crossing_strip(plan, inner))
        top2 += strip.transformed(frame)
        under = strip.transformed(mirror_x)
        ends = (_landing(plan, inner), _landing(plan, inner + 1).transformed(mirror_x))
        top1 += (under + ends[0] + ends[1]).merged().transformed(frame)
        for end in ends:
            found = [cut.transformed(frame) for cut in _vias(end, plan)]
            if not found:
                raise SpiralError(f"no TopVia2 fits the landing of turn {inner} at the {side}")
            counts.append(len(found))
            vias += found
    # leads from the inner turn's bottom ends, straight down past the marker's edge
    lead_top = y0 - plan.inner_apothems[0]
    lead_bottom = -geom.to_dbu(PIN_HALF_UM)
    bottom_cut = db.Region(db.Box(-plan.lead_x, 0, plan.lead_x, y0))
    rings[0] -= bottom_cut
    leads = db.Region()
    for sign in (1, -1):
        x1, x2 = sorted((sign * plan.lead_x, sign * (plan.lead_x + plan.w)))
        leads.insert(db.Box(x1, lead_bottom, x2, lead_top))
    for piece in rings:
        top2 += piece
    if plan.turns == 1:
        top2 += leads
    else:
        top1 += leads
        for sign in (1, -1):
            x1, x2 = sorted((sign * plan.lead_x, sign * (plan.lead_x + plan.w)))
            end = rings[0] & db.Region(db.Box(x1, 0, x2, y0))
            found = _vias(end, plan)
            if not found:
                raise SpiralError("no TopVia2 fits where a lead meets the inner turn")
            counts.append(len(found))
            vias += found
    shapes = {"TopMetal2": top2.merged(), "TopMetal1": top1.merged(), "TopVia2": db.Region(vias)}
    return shapes, counts


def spiral_inductor(layout, w_um, s_um, d_um, turns):
    """Draw a symmetric octagonal spiral (the kit's inductor2 form) and return its top cell.

    w is the trace width, s the space between turns, d the inner diameter across flats, all in um.
    Turns are concentric TopMetal2 octagons that change over in crossings alternately at the top and the
    bottom, one strip on TopMetal2 and one on TopMetal1 through TopVia2. Both leads leave the inner turn
    at the bottom on TopMetal1 (TopMetal2 for one turn); LA is the left lead and LB the right one. SUB
    is a pair of substrate taps in the marker box's lower corners.
    """
    plan = plan_spiral(w_um, s_um, d_um, turns)
    cell = layout.create_cell(spiral_name(w_um, s_um, d_um, turns))
    shapes, _ = spiral_shapes(plan)
    for name, region in shapes.items():
        cell.shapes(geom.layer_index(layout, name)).insert(region)
    marker = octagon(plan.marker_apothem, plan.center_y)
    for name in ("IND.drawing", *NO_FILL_LAYERS):
        cell.shapes(geom.layer_index(layout, name)).insert(marker)
    # pins and port labels at the lead ends, across the marker's bottom edge
    lead_layer = "TopMetal2" if turns == 1 else "TopMetal1"
    half = geom.to_dbu(PIN_HALF_UM)
    for port, sign in (("LA", -1), ("LB", 1)):
        x1, x2 = sorted((sign * plan.lead_x, sign * (plan.lead_x + plan.w)))
        pin = db.Box(x1, -half, x2, half)
        for name in ("IND.pin", f"{lead_layer}.pin"):
            cell.shapes(geom.layer_index(layout, name)).insert(pin)
        for name in ("IND.text", f"{lead_layer}.text"):
            cell.shapes(geom.layer_index(layout, name)).insert(db.Text(port, db.Trans(pin.center().x, 0)))
    cell.shapes(geom.layer_index(layout, "TEXT.drawing")).insert(db.Text(DEVICE_TEXT, db.Trans(0, plan.center_y)))
    substrate_tap(cell, plan)
    return cell


def substrate_tap(cell, plan):
    """p+ taps labelled SUB in both lower corners the octagonal marker leaves free: the spiral's
    substrate terminal, drawn twice so that the cell stays its own mirror image."""
    edge_um = plan.marker_apothem * tech.DBU_UM - TAP_INSET_UM
    psd_um = tech.rule_um("pSD.c1")
    for x1 in (-edge_um, edge_um - TAP_UM):
        y1 = TAP_INSET_UM
        x2, y2 = x1 + TAP_UM, y1 + TAP_UM
        geom.box(cell, "Activ", x1, y1, x2, y2)
        geom.box(cell, "Metal1", x1, y1, x2, y2)
        geom.box(cell, "pSD", x1 - psd_um, y1 - psd_um, x2 + psd_um, y2 + psd_um)
        geom.cut_array(cell, "Cont", x1, y1, x2, y2, tech.rule_um("Cnt.a"), tech.rule_um("Cnt.b"),
                       tech.rule_um("Cnt.c"))
        geom.box(cell, "Metal1.pin", x1, y1, x2, y2)
        geom.label(cell, "Metal1.text", "SUB", (x1 + x2) / 2, (y1 + y2) / 2)
