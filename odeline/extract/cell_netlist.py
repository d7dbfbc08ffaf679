"""Own RC extraction of a drawn cell"""
import hashlib
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from odeline import netlist, stack, tech
from odeline.extract import block_layout, lines, spiral_netlist
from odeline.extract.joins import Joins
from odeline.extract.segments import Segment
from odeline.layout import geom
from odeline.models import inductor

TOOL = "python3 -m odeline.extract"
# longest wire section between two nodes: keeps a long line's delay
MAX_SECTION_UM = 20.0
# neighbours on one layer closer than this couple
COUPLING_REACH_UM = 2.0
# join nodes across a smaller resistance: slivers of the decomposition
R_MERGE_OHM = 1e-3
# drop a smaller capacitance from the netlist
C_FLOOR_F = 1e-20
EPS0_F_PER_UM = 8.8541878128e-18
DIGEST_DIGITS = 15
# a drawn device takes a schematic device's parameters when their sizes lie this close
MATCH_UM = 1e-3
# fringe of one edge over a plane, Sakurai and Tamaru's single-line fit halved
FRINGE_GAIN = 1.40
FRINGE_POWER = 0.222
UNTIED_SUBSTRATE = "substrate"
# bands beside an edge that its fringe is shared over, outer distances in um: finer near the edge,
# where most of the field lands; the last takes the far tail as well
FRINGE_BANDS_UM = (0.1, 0.2, 0.4, 0.8, 1.6, 3.2)

# conductors bottom up, each drawn on the kit layer of its stack name
CONDUCTORS = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
# the stack's contact to diffusion is drawn on the same Cont layer as the one to poly
VIA_DRAWN = {"ContIntActiv": "Cont"}
TEXTS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
MARKERS = ("pSD", "nSD", "NWell", "ThickGateOx", "MIM", "Vmim", "IND", "PolyRes", "RES", "EXTBlock", "SalBlock")
# an rppd body lies under all of these, as the kit's LVS deck reads it
RPPD_MARKERS = ("EXTBlock", "SalBlock", "pSD")
MOS_PARAMS_DRAWN = {"w", "l", "ng", "m", "ad", "as", "pd", "ps", "pre_layout"}
CAP_PARAMS_DRAWN = {"w", "l", "m"}
RES_PARAMS_DRAWN = {"w", "l", "m", "b", "postsim"}


class ExtractError(ValueError):
    """A missing or garbled input: no netlist can be written."""


@dataclass
class Piece:
    """One section of one net's wire on one conductor: a node at its centre."""
    layer: str
    net: str
    polygon: db.Polygon
    node: str = ""
    serial: int = 0
    channel: bool = False

    @property
    def box(self):
        return self.polygon.bbox()


@dataclass
class Mos:
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    nets: tuple
    w_um: float
    l_um: float
    ad_um2: float
    as_um2: float
    pd_um: float
    ps_um: float
    where_um: tuple
    params: dict = field(default_factory=dict)


@dataclass
class Cap:
    model: str
    plus: str
    minus: str
    nets: tuple
    w_um: float
    l_um: float
    where_um: tuple
    params: dict = field(default_factory=dict)


@dataclass
class Res:
    model: str
    plus: str
    minus: str
    bulk: str
    nets: tuple
    w_um: float
    l_um: float
    where_um: tuple
    params: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Pin:
    """A terminal of something the extraction does not draw (a spiral's lead), joined to the wire at a point."""
    node: str
    layer: str
    point: db.Point
    what: str


