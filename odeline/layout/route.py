"""Via stacks and wires"""
from odeline import tech
from odeline.layout import geom

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")  # VIAS[k] joins METALS[k] to METALS[k + 1]

# rule names in the kit's file by level; Metal2..Metal5 share the Mn rules, Via2..Via4 the Vn rules
METAL_RULES = {
    "Metal1": {"width": "M1.a", "area": "M1.d"},
    "Metal2": {"width": "Mn.a", "area": "Mn.d"},
    "Metal3": {"width": "Mn.a", "area": "Mn.d"},
    "Metal4": {"width": "Mn.a", "area": "Mn.d"},
    "Metal5": {"width": "Mn.a", "area": "Mn.d"},
    "TopMetal1": {"width": "TM1.a"},
    "TopMetal2": {"width": "TM2.a"},
}
VIA_RULES = {
    "Via1": {"size": "V1.a", "space": "V1.b", "array_space": "V1.b1", "array_count": "V1.b1_nr",
             "below": "V1.c", "above": "Mn.c", "endcap": "V1.c1"},
    "Via2": {"size": "Vn.a", "space": "Vn.b", "array_space": "Vn.b1", "array_count": "Vn.b1_nr",
             "below": "Vn.c", "above": "Mn.c", "endcap": "Vn.c1"},
    "Via3": {"size": "Vn.a", "space": "Vn.b", "array_space": "Vn.b1", "array_count": "Vn.b1_nr",
             "below": "Vn.c", "above": "Mn.c", "endcap": "Vn.c1"},
    "Via4": {"size": "Vn.a", "space": "Vn.b", "array_space": "Vn.b1", "array_count": "Vn.b1_nr",
             "below": "Vn.c", "above": "Mn.c", "endcap": "Vn.c1"},
    "TopVia1": {"size": "TV1.a", "space": "TV1.b", "below": "TV1.c", "above": "TV1.d"},
    "TopVia2": {"size": "TV2.a", "space": "TV2.b", "below": "TV2.c", "above": "TV2.d"},
}
SLIT_FREE_RULE = "Slt.c"  # widest metal that needs no slits


def _level_rule(name, level):
    """A shared rule's name as the deck reports it on one level: 'Mn.a' on Metal3 is 'M3.a'."""
    number = "".join(ch for ch in level if ch.isdigit())
    if name.startswith("Mn."):
        return f"M{number}.{name[3:]}"
    if name.startswith("Vn."):
        return f"V{number}.{name[3:]}"
    return name


def _check_grid(what, *values_um):
    grid_um = tech.rule_um("grid")
    for value_um in values_um:
        if abs(value_um / grid_um - round(value_um / grid_um)) > 1e-6:
            raise ValueError(f"{what}: {value_um} um is off the kit's {grid_um} um drawing grid")


def _check_metal(level, w_um, h_um):
    """Refuse a metal rectangle under the level's least width or area, or too wide to go without slits."""
    if level not in METAL_RULES:
        raise ValueError(f"{level} is no routing metal; one of {', '.join(METALS)}")
    rules = METAL_RULES[level]
    width_rule = rules["width"]
    least_um = tech.rule_um(width_rule)
    if min(w_um, h_um) < least_um - 1e-9:
        raise ValueError(f"{level}: {min(w_um, h_um):g} um is under the least width "
                         f"{_level_rule(width_rule, level)} = {least_um:g} um")
    if "area" in rules:
        least_um2 = tech.rule_um(rules["area"])
        if w_um * h_um < least_um2 - 1e-9:
            raise ValueError(f"{level}: {w_um:g} x {h_um:g} um is under the least area "
                             f"{_level_rule(rules['area'], level)} = {least_um2:g} um2")
    slit_free_um = tech.rule_um(SLIT_FREE_RULE)
    if min(w_um, h_um) > slit_free_um + 1e-9:
        raise ValueError(f"{level}: {w_um:g} x {h_um:g} um is wider than {SLIT_FREE_RULE} = "
                         f"{slit_free_um:g} um allows without slits")


