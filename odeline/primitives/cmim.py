"""Array of MIM capacitor units with shared plates."""
from odeline import tech
from odeline.layout import geom
from odeline.primitives.guard_ring import fmt_um

PORTS = ("PLUS", "MINUS")  # top plate first, as the kit's cap_cmim
LANDING_W_UM = 2.0  # bottom plate's Metal5 strip beyond MIM.c, where MINUS is reached from below


def cmim_name(unit_w_um, unit_l_um, rows, columns):
    return f"cmim_w{fmt_um(unit_w_um)}_l{fmt_um(unit_l_um)}_r{rows}_c{columns}"


def mim_area_um2(unit_w_um, unit_l_um, rows, columns):
    return unit_w_um * unit_l_um * rows * columns


def bare_w_l_um(unit_w_um, unit_l_um, rows, columns):
    """w and l of one kit cap_cmim with the array's total MIM area: the units side by side."""
    return unit_w_um * columns, unit_l_um * rows


def via_enclosure_um():
    """Space from a MIM edge to its nearest via: MIM.d, or TV1.d where that is larger.

    The larger value keeps the top plate's edge on or inside the MIM.
    """
    return max(tech.rule_um("Mim.d"), tech.rule_um("TV1.d"))


def _check_sizes(unit_w_um, unit_l_um, rows, columns):
    if not (isinstance(rows, int) and isinstance(columns, int)) or rows < 1 or columns < 1:
        raise ValueError(f"rows and columns must be whole numbers from 1, got {rows!r} x {columns!r}")
    mim_min_um = tech.rule_um("Mim.a")
    if min(unit_w_um, unit_l_um) < mim_min_um - 1e-9:
        raise ValueError(f"unit {unit_w_um} x {unit_l_um} um is narrower than MIM.a {mim_min_um} um")
    area_um2 = unit_w_um * unit_l_um
    if area_um2 < tech.rule_um("Mim.f") - 1e-9:
        raise ValueError(f"unit area {area_um2:.4g} um2 is under MIM.f {tech.rule_um('Mim.f')} um2")
    if area_um2 > tech.rule_um("Mim.g") + 1e-9:
        raise ValueError(f"unit area {area_um2:.4g} um2 is over MIM.g {tech.rule_um('Mim.g')} um2")
    via_room_um = tech.rule_um("TV1.a") + 2 * via_enclosure_um()
    if min(unit_w_um, unit_l_um) < via_room_um - 1e-9:
        raise ValueError(f"unit {unit_w_um} x {unit_l_um} um holds no Vmim (needs {via_room_um} um)")
    geom.to_dbu(unit_w_um)
    geom.to_dbu(unit_l_um)


def cmim_array(layout, unit_w_um, unit_l_um, rows, columns):
    """A rows x columns array of unit_w_um x unit_l_um MIM units as one two-terminal capacitor.

    All bottom plates are one Metal5 sheet, all top plates one TopMetal1 sheet over the
    Vmim fields of the units. Columns run along x, rows along y; unit (0, 0) sits at the origin.
    """
    _check_sizes(unit_w_um, unit_l_um, rows, columns)
    mim_space_um = tech.rule_um("Mim.b")
    m5_over_mim_um = tech.rule_um("Mim.c")
    via_um, via_space_um = tech.rule_um("TV1.a"), tech.rule_um("TV1.b")
    tm1_over_via_um = tech.rule_um("TV1.d")
    enclosure_um = via_enclosure_um()
    cell = layout.create_cell(cmim_name(unit_w_um, unit_l_um, rows, columns))

    # Draw the units and their via fields
    via_x_um, via_y_um = [], []
    for row in range(rows):
        for column in range(columns):
            x1_um = column * (unit_w_um + mim_space_um)
            y1_um = row * (unit_l_um + mim_space_um)
            x2_um, y2_um = x1_um + unit_w_um, y1_um + unit_l_um
            geom.box(cell, "MIM", x1_um, y1_um, x2_um, y2_um)
            xs = geom.cut_positions(x1_um, x2_um, via_um, via_space_um, enclosure_um)
            ys = geom.cut_positions(y1_um, y2_um, via_um, via_space_um, enclosure_um)
            for x in xs:
                for y in ys:
                    geom.box(cell, "Vmim", x, y, x + via_um, y + via_um)
            via_x_um += [xs[0], xs[-1] + via_um]
            via_y_um += [ys[0], ys[-1] + via_um]
    width_um = columns * unit_w_um + (columns - 1) * mim_space_um
    height_um = rows * unit_l_um + (rows - 1) * mim_space_um

    # Join the bottom plates on Metal5, with a landing strip on the left
    # widen the plate past MIM.c so that a Via4 from below can land clear of the MIM
    geom.box(cell, "Metal5", -m5_over_mim_um - LANDING_W_UM, -m5_over_mim_um, width_um + m5_over_mim_um,
             height_um + m5_over_mim_um)
    # Join the top plates on TopMetal1 over every via field
    top_x1_um, top_x2_um = min(via_x_um) - tm1_over_via_um, max(via_x_um) + tm1_over_via_um
    top_y1_um, top_y2_um = min(via_y_um) - tm1_over_via_um, max(via_y_um) + tm1_over_via_um
    geom.box(cell, "TopMetal1", top_x1_um, top_y1_um, top_x2_um, top_y2_um)

    # Label the ports: top plate mid-sheet, bottom plate on its landing strip
    geom.label(cell, "TopMetal1.text", PORTS[0], (top_x1_um + top_x2_um) / 2, (top_y1_um + top_y2_um) / 2)
    geom.label(cell, "Metal5.text", PORTS[1], -m5_over_mim_um - LANDING_W_UM / 2, height_um / 2)
    return cell
