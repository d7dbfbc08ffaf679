"""Series inductance of extracted line sections"""
import math
import re
from collections import defaultdict
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve

from odeline.extract.greenhouse import GMD_SELF_RATIO, MU0_OVER_4PI_H_PER_M, UM
from odeline.extract.joins import Joins

HEADER = "resistor,l_h"
DIGEST_CARD = re.compile(r"^\s*\.param\s+extract_digest\s*=\s*(\d+)\s*$", re.I)
DIGEST_FIELD = re.compile(r"extract_digest=(\d+)\s*$")
# keep the rows of a matrix block under this count: a wide mesh holds thousands of halves
BLOCK_ROWS = 512
# take a section as carrying no current below this share of the run's 1 A
IDLE_CURRENT_A = 1e-6
# divide a section's flux by its own current only where it carries this share of the run's largest
# current: in a mesh a side branch's small current would blow the quotient up to microhenries
ACTIVE_SHARE = 0.1
# floor of a section's R in the current solve: a centre on its own edge gives 0 ohm
R_FLOOR_OHM = 1e-9
ALONG_TOLERANCE_UM = 1e-9


class LinesError(ValueError):
    """A lines file that is missing, stale, garbled or names an R that the netlist lacks."""


def _axis(segment):
    """0 for a segment along x, 1 along y; a LinesError for any other."""
    dx = segment.end[0] - segment.start[0]
    dy = segment.end[1] - segment.start[1]
    if abs(dy) <= ALONG_TOLERANCE_UM and abs(dx) > ALONG_TOLERANCE_UM:
        return 0
    if abs(dx) <= ALONG_TOLERANCE_UM and abs(dy) > ALONG_TOLERANCE_UM:
        return 1
    raise LinesError(f"segment {segment.start} to {segment.end} um runs along neither x nor y")


def _h(z, d):
    """Second antiderivative of 1/sqrt(z^2 + d^2)."""
    return z * np.arcsinh(z / d) - np.sqrt(z * z + d * d)


def _gmd_um(distance_um, width_um):
    """Greenhouse's series for two equal side-by-side tapes, elementwise."""
    ratio = distance_um / width_um
    inverse = 1.0 / np.maximum(ratio, 1.0) ** 2
    series = inverse / 12 + inverse ** 2 / 60 + inverse ** 3 / 168 + inverse ** 4 / 360 + inverse ** 5 / 660
    return np.where(ratio < 1, distance_um, distance_um * np.exp(-series))


def inductance_matrix_h(segments):
    """Partial inductance matrix of straight segments along x or y: self on the diagonal, signed by the
    segments' directions, in H.

    Take parallel segments as filaments at their geometric mean distance, as greenhouse.mutual_h does, and
    each self as a filament at 0.2235 (w + t) from itself, so that collinear sections of one bar add up
    exactly to the bar's own partial L; perpendicular segments have none.
    """
    segments = list(segments)
    count = len(segments)
    matrix = np.zeros((count, count))
    if not count:
        return matrix
    axis = np.array([_axis(segment) for segment in segments])
    start = np.array([segment.start for segment in segments], dtype=float)
    end = np.array([segment.end for segment in segments], dtype=float)
    width = np.array([segment.width_um for segment in segments], dtype=float)
    thickness = np.array([segment.thickness_um for segment in segments], dtype=float)
    z = np.array([segment.z_um for segment in segments], dtype=float)
    if np.any(width <= 0) or np.any(thickness <= 0):
        raise LinesError("a segment has no width or thickness")
    along = np.where(axis == 0, start[:, 0], start[:, 1]), np.where(axis == 0, end[:, 0], end[:, 1])
    low, high = np.minimum(*along), np.maximum(*along)
    sense = np.sign(along[1] - along[0])
    across = np.where(axis == 0, start[:, 1], start[:, 0])
    for first in range(0, count, BLOCK_ROWS):
        rows = slice(first, min(first + BLOCK_ROWS, count))
        distance = np.hypot(across[rows, None] - across[None, :], z[rows, None] - z[None, :])
        tapes = (z[rows, None] == z[None, :]) & (width[rows, None] == width[None, :])
        distance = np.where(tapes, _gmd_um(distance, np.broadcast_to(width[None, :], distance.shape)), distance)
        floor = GMD_SELF_RATIO * (np.maximum(width[rows, None], width[None, :])
                                  + np.maximum(thickness[rows, None], thickness[None, :]))
        d = np.maximum(distance, floor)
        a1, a2 = low[rows, None], high[rows, None]
        b1, b2 = low[None, :], high[None, :]
        value = MU0_OVER_4PI_H_PER_M * UM * (_h(a2 - b1, d) - _h(a1 - b1, d) - _h(a2 - b2, d) + _h(a1 - b2, d))
        parallel = axis[rows, None] == axis[None, :]
        matrix[rows] = np.where(parallel, value * sense[rows, None] * sense[None, :], 0.0)
    return matrix