def via_rule_um(via):
    """{'size', 'space', 'array_space', 'array_count', 'side', 'endcap'} of one via level in um.

    'side' is the enclosure by both metals on every edge, 'endcap' the larger one needed on one
    pair of opposite edges (equal to 'side' where the kit has no endcap rule); 'array_space' is
    None where the kit has no larger space for big arrays.
    """
    if via not in VIA_RULES:
        raise ValueError(f"{via} is no via level; one of {', '.join(VIAS)}")
    names = VIA_RULES[via]
    side_um = max(tech.rule_um(names["below"]), tech.rule_um(names["above"]))
    # take the upper metal's endcap (M2.c1..M5.c1) from the via's: the kit's rule file lacks it,
    # and the maximal deck checks both at 0.05 um
    endcap_um = max(side_um, tech.rule_um(names["endcap"])) if "endcap" in names else side_um
    return {
        "size": tech.rule_um(names["size"]),
        "space": tech.rule_um(names["space"]),
        "array_space": tech.rule_um(names["array_space"]) if "array_space" in names else None,
        "array_count": int(tech.rule_um(names["array_count"])) if "array_count" in names else None,
        "side": side_um,
        "endcap": endcap_um,
    }


def via_plan(via, w_um, h_um):
    """The largest array of one via level in a w_um x h_um metal box, or None when no cut fits.

    Returns (columns, rows, x space, y space, x enclosure, y enclosure), all lengths in um.
    """
    rule = via_rule_um(via)
    cut_um, space_um, array_space_um = rule["size"], rule["space"], rule["array_space"]
    enclosures = {(rule["side"], rule["endcap"]), (rule["endcap"], rule["side"])}
    spaces = [(space_um, space_um)]
    if array_space_um is not None:
        spaces += [(space_um, array_space_um), (array_space_um, space_um)]
    best = None
    for enclosure_x_um, enclosure_y_um in sorted(enclosures):
        for space_x_um, space_y_um in spaces:
            columns = geom.cut_count(w_um, cut_um, space_x_um, enclosure_x_um)
            rows = geom.cut_count(h_um, cut_um, space_y_um, enclosure_y_um)
            if columns == 0 or rows == 0:
                continue
            # refuse the plain space both ways on an array of more than array_count rows and columns
            big = array_space_um is not None and min(columns, rows) > rule["array_count"]
            if big and space_x_um == space_y_um == space_um:
                continue
            if best is None or columns * rows > best[0] * best[1]:
                best = (columns, rows, space_x_um, space_y_um, enclosure_x_um, enclosure_y_um)
    return best


def _grid_positions(lo_um, hi_um, cut_um, space_um, enclosure_um):
    """Lower edges of a centred row of cuts, moved down onto the kit's drawing grid."""
    positions_um = geom.cut_positions(lo_um, hi_um, cut_um, space_um, enclosure_um)
    grid_dbu = geom.to_dbu(tech.rule_um("grid"))
    first_dbu = geom.to_dbu(positions_um[0])
    # move down, not to the nearest point: with lo_um + enclosure_um on the grid the row keeps its enclosure
    shift_um = (first_dbu % grid_dbu) * tech.DBU_UM
    return [geom.snap_um(x_um - shift_um) for x_um in positions_um]