class Grid:
    """Pieces binned by their boxes, for point and box look-ups."""

    def __init__(self, pieces, bin_dbu=5000):
        self.bin = bin_dbu
        self.cells = defaultdict(list)
        for piece in pieces:
            for key in self._keys(piece.box):
                self.cells[key].append(piece)

    def _keys(self, box):
        for i in range(box.left // self.bin, box.right // self.bin + 1):
            for j in range(box.bottom // self.bin, box.top // self.bin + 1):
                yield i, j

    def near(self, box):
        seen = {}
        for key in self._keys(box):
            for piece in self.cells.get(key, ()):
                seen[id(piece)] = piece
        return [piece for piece in seen.values() if piece.box.enlarged(1, 1).overlaps(box)]

    def at(self, point):
        probe = db.Box(point, point)
        for piece in self.near(probe):
            if piece.polygon.inside(point):
                return piece
        return None


def warn(message):
    print(f"extract: warning: {message}", file=sys.stderr)


def place_text(box):
    """The centre of a box as 'x, y' in um."""
    centre = box.center()
    return f"{centre.x * tech.DBU_UM:.3f}, {centre.y * tech.DBU_UM:.3f}"


def digest(*paths):
    """A decimal digest of the files, at most DIGEST_DIGITS digits: ngspice stops on a hex letter in a .param."""
    hasher = hashlib.sha256()
    for path in paths:
        hasher.update(Path(path).read_bytes())
    return int(hasher.hexdigest(), 16) % 10 ** DIGEST_DIGITS


def read_schematic(path, leaves=()):
    """(top Subckt, [Device], {lower-case name: Subckt}) of a schematic netlist: the devices of its top, each
    subcircuit instance flattened into its devices but those of the leaves."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"schematic {path} does not exist")
    try:
        text = path.read_text()
        top, devices = netlist.flat(text, leaves)
        found, _ = netlist.subckts(text)
    except (UnicodeDecodeError, netlist.NetlistError) as error:
        raise ExtractError(f"schematic {path} is garbled: {error}") from None
    return top, devices, {name: subckt for name, (subckt, _) in found.items()}


def kit_layers():
    """{name: (layer, datatype)} of every layer the extraction reads, or a KitError naming the missing one."""
    vias = stack.read_vias()
    names = list(CONDUCTORS) + [VIA_DRAWN.get(name, name) for name in vias] + list(MARKERS)
    names += [name + ".text" for name in TEXTS]
    return {name: tech.layer(name) for name in dict.fromkeys(names)}


def section_cuts(length_dbu, limit_um=MAX_SECTION_UM):
    """Equal parts, each no longer than limit_um, that a wire of length_dbu is cut into."""
    limit_dbu = round(limit_um / tech.DBU_UM)
    return max(1, -(-length_dbu // limit_dbu))


def cut_polygon(polygon, limit_um=MAX_SECTION_UM):
    """The polygon cut across its longer side into sections no longer than limit_um."""
    box = polygon.bbox()
    along_x = box.width() >= box.height()
    length = box.width() if along_x else box.height()
    count = section_cuts(length, limit_um)
    if count == 1:
        return [polygon]
    whole = db.Region(polygon)
    parts = []
    for k in range(count):
        lo, hi = length * k // count, length * (k + 1) // count
        if along_x:
            slab = db.Box(box.left + lo, box.bottom, box.left + hi, box.top)
        else:
            slab = db.Box(box.left, box.bottom + lo, box.right, box.bottom + hi)
        parts += [piece for piece in (whole & db.Region(slab)).each()]
    return parts


def grid_boxes(polygon):
    """A Manhattan polygon cut along every one of its vertices' x and y: the same cut for a mirrored copy."""
    points = list(polygon.each_point_hull())
    for hole in range(polygon.holes()):
        points += list(polygon.each_point_hole(hole))
    xs = sorted({point.x for point in points})
    ys = sorted({point.y for point in points})
    boxes = []
    # probe each cell's centre off the grid: a 1 nm cell's rounded centre would lie on an edge
    outline = db.DPolygon(polygon)
    for x1, x2 in zip(xs, xs[1:]):
        for y1, y2 in zip(ys, ys[1:]):
            if outline.inside(db.DPoint((x1 + x2) / 2, (y1 + y2) / 2)):
                boxes.append(db.Polygon(db.Box(x1, y1, x2, y2)))
    return boxes


def sections(region, limit_um=MAX_SECTION_UM):
    """A merged region as rectangles between its vertices' coordinates (trapezoids where it is not
    Manhattan), each cut to the limit."""
    found = []
    for polygon in region.merged().each():
        if polygon.is_rectilinear():
            parts = grid_boxes(polygon)
        else:
            parts = [db.Polygon(part) for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)]
        for part in parts:
            found += cut_polygon(part, limit_um)
    return found


def shared_edge(one, other):
    """(length dbu, True for a horizontal edge, edge coordinate) where two sections touch, or None."""
    touch = db.Region(one).sized(1) & db.Region(other)
    if touch.is_empty():
        return None
    box = touch.bbox()
    if min(box.width(), box.height()) > 2:
        return None
    horizontal = box.height() <= box.width()
    length = (box.width() if horizontal else box.height()) - 2
    if length < 2:
        return None
    return length, horizontal, (box.center().y if horizontal else box.center().x)


def section_r_ohm(piece, horizontal, edge, rpsq_ohm):
    """R from a section's centre to one of its edges, across the section's width along that edge."""
    box = piece.box
    centre = box.center()
    if horizontal:
        return rpsq_ohm * abs(centre.y - edge) / max(box.width(), 1)
    return rpsq_ohm * abs(centre.x - edge) / max(box.height(), 1)


def fringe_f_per_um(er, t_um, h_um):
    return EPS0_F_PER_UM * er * FRINGE_GAIN * (t_um / h_um) ** FRINGE_POWER


def coupling_f(er, t_um, length_um, distance_um):
    """Side-wall C of two facing edges, as a plate of the metal's thickness."""
    return EPS0_F_PER_UM * er * t_um * length_um / distance_um


class Extraction:
    """Nets, sections, devices, R and C of one drawn cell."""

    def __init__(self, layout, cell, ports, sub_short=False, pins=(), probes=()):
        self.layout, self.cell, self.ports = layout, cell, ports
        self.sub_short = sub_short
        self.pins = list(pins)
        # inner nets named in the schematic: a label on one gives a node of that name, as a port's does
        self.probes = list(probes)
        # the net of each port and each pin, by its node
        self.terminal_nets = {}
        self.layers = kit_layers()
        self.conductors, self.dielectrics = stack.read_stack()
        self.vias = stack.read_vias()
        missing = [name for name in CONDUCTORS if name not in self.conductors]
        if missing:
            raise ExtractError(f"the kit's stack file has no conductor {', '.join(missing)}")
        self.index = {name: layout.layer(*numbers) for name, numbers in self.layers.items()}
        self.resistors = []
        # the straight halves that each wire R's current runs along, by the R's place in resistors
        self.paths = {}
        self.capacitors = defaultdict(float)
        self.devices = []

    def flat(self, name):
        return db.Region(self.cell.begin_shapes_rec(self.index[name])).merged()

    # connectivity
    def connect(self):
        """Nets by LayoutToNetlist over the conductors and vias; {net name: {layer: Region}}."""
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.cell, []))
        l2n.threads = 1
        drawn = {name: l2n.make_polygon_layer(self.index[name], name) for name in self.index if "." not in name}
        activ = drawn["Activ"] - drawn["GatPoly"]
        l2n.register(activ, "activ_conductor")
        self.drawn_regions = {name: self.flat(name) for name in self.index if "." not in name}
        self.conductor_regions = dict(self.drawn_regions)
        self.conductor_regions["Activ"] = (self.drawn_regions["Activ"] - self.drawn_regions["GatPoly"]).merged()
        wires = {name: drawn[name] for name in CONDUCTORS}
        wires["Activ"] = activ
        self.bodies = self.rppd_bodies()
        # cut the rppd bodies out of the poly: each is a device between its heads
        if not self.bodies.is_empty():
            body = drawn["PolyRes"]
            for name in RPPD_MARKERS:
                body = body & drawn[name]
            wires["GatPoly"] = drawn["GatPoly"] - body
            l2n.register(wires["GatPoly"], "poly_conductor")
            self.conductor_regions["GatPoly"] = (self.drawn_regions["GatPoly"] - self.bodies).merged()
        for name in CONDUCTORS:
            l2n.connect(wires[name])
        for name, via in self.vias.items():
            cut = drawn[VIA_DRAWN.get(name, name)]
            l2n.connect(cut)
            l2n.connect(wires[via["from"]], cut)
            l2n.connect(cut, wires[via["to"]])
        l2n.connect(drawn["MIM"])
        l2n.connect(drawn["Vmim"])
        l2n.connect(drawn["MIM"], drawn["Vmim"])
        l2n.connect(drawn["Vmim"], wires["TopMetal1"])
        for name in TEXTS:
            text = l2n.make_text_layer(self.index[name + ".text"], name + "_text")
            l2n.connect(wires[name], text)
        l2n.extract_netlist()
        ptap = self.conductor_regions["Activ"] & self.drawn_regions["pSD"]
        circuit = l2n.netlist().circuit_by_name(self.cell.name)
        self.nets = {}
        self.labels = {}
        self.substrate = None
        names = set()
        for k, net in enumerate(circuit.each_net() if circuit else ()):
            name = net.name or f"n{k}"
            if name in names:
                warn(f"two nets hold the label {name}: the second is written as {name}_{k}")
                name = f"{name}_{k}"
            names.add(name)
            shapes = {layer: l2n.shapes_of_net(net, wires[layer], True).merged() for layer in CONDUCTORS}
            if all(region.is_empty() for region in shapes.values()):
                continue
            # tie the substrate to the net of a p+ tap
            if not (shapes["Activ"] & ptap).is_empty():
                if self.substrate is not None:
                    warn(f"the substrate is tapped by {self.substrate} and by {name}: taken as {self.substrate}")
                else:
                    self.substrate = name
            self.nets[name] = shapes
            # keep every label of a net that holds several: LayoutToNetlist names it "A,B"
            self.labels[name] = set(net.name.split(",")) if net.name else {name}
        return self.nets

    def rppd_bodies(self):
        """The rppd bodies, PolyRes under EXTBlock, SalBlock and pSD, as the kit's LVS deck reads them; an
        ExtractError for PolyRes outside a marker, under nSD, or a marker over poly that holds no PolyRes."""
        regions = self.drawn_regions
        polyres = regions["PolyRes"]
        for name in RPPD_MARKERS:
            outside = polyres - regions[name]
            if not outside.is_empty():
                raise ExtractError(f"PolyRes at {place_text(outside.bbox())} um lies outside {name}: no rppd body "
                                   f"there")
        under_nsd = polyres & regions["nSD"]
        if not under_nsd.is_empty():
            raise ExtractError(f"PolyRes at {place_text(under_nsd.bbox())} um lies under nSD: an rhigh body, which "
                               f"this extraction does not take")
        # refuse a resistor marker over poly without its body: the heads would be written as two open ends
        for name in ("EXTBlock", "SalBlock"):
            for polygon in regions[name].each():
                marker = db.Region(polygon)
                if (not marker.interacting(regions["GatPoly"]).is_empty()
                        and marker.interacting(polyres).is_empty()):
                    raise ExtractError(f"{name} at {place_text(polygon.bbox())} um touches GatPoly but holds no "
                                       f"PolyRes: a resistor body without its marker")
        return polyres.merged()

    def build_sections(self):
        self.pieces = {layer: [] for layer in CONDUCTORS}
        gates = (self.drawn_regions["GatPoly"] & self.drawn_regions["Activ"]).merged()
        for net, shapes in self.nets.items():
            for layer, region in shapes.items():
                # cut the gate poly at the channel's edges: its R over the channel is the device model's
                if layer == "GatPoly":
                    for polygon in sections(region & gates):
                        self.pieces[layer].append(Piece(layer, net, polygon, channel=True))
                    region = region - gates
                for polygon in sections(region):
                    self.pieces[layer].append(Piece(layer, net, polygon))
        counter = defaultdict(int)
        serial = 0
        for layer in CONDUCTORS:
            for piece in self.pieces[layer]:
                piece.serial = serial
                serial += 1
                # keep commas out of node names: ngspice reads a comma as a blank
                piece.node = f"{piece.net.replace(',', '_')}_{counter[piece.net]}"
                counter[piece.net] += 1
        self.grids = {layer: Grid(self.pieces[layer]) for layer in CONDUCTORS}

    # resistance
    def wire_r(self):
        """R between touching sections of one net on one layer, each from its centre to the shared edge."""
        for layer in CONDUCTORS:
            rpsq_ohm = self.conductors[layer]["rpsq_ohm"]
            for piece in self.pieces[layer]:
                for other in self.grids[layer].near(piece.box):
                    if other.net != piece.net or other.serial <= piece.serial:
                        continue
                    edge = shared_edge(piece.polygon, other.polygon)
                    if edge is None:
                        continue
                    _, horizontal, where = edge
                    # join the gate terminal with no R across the channel: the kit's rfmode model holds it
                    r_ohm = sum(section_r_ohm(side, horizontal, where, rpsq_ohm)
                                for side in (piece, other) if not side.channel)
                    halves = [self.half(side, horizontal, where, side is other)
                              for side in (piece, other) if not side.channel]
                    self.add_r(piece.node, other.node, r_ohm, [half for half in halves if half is not None])

    def add_r(self, one, other, r_ohm, halves=None):
        if halves:
            self.paths[len(self.resistors)] = halves
        self.resistors.append((one, other, r_ohm))

    def half(self, piece, horizontal, edge, inward):
        """The straight half of a section from its centre to the edge line (inward: from the edge to the
        centre), as wide as the section across it; None when the centre lies on the edge."""
        box = piece.box
        centre = (box.center().x * tech.DBU_UM, box.center().y * tech.DBU_UM)
        edge_um = edge * tech.DBU_UM
        if horizontal:
            target, width_um = (centre[0], edge_um), box.width() * tech.DBU_UM
        else:
            target, width_um = (edge_um, centre[1]), box.height() * tech.DBU_UM
        if math.dist(centre, target) <= 0 or width_um <= 0:
            return None
        entry = self.conductors[piece.layer]
        start, end = (target, centre) if inward else (centre, target)
        return Segment(piece.layer, start, end, width_um, entry["t_um"], entry["z_um"] + entry["t_um"] / 2)

    def via_r(self):
        """R of each via array between two sections: the via's R over the count of cuts."""
        for name, via in self.vias.items():
            cuts = self.drawn_regions[VIA_DRAWN.get(name, name)]
            arrays = defaultdict(int)
            for cut in cuts.each():
                centre = cut.bbox().center()
                lower = self.grids[via["from"]].at(centre)
                upper = self.grids[via["to"]].at(centre)
                if lower is None or upper is None:
                    continue
                if lower.net != upper.net:
                    warn(f"{name} at {centre.x * tech.DBU_UM:.3f}, {centre.y * tech.DBU_UM:.3f} um joins two nets")
                    continue
                arrays[(lower.node, upper.node)] += 1
            for (lower, upper), count in arrays.items():
                self.add_r(lower, upper, via["rpv_ohm"] / count)

    # devices
    def mos(self):
        """One device a gate finger: GatPoly over Activ out of pSD, drain and source the Activ beside it."""
        gates = (self.drawn_regions["GatPoly"] & (self.drawn_regions["Activ"] - self.drawn_regions["pSD"])).merged()
        strips = self.conductor_regions["Activ"] - self.drawn_regions["pSD"]
        strip_list = list(strips.each())
        found = []
        for gate in gates.each():
            box = gate.bbox()
            sides = [piece for piece in self.grids["Activ"].near(box) if shared_edge(gate, piece.polygon)]
            if not sides:
                warn(f"a gate at {box.center().x * tech.DBU_UM:.3f}, {box.center().y * tech.DBU_UM:.3f} um "
                     f"has no diffusion beside it: not written")
                continue
            horizontal = shared_edge(gate, sides[0].polygon)[1]
            l_dbu, w_dbu = (box.height(), box.width()) if horizontal else (box.width(), box.height())
            centre = box.center()
            # pick the longest-touching section on each side of the gate
            low, high = [], []
            for piece in sides:
                length, _, where = shared_edge(gate, piece.polygon)
                coordinate = centre.y if horizontal else centre.x
                (low if where < coordinate else high).append((length, piece))
            if not low or not high:
                warn(f"a gate at {centre.x * tech.DBU_UM:.3f}, {centre.y * tech.DBU_UM:.3f} um has diffusion on "
                     f"one side only: not written")
                continue
            source = max(low, key=lambda item: item[0])[1]
            drain = max(high, key=lambda item: item[0])[1]
            poly = self.grids["GatPoly"].at(centre)
            if poly is None:
                warn(f"no GatPoly section at the gate {centre.x * tech.DBU_UM:.3f}, {centre.y * tech.DBU_UM:.3f} um")
                continue
            model = "sg13_lv_nmos"
            if not (self.drawn_regions["ThickGateOx"] & db.Region(gate)).is_empty():
                model = "sg13_hv_nmos"
            found.append([gate, source, drain, poly, model, w_dbu, l_dbu])
        # share each strip's area and outer perimeter among the gates that touch it
        share = defaultdict(list)
        for k, (gate, source, drain, *_rest) in enumerate(found):
            for strip_index, strip in enumerate(strip_list):
                if shared_edge(gate, strip):
                    share[strip_index].append(k)
        area = defaultdict(dict)
        for strip_index, users in share.items():
            strip = strip_list[strip_index]
            gate_edges = sum(shared_edge(found[k][0], strip)[0] for k in users)
            area_um2 = strip.area() * tech.DBU_UM ** 2 / len(users)
            perimeter_um = (strip.perimeter() - gate_edges) * tech.DBU_UM / len(users)
            # count each device's own gate edge in its perimeter, as the kit's extraction does
            for k in users:
                area[k][strip_index] = (area_um2, perimeter_um + found[k][5] * tech.DBU_UM)
        bulk = self.substrate or UNTIED_SUBSTRATE
        for k, (gate, source, drain, poly, model, w_dbu, l_dbu) in enumerate(found):
            drain_strip = self._strip_of(strip_list, drain)
            source_strip = self._strip_of(strip_list, source)
            ad, pd = area[k].get(drain_strip, (0.0, 0.0))
            as_, ps = area[k].get(source_strip, (0.0, 0.0))
            centre = gate.bbox().center()
            self.devices.append(Mos(model, drain.node, poly.node, source.node, self.node_of_net(bulk),
                                    (drain.net, poly.net, source.net, bulk), w_dbu * tech.DBU_UM,
                                    l_dbu * tech.DBU_UM, ad, as_, pd, ps,
                                    (centre.x * tech.DBU_UM, centre.y * tech.DBU_UM)))

    @staticmethod
    def _strip_of(strips, piece):
        centre = piece.box.center()
        for index, strip in enumerate(strips):
            if strip.inside(centre):
                return index
        return None

    def cmim(self):
        """One cap_cmim a MIM polygon over Metal5: its top plate the TopMetal1 reached through Vmim."""
        for mim in self.drawn_regions["MIM"].each():
            box = mim.bbox()
            centre = box.center()
            bottom = self.grids["Metal5"].at(centre)
            tops = [piece for piece in self.grids["TopMetal1"].near(box)
                    if not (db.Region(piece.polygon) & db.Region(mim) & self.drawn_regions["Vmim"]).is_empty()]
            if bottom is None or not tops:
                warn(f"MIM at {centre.x * tech.DBU_UM:.3f}, {centre.y * tech.DBU_UM:.3f} um lacks a Metal5 or a "
                     f"TopMetal1 plate: not written")
                continue
            top = max(tops, key=lambda piece: (db.Region(piece.polygon) & db.Region(mim)).area())
            self.devices.append(Cap("cap_cmim", top.node, bottom.node, (top.net, bottom.net),
                                    box.width() * tech.DBU_UM, box.height() * tech.DBU_UM,
                                    (centre.x * tech.DBU_UM, centre.y * tech.DBU_UM)))

    def rppd(self):
        """One rppd a body: w across it, l between the two GatPoly heads that touch its opposite ends."""
        for body in self.bodies.each():
            box = body.bbox()
            if not body.is_box():
                raise ExtractError(f"the rppd body at {place_text(box)} um is not one rectangle: a bent body is not "
                                   f"extracted")
            # keep the longest-touching head section on each side
            sides = {}
            for piece in self.grids["GatPoly"].near(box):
                edge = shared_edge(body, piece.polygon)
                if edge is None:
                    continue
                length, horizontal, coordinate = edge
                key = (horizontal, coordinate)
                if key not in sides or length > sides[key][0]:
                    sides[key] = (length, piece)
            if len(sides) != 2 or len({horizontal for horizontal, _ in sides}) != 1:
                raise ExtractError(f"the rppd body at {place_text(box)} um has GatPoly heads on {len(sides)} of its "
                                   f"sides, not on two opposite ends")
            (low_side, (_, low)), (_, (_, high)) = sorted(sides.items(), key=lambda item: item[0])
            horizontal = low_side[0]
            w_dbu, l_dbu = (box.width(), box.height()) if horizontal else (box.height(), box.width())
            centre = box.center()
            self.devices.append(Res("rppd", low.node, high.node, self.substrate_node(), (low.net, high.net),
                                    w_dbu * tech.DBU_UM, l_dbu * tech.DBU_UM,
                                    (centre.x * tech.DBU_UM, centre.y * tech.DBU_UM)))

    def node_of_net(self, net):
        """The port node of a net, else its first section."""
        if net in self.port_nodes:
            return net
        for layer in CONDUCTORS:
            for piece in self.pieces[layer]:
                if piece.net == net:
                    return piece.node
        return net

    def place_ports(self):
        """Name the section under each port label after the port, and under each probe label after its net."""
        self.port_nodes = {}
        named = set(self.ports) | set(self.probes)
        for layer in TEXTS:
            index = self.index[layer + ".text"]
            for shape in self.cell.shapes(index).each(db.Shapes.STexts):
                name = shape.text.string
                if name not in named or name in self.port_nodes:
                    continue
                point = db.Point(shape.text.x, shape.text.y)
                under = [piece for piece in self.grids[layer].near(db.Box(point, point))
                         if piece.polygon.inside(point) and name in self.labels.get(piece.net, {piece.net})]
                if not under:
                    warn(f"label {name} on {layer} lies on no wire of its net")
                    continue
                self.port_nodes[name] = name
                self.join_point(name, point, layer, under)
        for name in self.ports:
            if name not in self.port_nodes:
                warn(f"port {name} has no label on the cell's metal: written unconnected")

    def join_point(self, node, point, layer, under):
        """Join a node at a point to the centre of each section under it: a terminal sits where it is placed,
        and on an edge between sections neither side is favoured."""
        self.terminal_nets[node] = under[0].net
        rpsq_ohm = self.conductors[layer]["rpsq_ohm"]
        for piece in under:
            centre = piece.box.center()
            horizontal = abs(point.y - centre.y) >= abs(point.x - centre.x)
            edge = point.y if horizontal else point.x
            half = self.half(piece, horizontal, edge, True)
            self.add_r(node, piece.node, section_r_ohm(piece, horizontal, edge, rpsq_ohm),
                       [half] if half is not None else None)

    def place_pins(self):
        """Join each pin to the sections under its point; an ExtractError where no metal lies there."""
        for pin in self.pins:
            box = db.Box(pin.point, pin.point)
            under = [piece for piece in self.grids[pin.layer].near(box) if piece.polygon.inside(pin.point)]
            if not under:
                raise ExtractError(f"{pin.what}: no {pin.layer} at {place_text(box)} um outside the IND marker "
                                   f"to join it to")
            self.join_point(pin.node, pin.point, pin.layer, under)

    def check_terminals(self):
        """An ExtractError for a pin whose net reaches nothing else; a warning for a net that reaches one
        device pin and nothing else, as an open leaves it."""
        reached = defaultdict(list)
        for node, net in self.terminal_nets.items():
            reached[net].append(node)
        for device in self.devices:
            for net in dict.fromkeys(device.nets[:3] if isinstance(device, Mos) else device.nets):
                reached[net].append(f"{device.model} at {device.where_um[0]:.3f}, {device.where_um[1]:.3f} um")
        for pin in self.pins:
            net = self.terminal_nets[pin.node]
            if len(reached[net]) == 1:
                raise ExtractError(f"{pin.what} joins nothing: its net {net} reaches no port, device or other lead")
        pin_nodes = {pin.node for pin in self.pins}
        for net, ends in reached.items():
            if len(ends) == 1 and ends[0] not in pin_nodes and ends[0] not in self.port_nodes:
                warn(f"net {net} reaches only the {ends[0]}: an open?")

    # capacitance
    def height(self, lower, upper):
        return stack.gap(self.conductors, self.dielectrics, lower, upper)

    def layer_er(self, layer):
        entry = self.conductors[layer]
        return stack.er_between(self.dielectrics, entry["z_um"], entry["z_um"] + entry["t_um"])

    def substrate_node(self):
        if self.substrate:
            return self.node_of_net(self.substrate)
        return UNTIED_SUBSTRATE

    def add_c(self, one, other, value_f):
        if one == other or value_f <= 0:
            return
        self.capacitors[tuple(sorted((one, other)))] += value_f

    def area_c(self):
        """Plate C of each section to the nearest conductor below it, where one lies, else to the substrate;
        the fringe of its outer edges to what lies below beside them (fringe_c)."""
        substrate = self.substrate_node()
        um2 = tech.DBU_UM ** 2
        gates = self.drawn_regions["GatPoly"] & self.drawn_regions["Activ"]
        mim = self.drawn_regions["MIM"]
        for position, layer in enumerate(CONDUCTORS):
            if layer == "Activ":
                continue  # the junction C is the device model's
            below = CONDUCTORS[:position]
            outline = {net: shapes[layer].edges() for net, shapes in self.nets.items() if not shapes[layer].is_empty()}
            for piece in self.pieces[layer]:
                if piece.channel:
                    continue  # gate oxide C and the gate's own fringe are the device model's
                uncovered = db.Region(piece.polygon) - gates
                if uncovered.is_empty():
                    continue
                for lower in reversed(below):
                    if uncovered.is_empty():
                        break
                    cover = uncovered & self.conductor_regions[lower]
                    if cover.is_empty():
                        continue
                    h_um, er = self.height(lower, layer)
                    for other in self.grids[lower].near(cover.bbox()):
                        if other.net == piece.net:
                            continue
                        shared = cover & db.Region(other.polygon)
                        # take no plate C across a MIM: that is the capacitor's own
                        plate_um2 = (shared - mim).area() * um2 if layer == "TopMetal1" else shared.area() * um2
                        self.add_c(piece.node, other.node, EPS0_F_PER_UM * er * plate_um2 / h_um)
                    uncovered -= self.conductor_regions[lower]
                open_um2 = uncovered.area() * um2
                if open_um2 > 0 and piece.net != self.substrate:
                    h_um, er = self.height(None, layer)
                    self.add_c(piece.node, substrate, EPS0_F_PER_UM * er * open_um2 / h_um)
                self.fringe_c(piece, below, db.Edges(piece.polygon) & outline[piece.net], substrate)

    def fringe_c(self, piece, below, edges, substrate):
        """Fringe C of a section's outer edges: each edge's fringe over a plane, shared among the conductors
        below that lie beside the edge, band by band outward, a nearer layer shielding a farther one and a
        neighbour on the same layer within the coupling reach taking its share, and that of the bands
        behind it, before any layer below.

        Share the fringe as a field of quarter circles from the edge: a band from d1 to d2 beside it takes
        2/pi (atan(d2/h) - atan(d1/h)) of it, h the height down to the conductor the band lies on, the last
        band reaching to d2 = infinity; the substrate takes each band's share, with its own height, where
        no conductor lies below."""
        if edges.is_empty():
            return
        um2 = tech.DBU_UM ** 2
        t_um = self.conductors[piece.layer]["t_um"]
        h_sub_um, er_sub = self.height(None, piece.layer)
        length_um = edges.length() * tech.DBU_UM
        taken = defaultdict(float)
        bare_fraction = 0.0
        shadow = {}
        inner_dbu = 0
        reach = edges.extended_out(round(COUPLING_REACH_UM / tech.DBU_UM))
        for outer_um in FRINGE_BANDS_UM:
            outer_dbu = round(outer_um / tech.DBU_UM)
            band = edges.extended_out(outer_dbu) - edges.extended_out(inner_dbu) if inner_dbu else \
                edges.extended_out(outer_dbu)
            band -= self.nets[piece.net][piece.layer]
            band_um2 = band.area() * um2
            # let the outermost band take the far tail too: what lies in it stands for what lies beyond
            d1_um, d2_um = inner_dbu * tech.DBU_UM, (math.inf if outer_um == FRINGE_BANDS_UM[-1] else outer_um)
            inner_dbu = outer_dbu
            if band_um2 <= 0:
                continue
            # let a neighbour on the same layer within the coupling reach take the fringe over it and, as it
            # stands in the field's way, as much of each farther band as it fills of its fullest band, beyond
            # its side-wall C
            beside = band & reach & (self.conductor_regions[piece.layer] - self.nets[piece.net][piece.layer])
            direct = 0.0
            if not beside.is_empty():
                for other in self.grids[piece.layer].near(beside.bbox()):
                    part_um2 = (beside & db.Region(other.polygon)).area() * um2
                    if part_um2 <= 0 or other.net == piece.net:
                        continue
                    direct += part_um2 / band_um2
                    shadow[other.node] = max(shadow.get(other.node, 0.0), part_um2 / band_um2)
            shadowed = sum(shadow.values())
            blocked = min(1.0, shadowed)
            share = 2 / math.pi * (math.atan(d2_um / h_sub_um) - math.atan(d1_um / h_sub_um))
            for node, cover in shadow.items():
                taken[node] += (share * cover * blocked / shadowed
                                * fringe_f_per_um(er_sub, t_um, h_sub_um) * length_um)
            # keep for the layers below what the neighbours neither cover nor shadow
            keep = (1.0 - blocked) / (1.0 - direct) if direct < 1.0 else 0.0
            open_band = band - beside
            for lower in reversed(below):
                if open_band.is_empty():
                    break
                cover = open_band & self.conductor_regions[lower]
                if cover.is_empty():
                    continue
                h_um, er = self.height(lower, piece.layer)
                share = 2 / math.pi * (math.atan(d2_um / h_um) - math.atan(d1_um / h_um))
                for other in self.grids[lower].near(cover.bbox()):
                    part_um2 = (cover & db.Region(other.polygon)).area() * um2
                    if part_um2 <= 0:
                        continue
                    fraction = keep * share * part_um2 / band_um2
                    if other.net != piece.net:
                        taken[other.node] += fraction * fringe_f_per_um(er, t_um, h_um) * length_um
                open_band -= self.conductor_regions[lower]
            # give the substrate the band's share where no conductor lies below it
            share = 2 / math.pi * (math.atan(d2_um / h_sub_um) - math.atan(d1_um / h_sub_um))
            bare_fraction += keep * share * open_band.area() * um2 / band_um2
        for node, value_f in taken.items():
            self.add_c(piece.node, node, value_f)
        if piece.net != self.substrate:
            self.add_c(piece.node, substrate, bare_fraction * fringe_f_per_um(er_sub, t_um, h_sub_um) * length_um)

    def coupling_c(self, reach_um=COUPLING_REACH_UM):
        """Side-wall C between sections of different nets on one layer closer than reach_um."""
        reach_dbu = round(reach_um / tech.DBU_UM)
        for layer in CONDUCTORS:
            if layer == "Activ":
                continue
            t_um, er = self.conductors[layer]["t_um"], self.layer_er(layer)
            for piece in self.pieces[layer]:
                for other in self.grids[layer].near(piece.box.enlarged(reach_dbu, reach_dbu)):
                    if other.net == piece.net or other.serial < piece.serial:
                        continue
                    pairs = db.Region(piece.polygon).separation_check(db.Region(other.polygon), reach_dbu, False,
                                                                      db.Metrics.Projection)
                    for pair in pairs.each():
                        distance_um = pair.distance() * tech.DBU_UM
                        length_um = min(pair.first.length(), pair.second.length()) * tech.DBU_UM
                        if distance_um > 0 and length_um > 0:
                            self.add_c(piece.node, other.node, coupling_f(er, t_um, length_um, distance_um))

    def line_inductances(self):
        """{place in resistors: series L in H} of every wire section, from its halves (lines.section_inductances)."""
        terminals = set(self.port_nodes) | {pin.node for pin in self.pins}
        for position, (one, other, _) in enumerate(self.resistors):
            if position not in self.paths:
                terminals.update((one, other))
        for device in self.devices:
            if isinstance(device, Mos):
                terminals.update((device.drain, device.gate, device.source, device.bulk))
            else:
                terminals.update((device.plus, device.minus))
        elements = [(position, one, other, r_ohm, self.paths[position])
                    for position, (one, other, r_ohm) in enumerate(self.resistors) if position in self.paths]
        return lines.section_inductances(elements, terminals)

    def run(self):
        self.connect()
        self.build_sections()
        self.place_ports()
        self.place_pins()
        self.wire_r()
        self.via_r()
        self.mos()
        self.cmim()
        self.rppd()
        self.check_terminals()
        self.area_c()
        self.coupling_c()
        if not self.drawn_regions["RES"].is_empty():
            warn("the cell holds RES: its resistors are not extracted")
        return self