def _run_currents(elements, terminals, points):
    """DC current a to b of each element of one run, 1 A between its two farthest terminals."""
    nodes = sorted({node for _, a, b, _, _ in elements for node in (a, b)})
    index = {node: k for k, node in enumerate(nodes)}
    ends = [node for node in nodes if node in terminals]
    if len(ends) < 2:
        ends = nodes
    where = np.array([points[node] for node in ends])
    spread = np.linalg.norm(where[:, None, :] - where[None, :, :], axis=2)
    source, sink = np.unravel_index(int(np.argmax(spread)), spread.shape)
    if source == sink:
        return {key: 0.0 for key, *_ in elements}
    rows, cols, values = [], [], []
    for _, a, b, r_ohm, _ in elements:
        g = 1.0 / max(r_ohm, R_FLOOR_OHM)
        i, j = index[a], index[b]
        rows += [i, j, i, j]
        cols += [i, j, j, i]
        values += [g, g, -g, -g]
    size = len(nodes)
    conductance = coo_matrix((values, (rows, cols)), shape=(size, size)).tocsr()
    injected = np.zeros(size)
    injected[index[ends[source]]] = 1.0
    kept = [k for k in range(size) if k != index[ends[sink]]]
    # hold the sink at 0 V
    reduced = conductance[kept][:, kept]
    voltage = np.zeros(size)
    if kept:
        voltage[kept] = np.atleast_1d(spsolve(reduced.tocsc(), injected[kept]))
    return {key: (voltage[index[a]] - voltage[index[b]]) / max(r_ohm, R_FLOOR_OHM)
            for key, a, b, r_ohm, _ in elements}


def section_inductances(elements, terminals):
    """{key: L in H} of line sections.

    elements: (key, node a, node b, R ohm, [Segment from a towards b]) of the wire sections of one net on
    one layer or more; terminals: the nodes that something else (a via, a device, a port) joins.

    Group the sections into runs of joined sections on one layer, drive each run with 1 A between its two
    farthest terminals and give each section its own partial L plus its mutual partial L with every other
    section of the run times the ratio of their currents: the sections of a line then add up to the
    line's partial L whatever their count. A section that carries no current, or under a tenth of the
    run's largest, keeps its own partial L, and no section takes more than its own partial L plus all its
    mutual partial L.
    """
    runs = Joins()
    for key, a, b, _, segments in elements:
        if not segments:
            raise LinesError(f"section {key} has no segment")
        layer = segments[0].layer
        runs.join((layer, a), (layer, b))
    grouped = defaultdict(list)
    for element in elements:
        grouped[runs.find((element[4][0].layer, element[1]))].append(element)
    found = {}
    for run in grouped.values():
        points = {}
        for _, a, b, _, segments in run:
            points.setdefault(a, segments[0].start)
            points.setdefault(b, segments[-1].end)
        currents = _run_currents(run, terminals, points)
        halves = [(position, segment) for position, (_, _, _, _, segments) in enumerate(run) for segment in segments]
        matrix = inductance_matrix_h(segment for _, segment in halves)
        owner = np.array([position for position, _ in halves])
        current = np.array([currents[run[position][0]] for position in owner])
        flux = matrix @ current
        largest_a = max((abs(value) for value in currents.values()), default=0.0)
        for position, (key, *_rest) in enumerate(run):
            mine = owner == position
            own_h = float(matrix[np.ix_(mine, mine)].sum())
            # bound it by the flux of every other section carrying the same current the same way
            bound_h = float(np.abs(matrix[mine]).sum())
            section_current = currents[key]
            value_h = own_h
            if abs(section_current) > max(IDLE_CURRENT_A, ACTIVE_SHARE * largest_a):
                value_h = float(flux[mine].sum()) / section_current
            found[key] = min(value_h, bound_h) if value_h > 0 else own_h
    return found


# lines file
def lines_path(netlist_path):
    """CELL.lines.csv beside CELL.spice."""
    netlist_path = Path(netlist_path)
    return netlist_path.with_name(netlist_path.stem + ".lines.csv")


