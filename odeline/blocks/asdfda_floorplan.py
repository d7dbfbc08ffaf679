"""AS-DFDA floorplan"""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from odeline import library, netlist
from odeline.primitives import spiral

ROOT = Path(__file__).resolve().parents[2]
# the block's axis is x = 0; the left half is placed here and mirrored
AREA_ROW_UM2 = 0.6e6
# clearance kept around a device cell's box for its via stacks and links
DEVICE_MARGIN_UM = 3.0
# least gap between two footprints: spirals' markers must never touch
FOOTPRINT_GAP_UM = 4.0
# facing: where a spiral's two leads point
FACINGS = ("down", "up", "right", "left")
# orientation codes of a device cell: KLayout's R0, R90, R180, R270, M0, M45, M90, M135
ORIENTATIONS = ("R0", "R90", "R180", "R270", "M0", "M45", "M90", "M135")


class FloorplanError(ValueError):
    """A placement that overlaps, names no library cell, or breaks the block's symmetry."""


@dataclass(frozen=True)
class Place:
    """One instance: a spiral by its leads' centre and facing, any other cell by its origin and orientation."""
    name: str
    cell: str
    x_um: float
    y_um: float
    facing: str = ""
    orientation: str = "R0"
    # left: mirrored onto the right as `mirror`; axis: drawn once, on the axis; alone: drawn once,
    # off the axis, inside a declared exception paired with its mirror image
    side: str = "left"
    mirror: str = ""


def is_spiral(cell):
    return cell in library.SPIRAL_CELLS


def marker_apothem_um(cell):
    plan = spiral.plan_spiral(*library.SPIRAL_CELLS[cell])
    return plan.marker_apothem * 1e-3


def cell_box_um(cell):
    """(x1, y1, x2, y2) of a library cell in its own coordinates."""
    layout, top = library.builders()[cell](cell)
    box = top.dbbox()
    return box.left, box.bottom, box.right, box.top


def oriented_box_um(box, orientation):
    """The box after one of the eight orientations about the origin."""
    x1, y1, x2, y2 = box
    corners = [(x1, y1), (x2, y2)]
    table = {"R0": lambda x, y: (x, y), "R90": lambda x, y: (-y, x), "R180": lambda x, y: (-x, -y),
             "R270": lambda x, y: (y, -x), "M0": lambda x, y: (x, -y), "M90": lambda x, y: (-x, y),
             "M45": lambda x, y: (y, x), "M135": lambda x, y: (-y, -x)}
    moved = [table[orientation](x, y) for x, y in corners]
    xs, ys = [p[0] for p in moved], [p[1] for p in moved]
    return min(xs), min(ys), max(xs), max(ys)


def spiral_box_um(place):
    """The marker's box of a spiral whose leads' centre sits at (x, y), pointing as it faces."""
    apothem = marker_apothem_um(place.cell)
    x, y = place.x_um, place.y_um
    extent = 2 * apothem
    return {
        "down": (x - apothem, y, x + apothem, y + extent),
        "up": (x - apothem, y - extent, x + apothem, y),
        "right": (x - extent, y - apothem, x, y + apothem),
        "left": (x, y - apothem, x + extent, y + apothem),
    }[place.facing]


def footprint_um(place, boxes):
    """A placement's footprint: a spiral's whole marker, a device's box with room for its links."""
    if is_spiral(place.cell):
        return spiral_box_um(place)
    x1, y1, x2, y2 = oriented_box_um(boxes[place.cell], place.orientation)
    margin = DEVICE_MARGIN_UM
    return (x1 + place.x_um - margin, y1 + place.y_um - margin, x2 + place.x_um + margin, y2 + place.y_um + margin)


def mirrored(place):
    """The right-hand twin of a left-hand placement, about x = 0."""
    facing = {"right": "left", "left": "right"}.get(place.facing, place.facing)
    flip = {"R0": "M90", "M90": "R0", "R90": "M45", "M45": "R90", "R180": "M0", "M0": "R180",
            "R270": "M135", "M135": "R270"}
    return Place(place.mirror, place.cell, -place.x_um, place.y_um, facing, flip[place.orientation], "right", "")


# spiral sizes by role
HALF = "ind_w4_s2p1_d36p34_n2"
LG = "ind_w6_s2p1_d43p7_n2"
LINT = "ind_w8_s2p1_d72p08_n2"
LD_END = "ind_w6_s2p1_d49p04_n2"
HALF_CHOKE = "ind_w3_s2p5_d80p54_n3"
PAIR = "pair_nmos_f10_w1p25_l0p13_m3"
DF_DEVICE = "nmos_f14_w1p25_l0p13_m3"
REFERENCE = "nmos_f2_w1p25_l0p13_m1"
DC_BLOCK = "cmim_w28p8_l28p8_r2_c2"
DECOUPLING = "cmim_w40p8_l40p8_r2_c2"
COUPLING = "cmim_w18p2_l18p2_r1_c1"