def match_devices(found, schematic_devices, ports):
    """Carry each found device's schematic parameters: the schematic device of the same model and size whose
    port-named pins agree; warn of a found device that matches none."""
    for device in found:
        is_mos = isinstance(device, Mos)
        best = swapped = None
        for candidate in schematic_devices:
            if candidate.model.lower() != device.model:
                continue
            params = candidate.params
            try:
                if is_mos:
                    ng = float(params.get("ng", "1"))
                    w_um = spice_number(params["w"]) * 1e6 / ng
                    l_um = spice_number(params["l"]) * 1e6
                    if abs(w_um - device.w_um) > MATCH_UM or abs(l_um - device.l_um) > MATCH_UM:
                        continue
                    drawn = (device.nets[1], device.nets[3])
                    wanted = (candidate.nodes[1], candidate.nodes[3])
                    channel = {device.nets[0], device.nets[2]}
                    if not all(net == want for net, want in zip(drawn, wanted) if net in ports or want in ports):
                        continue
                    if any(net in ports and net not in candidate.nodes[0:3:2] for net in channel):
                        continue
                elif isinstance(device, Res):
                    swapped = resistor_order(device, candidate, ports)
                    if swapped is None:
                        continue
                else:
                    if not all(net == want for net, want in zip(device.nets, candidate.nodes) if net in ports):
                        continue
            except (KeyError, ValueError, IndexError):
                continue
            best = candidate
            break
        if best is None:
            warn(f"a {device.model} at {device.where_um[0]:.3f}, {device.where_um[1]:.3f} um with pins on "
                 f"{', '.join(device.nets)} matches no device of the schematic: written with its drawn sizes only")
            continue
        if isinstance(device, Res):
            take_resistor_pins(device, best, swapped, ports)
            skip = RES_PARAMS_DRAWN
        else:
            skip = MOS_PARAMS_DRAWN if is_mos else CAP_PARAMS_DRAWN
        device.params = {key: value for key, value in best.params.items() if key not in skip}


