"""Straight current-carrying segments of drawn metal"""
import math
from dataclasses import dataclass

import klayout.db as db

from odeline import stack, tech
from odeline.layout import geom

SPIRAL_LAYERS = ("TopMetal2", "TopMetal1")
VIA_LAYER = "TopVia2"
PORT_TEXT_LAYERS = ("TopMetal1.text", "TopMetal2.text")
PARALLEL_SINE = 1e-3      # edges this close to antiparallel face each other
COLLINEAR_UM = 0.05       # centre lines this close are one line


class SegmentError(ValueError):
    """The drawn metal cannot be reduced to one path of straight segments."""


@dataclass(frozen=True)
class Bar:
    """A straight piece of one layer between two facing edges: its centre line from a to b, and its width."""
    layer: str
    a: tuple
    b: tuple
    width_um: float

    @property
    def length_um(self):
        return math.dist(self.a, self.b)

    @property
    def direction(self):
        length = self.length_um
        return ((self.b[0] - self.a[0]) / length, (self.b[1] - self.a[1]) / length)


@dataclass(frozen=True)
class Segment:
    """A straight conductor with current flowing from start to end (um), at the height of its layer's centre."""
    layer: str
    start: tuple
    end: tuple
    width_um: float
    thickness_um: float
    z_um: float

    @property
    def length_um(self):
        return math.dist(self.start, self.end)

    @property
    def direction(self):
        length = self.length_um
        return ((self.end[0] - self.start[0]) / length, (self.end[1] - self.start[1]) / length)


def layer_stack(layers=SPIRAL_LAYERS):
    """{layer: (centre height um, thickness um)} from the kit's stack file."""
    conductors, _ = stack.read_stack()
    found = {}
    for name in layers:
        if name not in conductors:
            raise SegmentError(f"the kit's stack file has no conductor {name}")
        entry = conductors[name]
        found[name] = (entry["z_um"] + entry["t_um"] / 2, entry["t_um"])
    return found


def load_cell(source):
    """(layout, cell) from a Cell or a GDS path (its one top cell); keep the layout while the cell is used."""
    if isinstance(source, db.Cell):
        return source.layout(), source
    return geom.read_top_cell(source, SegmentError)