# the block: gate line and its taps up the axis, the split drain lines in the columns beside it,
# the dual-feed gate line across them, the dual-feed drain loop and the output choke at the top
PLACES = (
    # gate line: the two half sections face the axis from either side, the centre section hangs over the hub
    Place("xcin", DC_BLOCK, -29.1, -51.1, side="axis"),
    Place("xlg0", HALF, -56.0, 0.0, facing="right", mirror="xlg2"),
    Place("xp1", PAIR, 0.0, 75.0, side="axis"),
    Place("xp2", PAIR, 0.0, 100.0, side="axis"),
    Place("xlg1", LG, 0.0, 140.0, facing="down", side="axis"),
    Place("xrg", "rppd_w12_l2p04", 45.0, -20.0, orientation="M90", side="axis"),
    # bias references and their decoupling below the gate hub
    Place("xrefdf", REFERENCE, -52.0, -100.0, mirror="xrefas"),
    Place("xcddf", DECOUPLING, -147.2, -170.0, mirror="xcdas"),
    # split drain line, left: three spirals round its hub, the idle termination below
    Place("xlil0", HALF, -242.0, 55.0, facing="up", mirror="xlir0"),
    Place("xlil1", LINT, -306.0, 90.0, facing="right", mirror="xlir1"),
    Place("xlil2", HALF, -242.0, 125.0, facing="down", mirror="xlir2"),
    Place("xril", "rppd_w6_l2p275", -224.0, -100.0, orientation="M90", mirror="xrir"),
    Place("xcil", DC_BLOCK, -300.0, -140.0, mirror="xcir"),
    # its supply choke, two spirals facing each other in the outer column
    Place("xlcl", HALF_CHOKE, -400.0, 420.0, facing="up", mirror="xlcr"),
    Place("xlcl2", HALF_CHOKE, -400.0, 442.0, facing="down", mirror="xlcr2"),
    # dual-feed gate line across the axis; its coupling, bias and device in the row above
    Place("xlf0", HALF, -100.0, 310.0, facing="right", mirror="xlf2"),
    Place("xlf1", LINT, 0.0, 320.0, facing="down", side="axis"),
    Place("xcc1", COUPLING, -108.0, 497.0, mirror="xcc2"),
    Place("xrb1", "rppd_w2_l38p42", -122.0, 504.0, orientation="M90", mirror="xrb2"),
    Place("xm5", DF_DEVICE, -58.0, 515.0, mirror="xm6"),
    # dual-feed drain loop: both spirals of each side face the axis
    Place("xld1", HALF, -32.0, 600.0, facing="right", mirror="xld2"),
    Place("xld0", LD_END, -32.0, 750.0, facing="right", mirror="xld3"),
    Place("xrc", "rppd_w6_l3p2", 3.0, 610.0, orientation="R90", side="axis"),
    # output: the series choke's halves face each other across the axis, the DC block between them
    Place("xlcd", HALF_CHOKE, -40.0, 910.0, facing="right", mirror="xlcd2"),
    Place("xcout", DC_BLOCK, -29.1, 1000.0, orientation="R270", side="axis"),
    Place("xcdv", DECOUPLING, -480.0, 630.0, side="alone"),
)


# main wiring channels of the left half (x1, y1, x2, y2 in um), mirrored like the cells: no footprint may enter one
CHANNELS = (
    ("drain feeds to the taps", (-180.0, 62.0, -22.0, 118.0)),
    ("idle end down to its termination", (-182.0, -99.0, -174.0, 55.0)),
    ("idle end along the termination", (-218.0, -99.0, -174.0, -91.0)),
    ("idle end up past the hub", (-182.0, 125.0, -174.0, 250.0)),
    ("idle end across to the choke column", (-314.0, 243.0, -174.0, 250.0)),
    ("idle end up to the choke", (-314.0, 250.0, -302.0, 436.0)),
    ("split output up past the hub", (-170.0, 125.0, -162.0, 240.0)),
    ("split output across", (-170.0, 232.0, -90.0, 240.0)),
    ("split output up to the dual-feed gate line", (-98.0, 232.0, -90.0, 312.0)),
)


def all_channels():
    """Every channel, the right half's mirrored."""
    channels = []
    for name, (x1, y1, x2, y2) in CHANNELS:
        channels.append((f"{name}, left", (x1, y1, x2, y2)))
        channels.append((f"{name}, right", (-x2, y1, -x1, y2)))
    return channels


def all_places():
    """Every placement, the right half included."""
    places = []
    for place in PLACES:
        places.append(place)
        if place.side == "left":
            places.append(mirrored(place))
    return places