def resistor_order(device, candidate, ports):
    """None where the schematic resistor differs in size or b, or its port-named ends disagree with the drawn
    ones either way round; else whether the drawn ends run the other way."""
    w_um = spice_number(candidate.params["w"]) * 1e6
    l_um = spice_number(candidate.params["l"]) * 1e6
    if abs(w_um - device.w_um) > MATCH_UM or abs(l_um - device.l_um) > MATCH_UM:
        return None
    if spice_number(candidate.params.get("b", "0")) != 0:
        return None
    for swapped, ends in ((False, device.nets), (True, device.nets[::-1])):
        if all(net == want for net, want in zip(ends, candidate.nodes[:2]) if net in ports or want in ports):
            return swapped
    return None


def take_resistor_pins(device, candidate, swapped, ports):
    """Turn the drawn resistor to the schematic's order of ends and take its substrate terminal where that is
    a global net or a port."""
    if swapped:
        device.plus, device.minus = device.minus, device.plus
        device.nets = device.nets[::-1]
    if len(candidate.nodes) > 2:
        bulk = candidate.nodes[2]
        if bulk == "0" or bulk.endswith("!") or bulk in ports:
            device.bulk = bulk


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    text = text.strip().lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if text.endswith(suffix):
            return float(text[: -len(suffix)]) * SCALE[suffix]
    return float(text)