def via_stack(cell, box_um, bottom, top):
    """Metal from bottom to top over box_um = (x1, y1, x2, y2) and the largest cut array at each via level.

    Returns {via level: cut count}. Raises ValueError naming the level when the box is under a
    metal's least width or area or no cut fits; nothing is drawn then.
    """
    if bottom not in METALS or top not in METALS:
        raise ValueError(f"a stack runs between two of {', '.join(METALS)}, not {bottom} and {top}")
    low, high = METALS.index(bottom), METALS.index(top)
    if low >= high:
        raise ValueError(f"{bottom} is not below {top}")
    x1_um, x2_um = sorted((box_um[0], box_um[2]))
    y1_um, y2_um = sorted((box_um[1], box_um[3]))
    _check_grid("via stack corner", x1_um, y1_um, x2_um, y2_um)
    w_um, h_um = x2_um - x1_um, y2_um - y1_um

    # check every level before drawing any
    for level in METALS[low:high + 1]:
        _check_metal(level, w_um, h_um)
    plans = {}
    for via in VIAS[low:high]:
        plan = via_plan(via, w_um, h_um)
        if plan is None:
            rule = via_rule_um(via)
            raise ValueError(f"{via}: no {rule['size']:g} um cut fits in {w_um:g} x {h_um:g} um with "
                             f"enclosure {rule['side']:g} um ({rule['endcap']:g} um endcap)")
        plans[via] = plan

    # draw metals
    for level in METALS[low:high + 1]:
        geom.box(cell, level, x1_um, y1_um, x2_um, y2_um)

    # draw cut arrays
    counts = {}
    for via, (_, _, space_x_um, space_y_um, enclosure_x_um, enclosure_y_um) in plans.items():
        cut_um = via_rule_um(via)["size"]
        xs_um = _grid_positions(x1_um, x2_um, cut_um, space_x_um, enclosure_x_um)
        ys_um = _grid_positions(y1_um, y2_um, cut_um, space_y_um, enclosure_y_um)
        for x_um in xs_um:
            for y_um in ys_um:
                geom.box(cell, via, x_um, y_um, x_um + cut_um, y_um + cut_um)
        counts[via] = len(xs_um) * len(ys_um)
    return counts


def _bar_um(layer, x1_um, y1_um, x2_um, y2_um, width_um):
    """The rectangle of a straight bar, checked against the layer's rules and the grid."""
    if x1_um != x2_um and y1_um != y2_um:
        raise ValueError(f"{layer}: ({x1_um}, {y1_um}) to ({x2_um}, {y2_um}) is diagonal; wires run "
                         "horizontal or vertical")
    _check_grid(f"{layer} wire point", x1_um, y1_um, x2_um, y2_um)
    half_um = width_um / 2
    _check_grid(f"{layer} wire half width", half_um)
    bar_um = (min(x1_um, x2_um) - half_um, min(y1_um, y2_um) - half_um,
              max(x1_um, x2_um) + half_um, max(y1_um, y2_um) + half_um)
    _check_metal(layer, bar_um[2] - bar_um[0], bar_um[3] - bar_um[1])
    return bar_um


def wire(cell, layer, x1_um, y1_um, x2_um, y2_um, width_um):
    """A horizontal or vertical bar of width_um on the centre line between two points.

    Reaches half the width past both points so that bars meeting at a point close the corner.
    Returns the drawn box.
    """
    return geom.box(cell, layer, *_bar_um(layer, x1_um, y1_um, x2_um, y2_um, width_um))


def path(cell, layer, points_um, width_um):
    """A Manhattan path through points_um [(x, y), ...] as joined bars; returns the drawn boxes."""
    if len(points_um) < 2:
        raise ValueError(f"{layer}: a path needs two points or more, not {len(points_um)}")
    # check every bar before drawing any
    bars_um = [_bar_um(layer, *start, *end, width_um) for start, end in zip(points_um, points_um[1:])]
    return [geom.box(cell, layer, *bar_um) for bar_um in bars_um]


def least_stack_um(bottom, top):
    """Side of the least square box that via_stack fills from bottom to top, stepping on the drawing grid."""
    if bottom not in METALS or top not in METALS or METALS.index(bottom) >= METALS.index(top):
        raise ValueError(f"{bottom} is not a metal below {top}")
    low, high = METALS.index(bottom), METALS.index(top)
    grid_um = tech.rule_um("grid")
    for steps in range(1, int(round(tech.rule_um(SLIT_FREE_RULE) / grid_um)) + 1):
        side_um = geom.snap_um(steps * grid_um)
        try:
            for level in METALS[low:high + 1]:
                _check_metal(level, side_um, side_um)
        except ValueError:
            continue
        if all(via_plan(via, side_um, side_um) for via in VIAS[low:high]):
            return side_um
    raise ValueError(f"no square box within {SLIT_FREE_RULE} holds a stack from {bottom} to {top}")