def check(places, boxes, schematic_names, channels=()):
    """Raise FloorplanError on a missing or extra instance, an unknown cell, two footprints too close, or a
    footprint in a wiring channel."""
    names = [place.name for place in places]
    if sorted(names) != sorted(schematic_names):
        missing = sorted(set(schematic_names) - set(names))
        extra = sorted(set(names) - set(schematic_names))
        raise FloorplanError(f"the floorplan and the schematic differ: missing {missing}, extra {extra}")
    for place in places:
        if place.cell not in library.builders():
            raise FloorplanError(f"{place.name}: {place.cell} is no library cell")
        if is_spiral(place.cell) and place.facing not in FACINGS:
            raise FloorplanError(f"{place.name}: a spiral needs a facing of {FACINGS}, not {place.facing!r}")
        if place.orientation not in ORIENTATIONS:
            raise FloorplanError(f"{place.name}: unknown orientation {place.orientation!r}")
    prints = [(place, footprint_um(place, boxes)) for place in places]
    clashes = clashes_of(prints)
    for name, (x1, y1, x2, y2) in channels:
        for place, box in prints:
            if box[0] < x2 and x1 < box[2] and box[1] < y2 and y1 < box[3]:
                clashes.append(f"{place.name} in the channel '{name}'")
    if clashes:
        raise FloorplanError(f"footprints closer than {FOOTPRINT_GAP_UM} um: {', '.join(clashes)}")
    return prints


def clashes_of(prints):
    """Pairs of footprints closer than the least gap."""
    clashes = []
    for index, (one, a) in enumerate(prints):
        for other, b in prints[index + 1:]:
            gap = FOOTPRINT_GAP_UM
            if a[0] < b[2] + gap and b[0] < a[2] + gap and a[1] < b[3] + gap and b[1] < a[3] + gap:
                clashes.append(f"{one.name} and {other.name}")
    return clashes


def bounding_box_um(prints):
    x1 = min(box[0] for _, box in prints)
    y1 = min(box[1] for _, box in prints)
    x2 = max(box[2] for _, box in prints)
    y2 = max(box[3] for _, box in prints)
    return x1, y1, x2, y2


def schematic_instances(path=ROOT / "build" / "netlist" / "asdfda.spice"):
    """Instance names of the block's own subcircuit, from its schematic netlist."""
    path = Path(path)
    if not path.is_file():
        raise FloorplanError(f"{path} does not exist: run make netlists")
    try:
        found, _ = netlist.subckts(path.read_text())
    except netlist.NetlistError as error:
        raise FloorplanError(f"{path} holds no whole .subckt asdfda: {error}") from None
    if "asdfda" not in found:
        raise FloorplanError(f"{path} holds no whole .subckt asdfda")
    return [device.name.lower() for device in found["asdfda"][1]]


def draw_png(prints, channels, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(8, 9))
    for place, (x1, y1, x2, y2) in prints:
        colour = "tab:orange" if is_spiral(place.cell) else "tab:blue"
        axes.add_patch(plt.Rectangle((x1, y1), x2 - x1, y2 - y1, fill=False, edgecolor=colour))
        axes.text((x1 + x2) / 2, (y1 + y2) / 2, place.name[1:], ha="center", va="center", fontsize=6)
    for _, (x1, y1, x2, y2) in channels:
        axes.add_patch(plt.Rectangle((x1, y1), x2 - x1, y2 - y1, color="tab:green", alpha=0.4, linewidth=0))
    x1, y1, x2, y2 = bounding_box_um(prints)
    axes.add_patch(plt.Rectangle((x1, y1), x2 - x1, y2 - y1, fill=False, edgecolor="black", linestyle="--"))
    axes.axvline(0, color="grey", linewidth=0.5)
    axes.set_xlim(x1 - 20, x2 + 20)
    axes.set_ylim(y1 - 20, y2 + 20)
    axes.set_aspect("equal")
    axes.set_xlabel("x, um")
    axes.set_ylabel("y, um")
    figure.tight_layout()
    # name the generator in the PNG's own text chunk
    figure.savefig(path, dpi=80, metadata={"Description": "generated by python3 -m odeline.blocks.asdfda_floorplan --png; do not edit"})


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m odeline.blocks.asdfda_floorplan")
    parser.add_argument("--png", help="write the floorplan as a PNG")
    arguments = parser.parse_args(argv[1:])
    places = all_places()
    boxes = {place.cell: cell_box_um(place.cell) for place in places if not is_spiral(place.cell)}
    try:
        prints = check(places, boxes, schematic_instances(), all_channels())
    except FloorplanError as error:
        print(f"floorplan: error: {error}", file=sys.stderr)
        if arguments.png:
            draw_png([(place, footprint_um(place, boxes)) for place in places], all_channels(), arguments.png)
            print(f"floorplan: wrote {arguments.png} as it stands")
        return 1
    x1, y1, x2, y2 = bounding_box_um(prints)
    area = (x2 - x1) * (y2 - y1)
    print(f"floorplan: {len(prints)} instances, box {x2 - x1:.1f} x {y2 - y1:.1f} um, "
          f"{area / 1e6:.3f} mm2 against the area row's {AREA_ROW_UM2 / 1e6:.1f} mm2 (stretch)")
    if arguments.png:
        draw_png(prints, all_channels(), arguments.png)
        print(f"floorplan: wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