def merge_nodes(resistors, ports):
    """Join the nodes of each resistor under R_MERGE_OHM; the find of the joined names, a port's name kept."""
    joins = Joins()
    for one, other, r_ohm in resistors:
        if r_ohm < R_MERGE_OHM:
            a, b = joins.find(one), joins.find(other)
            if b in ports:
                a, b = b, a
            joins.join(a, b)
    return joins.find


def write(extraction, subckt, digest_value, gds_path, schematic_path, spirals=(), spiral_texts=()):
    """(netlist text, [(R name, series L in H)] of the wire sections it writes); spirals are the block's
    spiral instances, each joined at its pin nodes, and spiral_texts the subckts of their cells."""
    find = merge_nodes(extraction.resistors, set(subckt.ports) | set(extraction.probes))
    inductance_h = extraction.line_inductances()
    rows = []
    text = [f"* {subckt.name}: generated by {TOOL} from {gds_path} and {schematic_path}; do not edit",
            *spiral_texts,
            f".subckt {subckt.name} {' '.join(subckt.ports)}",
            f".param extract_digest={digest_value}"]
    for k, device in enumerate(extraction.devices):
        extra = "".join(f" {key}={value}" for key, value in device.params.items())
        if isinstance(device, Mos):
            text.append(f"XM{k} {find(device.drain)} {find(device.gate)} {find(device.source)} {find(device.bulk)} "
                         f"{device.model} w={device.w_um:.6g}u l={device.l_um:.6g}u ad={device.ad_um2:.6g}p "
                         f"as={device.as_um2:.6g}p pd={device.pd_um:.6g}u ps={device.ps_um:.6g}u "
                         f"pre_layout=0{extra}")
        elif isinstance(device, Res):
            # let the model leave out its contacts: the wire holds them, as signoff writes Magic's rppd
            text.append(f"XR{k} {find(device.plus)} {find(device.minus)} {find(device.bulk)} {device.model} "
                         f"w={device.w_um:.6g}e-6 l={device.l_um:.6g}e-6 m=1 b=0 postsim=1{extra}")
        else:
            text.append(f"XC{k} {find(device.plus)} {find(device.minus)} {device.model} w={device.w_um:.6g}e-6 "
                         f"l={device.l_um:.6g}e-6{extra}")
    # join each spiral's substrate terminal to the substrate its taps share with the block's rings
    for placed in spirals:
        leads = " ".join(find(pin_node(placed, name)) for name in block_layout.PINS)
        text.append(f"{placed.name} {leads} {find(extraction.substrate_node())} {placed.cell.name}")
    count = 0
    for position, (one, other, r_ohm) in enumerate(extraction.resistors):
        a, b = find(one), find(other)
        if a == b:
            continue
        text.append(f"R{count} {a} {b} {r_ohm:.6g}")
        if position in inductance_h:
            rows.append((f"R{count}", inductance_h[position]))
        count += 1
    merged = defaultdict(float)
    for (one, other), value_f in extraction.capacitors.items():
        a, b = find(one), find(other)
        if a != b:
            merged[tuple(sorted((a, b)))] += value_f
    count = 0
    for (a, b), value_f in sorted(merged.items()):
        if value_f >= C_FLOOR_F:
            text.append(f"C{count} {a} {b} {value_f:.6g}")
            count += 1
    if any(UNTIED_SUBSTRATE in pair for pair in merged) or any(
            isinstance(device, (Mos, Res)) and device.bulk == UNTIED_SUBSTRATE for device in extraction.devices) or (
            spirals and extraction.substrate_node() == UNTIED_SUBSTRATE):
        text.append("* no tap ties the substrate: hold it at ground")
        text.append(f"Rsubstrate {UNTIED_SUBSTRATE} 0 1m")
    text.append(".ends")
    return "\n".join(text) + "\n", rows