def layer_region(cell, name):
    layout = cell.layout()
    index = layout.find_layer(*tech.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def bars(region, layer, max_width_um):
    """Bars between facing antiparallel edges of a merged region, narrower than max_width_um."""
    dbu = tech.DBU_UM
    limit = int(round(max_width_um / dbu)) + 1
    found = []
    pairs = region.width_check(limit, False, db.Metrics.Projection)
    for pair in pairs.each():
        first, second = pair.first, pair.second
        u1 = (first.dx(), first.dy())
        u2 = (second.dx(), second.dy())
        n1, n2 = math.hypot(*u1), math.hypot(*u2)
        if n1 == 0 or n2 == 0:
            continue
        cross = (u1[0] * u2[1] - u1[1] * u2[0]) / (n1 * n2)
        dot = (u1[0] * u2[0] + u1[1] * u2[1]) / (n1 * n2)
        if abs(cross) > PARALLEL_SINE or dot > 0:
            continue
        # centre line: midpoints of the two edges' matching ends (the second edge runs the other way)
        a = ((first.p1.x + second.p2.x) / 2 * dbu, (first.p1.y + second.p2.y) / 2 * dbu)
        b = ((first.p2.x + second.p1.x) / 2 * dbu, (first.p2.y + second.p1.y) / 2 * dbu)
        width_um = abs(u1[0] * (second.p1.y - first.p1.y) - u1[1] * (second.p1.x - first.p1.x)) / n1 * dbu
        if math.dist(a, b) > 0 and width_um > 0:
            found.append(Bar(layer, a, b, width_um))
    return found


def _along(bar, point):
    u = bar.direction
    return (point[0] - bar.a[0]) * u[0] + (point[1] - bar.a[1]) * u[1]


def _offset(bar, point):
    u = bar.direction
    return -(point[0] - bar.a[0]) * u[1] + (point[1] - bar.a[1]) * u[0]


def _collinear(one, other):
    u, v = one.direction, other.direction
    return (abs(u[0] * v[1] - u[1] * v[0]) < PARALLEL_SINE and abs(_offset(one, other.a)) < COLLINEAR_UM
            and abs(_offset(one, other.b)) < COLLINEAR_UM)


def _point_at(bar, t):
    u = bar.direction
    return (bar.a[0] + t * u[0], bar.a[1] + t * u[1])


def subtract_covered(lower, upper, shortest_um):
    """Parts of the lower layer's bars that no collinear bar of the upper layer covers: a landing under a
    turn carries no current of its own along the turn."""
    kept = []
    for bar in lower:
        pieces = [(0.0, bar.length_um)]
        for cover in upper:
            if not _collinear(bar, cover):
                continue
            lo, hi = sorted((_along(bar, cover.a), _along(bar, cover.b)))
            pieces = [part for start, stop in pieces
                      for part in ((start, min(stop, lo)), (max(start, hi), stop)) if part[1] - part[0] > 1e-9]
        for start, stop in pieces:
            if stop - start >= shortest_um:
                kept.append(Bar(bar.layer, _point_at(bar, start), _point_at(bar, stop), bar.width_um))
    return kept


def _distance_to_bar(point, bar):
    t = min(max(_along(bar, point), 0.0), bar.length_um)
    return math.dist(point, _point_at(bar, t))


def _intersection(one, other):
    """Where the two centre lines cross, or None for parallel lines."""
    u, v = one.direction, other.direction
    det = u[0] * (-v[1]) - u[1] * (-v[0])
    if abs(det) < PARALLEL_SINE:
        return None
    dx, dy = other.a[0] - one.a[0], other.a[1] - one.a[1]
    t = (dx * (-v[1]) - dy * (-v[0])) / det
    return _point_at(one, t)


def _has_via(vias, point, reach_um):
    dbu = tech.DBU_UM
    x, y, r = (int(round(value / dbu)) for value in (*point, reach_um))
    return not (vias & db.Region(db.Box(x - r, y - r, x + r, y + r))).is_empty()


def label_places(cell, names):
    """{name: (metal, Point)} of the first label of each name on the top metal text layers of the cell's own
    shapes; a name with no label is left out."""
    layout = cell.layout()
    found = {}
    for layer in PORT_TEXT_LAYERS:
        index = layout.find_layer(*tech.layer(layer))
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            name = shape.text.string
            if name in names and name not in found:
                found[name] = (layer.split(".")[0], db.Point(shape.text.x, shape.text.y))
    return found


def port_points(cell, names):
    """{port: (x, y) um} from the port labels on the top metal text layers of the top cell."""
    found = label_places(cell, names)
    missing = [name for name in names if name not in found]
    if missing:
        raise SegmentError(f"cell {cell.name} has no label {', '.join(missing)} on {' or '.join(PORT_TEXT_LAYERS)}")
    return {name: (point.x * tech.DBU_UM, point.y * tech.DBU_UM) for name, (_, point) in found.items()}


def _nearest_on_bar(point, bar):
    return _point_at(bar, min(max(_along(bar, point), 0.0), bar.length_um))


def _joined(metal, one, other):
    """Whether metal covers the straight join between two points (um), checked at five points."""
    dbu = tech.DBU_UM
    for k in range(5):
        x = one[0] + (other[0] - one[0]) * k / 4
        y = one[1] + (other[1] - one[1]) * k / 4
        probe = db.Box(int(round(x / dbu)) - 1, int(round(y / dbu)) - 1, int(round(x / dbu)) + 1, int(round(y / dbu)) + 1)
        if (metal & db.Region(probe)).is_empty():
            return False
    return True


def chain(pieces, start_point, end_point, vias, metal, via_layers=SPIRAL_LAYERS):
    """Walk the bars from the one nearest start_point to the one nearest end_point, each step to the unvisited
    bar that meets the current one's far end through metal (on its layer, or through a via); metal is
    {layer: Region}; returns (bars, vertices)."""
    if not pieces:
        raise SegmentError("the layout holds no straight metal to walk")
    current = min(pieces, key=lambda bar: _distance_to_bar(start_point, bar))
    if _distance_to_bar(start_point, current) > current.width_um:
        raise SegmentError(f"no metal at the start port {start_point}")
    entry = current.a if math.dist(current.a, start_point) < math.dist(current.b, start_point) else current.b
    walked, vertices, used = [current], [entry], {id(current)}
    last = min(pieces, key=lambda bar: _distance_to_bar(end_point, bar))
    while current is not last:
        exit_point = current.b if math.dist(current.a, entry) < math.dist(current.b, entry) else current.a
        reach = current.width_um
        options = []
        for bar in pieces:
            if id(bar) in used:
                continue
            gap = _distance_to_bar(exit_point, bar)
            if gap > 0.75 * max(reach, bar.width_um):
                continue
            # refuse a join across a gap in the metal
            if not _joined(metal[current.layer] + metal[bar.layer], exit_point, _nearest_on_bar(exit_point, bar)):
                continue
            if bar.layer != current.layer and not (bar.layer in via_layers and current.layer in via_layers
                                                    and _has_via(vias, exit_point, reach)):
                continue
            options.append((gap, bar))
        if not options:
            raise SegmentError(f"the path ends at {tuple(round(v, 3) for v in exit_point)} on {current.layer}, "
                               f"short of the end port")
        _, following = min(options, key=lambda option: option[0])
        vertex = _intersection(current, following)
        if vertex is None:
            near = following.a if math.dist(following.a, exit_point) < math.dist(following.b, exit_point) else following.b
            vertex = ((exit_point[0] + near[0]) / 2, (exit_point[1] + near[1]) / 2)
        vertices.append(vertex)
        entry = vertex
        walked.append(following)
        used.add(id(following))
        current = following
    far = current.b if math.dist(current.a, entry) < math.dist(current.b, entry) else current.a
    vertices.append(far)
    return walked, vertices


def spiral_segments(source, max_width_um=30.0, ports=("LA", "LB")):
    """Segments of a drawn spiral from its first port to its second, in current order."""
    layout, cell = load_cell(source)
    regions = {name: layer_region(cell, name) for name in SPIRAL_LAYERS}
    if regions["TopMetal2"].is_empty():
        raise SegmentError(f"cell {cell.name} has no TopMetal2")
    heights = layer_stack()
    upper = bars(regions["TopMetal2"], "TopMetal2", max_width_um)
    shortest = min((bar.width_um for bar in upper), default=0.0) / 4
    lower = subtract_covered(bars(regions["TopMetal1"], "TopMetal1", max_width_um), upper, shortest)
    points = port_points(cell, ports)
    walked, vertices = chain(upper + lower, points[ports[0]], points[ports[1]], layer_region(cell, VIA_LAYER), regions)
    segments = []
    for bar, start, end in zip(walked, vertices, vertices[1:]):
        if math.dist(start, end) < 1e-6:
            continue
        z_um, t_um = heights[bar.layer]
        segments.append(Segment(bar.layer, start, end, bar.width_um, t_um, z_um))
    return segments