def write_lines(path, digest_value, rows, source):
    """Write the lines file: its generator and digest, then one R name and L a row."""
    lines = [f"# {source}; do not edit; extract_digest={digest_value}", HEADER]
    lines += [f"{name},{value_h:.6g}" for name, value_h in rows]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_lines(path):
    """(digest, {R name: L in H}) of a lines file; a LinesError naming it when it is missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise LinesError(f"lines file {path} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LinesError(f"lines file {path} can't be read: {error}") from None
    rows = text.splitlines()
    if not rows or not rows[0].startswith("#") or not DIGEST_FIELD.search(rows[0]):
        raise LinesError(f"lines file {path}: line 1 holds no extract_digest")
    digest_value = int(DIGEST_FIELD.search(rows[0]).group(1))
    if len(rows) < 2 or rows[1].strip() != HEADER:
        raise LinesError(f"lines file {path}: line 2 is not the header {HEADER}")
    values = {}
    for number, row in enumerate(rows[2:], start=3):
        fields = row.split(",")
        if len(fields) != 2 or not fields[0].strip():
            raise LinesError(f"lines file {path}: line {number} is not 'resistor,l_h': {row!r}")
        name, word = fields[0].strip(), fields[1].strip()
        try:
            value_h = float(word)
        except ValueError:
            raise LinesError(f"lines file {path}: line {number}: {word!r} is no number") from None
        if not (math.isfinite(value_h) and value_h > 0):
            raise LinesError(f"lines file {path}: line {number}: L of {word} H")
        if name.lower() in {key.lower() for key in values}:
            raise LinesError(f"lines file {path}: line {number}: {name} again")
        values[name] = value_h
    return digest_value, values


# split
def digest_cards(text):
    """{subckt name: digest} of every .subckt that holds an extract_digest card."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            current = words[1]
        elif head == ".ends":
            current = None
        elif current is not None:
            match = DIGEST_CARD.match(line)
            if match:
                found[current] = int(match.group(1))
    return found


def split(text, folder):
    """(netlist text, log lines) with each R that the lines file of its .subckt lists put in series with its L.

    Every .subckt that holds an extract_digest card is an own extraction and needs folder/NAME.lines.csv
    with the same digest; one without the card (a schematic) is left as it is.
    """
    cards = digest_cards(text)
    if not cards:
        return text, ["no extract_digest card in the netlist: a schematic, no line inductance inserted"]
    tables, log = {}, []
    for cell, digest_value in cards.items():
        path = Path(folder) / f"{cell}.lines.csv"
        file_digest, values = read_lines(path)
        if file_digest != digest_value:
            raise LinesError(f"lines file {path} is stale: its extract_digest {file_digest} is not the "
                             f"netlist's {digest_value}")
        tables[cell.lower()] = (path, {name.lower(): value for name, value in values.items()})
    kept, current, used, names, nodes = [], None, defaultdict(set), defaultdict(set), defaultdict(set)
    lines = text.splitlines()
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            current = words[1].lower()
        elif words and words[0].lower() == ".ends":
            current = None
        elif current in tables and words and not words[0].startswith(("*", ".", "+")):
            names[current].add(words[0].lower())
            nodes[current].update(word.lower() for word in words[1:3])
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            current = words[1].lower()
        elif words and words[0].lower() == ".ends":
            current = None
        elif current in tables and words and words[0].lower() in tables[current][1]:
            path, values = tables[current]
            name = words[0]
            if len(words) != 4:
                raise LinesError(f"{name} of {current} is not a two-node R as lines file {path} expects: {line!r}")
            inner, inductor = f"{name}_line", f"L{name}"
            if inner.lower() in nodes[current] or inductor.lower() in names[current]:
                raise LinesError(f"{name} of {current}: the node {inner} or the element {inductor} is taken")
            used[current].add(name.lower())
            kept.append(f"{name} {words[1]} {inner} {words[3]}")
            kept.append(f"{inductor} {inner} {words[2]} {values[name.lower()]:.6g}")
            continue
        kept.append(line)
    for cell, (path, values) in tables.items():
        missing = sorted(set(values) - used[cell])
        if missing:
            raise LinesError(f"lines file {path} names {len(missing)} R that {cell} lacks: "
                             f"{', '.join(missing[:5])}")
        log.append(f"{cell}: {len(used[cell])} sections of lines file {path} put in series with their L")
    return "\n".join(kept) + "\n", log