def spiral_body(cell, sub_short):
    """The lines of a spiral's extracted subckt after its .subckt line, as spiral_netlist writes them: the model
    holds the spiral's own L."""
    spiral = spiral_netlist.measure(cell)
    lead_a, lead_b = spiral_netlist.leads(cell)
    shunt = inductor.shunt_elements(spiral, "la", "lb", spiral_netlist.SUBSTRATE, sub_short)
    return spiral_netlist.netlist(cell.name, spiral, lead_a, lead_b, shunt, sub_short).splitlines()[2:]


def write_spiral(cell, subckt, digest_value, gds_path, schematic_path, sub_short):
    """(netlist, no sections) of the spiral under this tool's header and digest."""
    body = spiral_body(cell, sub_short)
    if list(subckt.ports) != ["LA", "LB", spiral_netlist.SUBSTRATE]:
        warn(f"the schematic's ports {' '.join(subckt.ports)} are not the spiral's LA LB {spiral_netlist.SUBSTRATE}")
    text = [f"* {subckt.name}: generated by {TOOL} from {gds_path} and {schematic_path}; do not edit",
             f".subckt {subckt.name} LA LB {spiral_netlist.SUBSTRATE}", f".param extract_digest={digest_value}"] + body
    return "\n".join(text) + "\n", []


def pin_node(placed, name):
    return f"{placed.name}_{name}"


def spiral_subckts(spirals, schematic_subckts, sub_short):
    """The subckt of each spiral cell that the block places, once a cell, as the cell alone is extracted but
    without its digest card: the block's lines file lists no section of it."""
    texts = []
    for cell in sorted({placed.cell.name: placed.cell for placed in spirals}.values(), key=lambda cell: cell.name):
        wanted = schematic_subckts.get(cell.name.lower())
        ports = [*block_layout.PINS, spiral_netlist.SUBSTRATE]
        if wanted is not None and list(wanted.ports) != ports:
            warn(f"the schematic's ports {' '.join(wanted.ports)} of {cell.name} are not the spiral's {' '.join(ports)}")
        try:
            body = spiral_body(cell, sub_short)
        except (spiral_netlist.ExtractError, ValueError) as error:
            raise ExtractError(f"the spiral {cell.name} can't be measured: {error}") from None
        texts += [f"* {cell.name}: the spiral's own extraction, as for the cell alone",
                  f".subckt {cell.name} {' '.join(block_layout.PINS)} {spiral_netlist.SUBSTRATE}", *body]
    return texts


def match_spirals(spirals, extraction, schematic_devices, ports):
    """Warn of a spiral instance whose leads' port-named nets no schematic instance of its cell has."""
    for placed in spirals:
        nets = tuple(extraction.terminal_nets[pin_node(placed, name)] for name in block_layout.PINS)
        wanted = [device.nodes[:2] for device in schematic_devices if device.model.lower() == placed.cell.name.lower()]
        if not any(all(net == want for net, want in zip(ends, nodes) if net in ports or want in ports)
                   for nodes in wanted for ends in (nets, nets[::-1])):
            x_um, y_um = placed.where_um
            warn(f"spiral {placed.name} ({placed.cell.name}) at {x_um:.3f}, {y_um:.3f} um with leads on "
                 f"{', '.join(nets)} matches no instance of the schematic: written as drawn")


def probe_nets(subckt, schematic_devices):
    """The named inner nets of the schematic's top: not ports, not ground, not xschem's netN."""
    nodes = {node for device in schematic_devices for node in device.nodes if "/" not in node}
    return sorted(node for node in nodes if node not in subckt.ports and node != "0" and not node.endswith("!")
                  and not re.fullmatch(r"net\d+", node, re.IGNORECASE))


def extract_block(cell, spirals, subckt, schematic_devices, sub_short):
    """Extraction of a cell that places spiral cells beside its other devices and wires: the wires outside the
    spirals' markers, each spiral joined by its lead pins."""
    block_layout.check_clear(cell, spirals)
    flat_layout, flat_cell = block_layout.flat_without_spirals(cell, spirals)
    pins = [Pin(pin_node(placed, name), layer, point, f"lead {name} of spiral {placed.name} ({placed.cell.name})")
            for placed in spirals for name, (layer, point) in placed.pins.items()]
    extraction = Extraction(flat_layout, flat_cell, subckt.ports, sub_short, pins,
                            probe_nets(subckt, schematic_devices)).run()
    match_devices(extraction.devices, schematic_devices, set(subckt.ports))
    match_spirals(spirals, extraction, schematic_devices, set(subckt.ports))
    return extraction


def extract(gds_path, schematic_path, out_path, sub_short=False):
    """Write the extracted netlist of the one top cell in gds_path; return its path.

    A cell that holds the IND marker itself is a spiral; one that places spiral cells is a block, each spiral
    an instance of its cell's own extraction; any other goes through Extraction alone."""
    inductor.check_bound(sub_short)
    layout, cell = geom.read_top_cell(gds_path, ExtractError)
    kit_layers()
    spiral = block_layout.holds_marker(cell)
    spirals = [] if spiral else block_layout.spiral_instances(cell)
    subckt, schematic_devices, schematic_subckts = read_schematic(schematic_path,
                                                                  {placed.cell.name for placed in spirals})
    if cell.name != subckt.name:
        warn(f"the layout's top cell {cell.name} is not the schematic's {subckt.name}")
    value = digest(gds_path, schematic_path)
    if spiral:
        try:
            text, rows = write_spiral(cell, subckt, value, gds_path, schematic_path, sub_short)
        except (spiral_netlist.ExtractError, ValueError) as error:
            raise ExtractError(f"the spiral in {gds_path} can't be measured: {error}") from None
    elif spirals:
        extraction = extract_block(cell, spirals, subckt, schematic_devices, sub_short)
        texts = spiral_subckts(spirals, schematic_subckts, sub_short)
        text, rows = write(extraction, subckt, value, gds_path, schematic_path, spirals, texts)
    else:
        extraction = Extraction(layout, cell, subckt.ports, sub_short).run()
        match_devices(extraction.devices, schematic_devices, set(subckt.ports))
        text, rows = write(extraction, subckt, value, gds_path, schematic_path)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    lines.write_lines(lines.lines_path(out_path), value, rows,
                      f"{subckt.name} line sections: generated by {TOOL} from {gds_path} and {schematic_path}")
    return out_path
