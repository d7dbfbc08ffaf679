"""Block symmetry and guard ring check"""
import re
import sys

import klayout.db as db

from odeline import tech
from odeline.layout import geom

# store exceptions on a pair the kit's layer file leaves undefined, so its DRC and LVS decks never read it
EXCEPTION_LAYER = (240, 0)
RING_PREFIX = "guard_ring_"
BOXES_SHOWN = 3
EXCEPTION_TEXT = re.compile(r"^\s*([^:\s][^:]*?)\s*:\s*(\S.*?)\s*$")


class LayoutError(RuntimeError):
    """The GDS cannot be read or judged."""


def add_exception(layout, cell, box_um, element, reason):
    """Declare one region exempt from the mirror check: a box on the exception layer with
    'ELEMENT: reason' written at its centre. box_um is (x1, y1, x2, y2) in um, any order."""
    if not element.strip() or ":" in element or "\n" in element:
        raise ValueError(f"element {element!r} must be a non-empty name without ':' or a line break")
    if not reason.strip() or "\n" in reason:
        raise ValueError(f"the exception for {element} needs a one-line reason")
    x1_um, y1_um, x2_um, y2_um = box_um
    if x1_um == x2_um or y1_um == y2_um:
        raise ValueError(f"empty exception box for {element}: {box_um}")
    shape = db.Box(geom.to_dbu(min(x1_um, x2_um)), geom.to_dbu(min(y1_um, y2_um)),
                   geom.to_dbu(max(x1_um, x2_um)), geom.to_dbu(max(y1_um, y2_um)))
    index = layout.layer(*EXCEPTION_LAYER)
    cell.shapes(index).insert(shape)
    cell.shapes(index).insert(db.Text(f"{element}: {reason}", db.Trans(shape.center())))
    return shape


def _um(value_dbu):
    return value_dbu * tech.DBU_UM


def _box_words(box):
    return f"({_um(box.left):.3f}, {_um(box.bottom):.3f})-({_um(box.right):.3f}, {_um(box.top):.3f}) um"


def _layer_names():
    """{(number, datatype): kit name} from the kit's layer file."""
    return {pair: name for name, pair in tech.layers().items()}


def _at_centre(point, box):
    """A text sits at a box centre, within half a database unit of an odd size."""
    return abs(2 * point.x - box.left - box.right) <= 1 and abs(2 * point.y - box.bottom - box.top) <= 1


def read_exceptions(layout, top, path):
    """[(element, reason, box)] from the exception layer of the top cell, box in database units."""
    index = layout.find_layer(*EXCEPTION_LAYER)
    if index is None:
        return []
    pair = f"{EXCEPTION_LAYER[0]}/{EXCEPTION_LAYER[1]}"
    # refuse exceptions hidden in a subcell: the check reads the top cell's only
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index() and not cell.shapes(index).is_empty():
            raise LayoutError(f"{path}: cell {cell.name} holds shapes on the exception layer {pair}; "
                              "exceptions belong in the top cell")
    boxes, texts = [], []
    for shape in top.shapes(index).each():
        if shape.is_text():
            texts.append(shape.text)
        elif shape.is_box() or (shape.polygon is not None and shape.polygon.is_box()):
            boxes.append(shape.bbox())
        else:
            raise LayoutError(f"{path}: a shape on the exception layer {pair} at {_box_words(shape.bbox())} is not a box")
    exceptions = []
    used = set()
    for box in sorted(boxes, key=lambda b: (b.left, b.bottom, b.right, b.top)):
        found = [k for k, text in enumerate(texts) if k not in used and _at_centre(text.trans.disp, box)]
        if not found:
            raise LayoutError(f"{path}: the exception box {_box_words(box)} has no text at its centre")
        used.add(found[0])
        text = texts[found[0]].string
        match = EXCEPTION_TEXT.match(text)
        if not match:
            raise LayoutError(f"{path}: the exception text {text!r} at {_box_words(box)} is not 'ELEMENT: reason'")
        exceptions.append((match.group(1), match.group(2), box))
    loose = [texts[k].string for k in range(len(texts)) if k not in used]
    if loose:
        raise LayoutError(f"{path}: exception text(s) {loose} sit at no exception box centre")
    return exceptions


def check_exceptions(exceptions):
    """Items for the declared exceptions: each centred on the axis or paired with its mirror image."""
    items = []
    for k, (element, reason, box) in enumerate(exceptions):
        mirror = box.transformed(db.Trans.M90)
        partners = [other for j, (other, _, other_box) in enumerate(exceptions) if j != k and other_box == mirror]
        if abs(box.left + box.right) <= 1:
            placed, passed = "centred on the axis", True
        elif partners:
            placed, passed = f"paired with {partners[0]}", True
        else:
            placed, passed = "off the axis and unpaired", False
        items.append((f"exception {element}", passed, f"{reason}; box {_box_words(box)}; {placed}"))
    return items


def check_mirror(layout, top, exceptions, path):
    """Items, one per drawing layer: the merged layer equals its mirror image about x = 0 outside the exceptions."""
    names = _layer_names()
    excepted = db.Region()
    for _, _, box in exceptions:
        excepted.insert(box)
    excepted.merge()
    # order the layers by number so the report reads the same whatever order they were drawn in
    layers = sorted((info.layer, info.datatype, index) for index, info in
                    ((index, layout.get_info(index)) for index in layout.layer_indexes()))
    items = []
    for number, datatype, index in layers:
        if (number, datatype) == EXCEPTION_LAYER:
            continue
        # skip a layer holding only texts: Region drops texts
        region = db.Region(top.begin_shapes_rec(index)).merged()
        if region.is_empty():
            continue
        name = names.get((number, datatype), f"{number}/{datatype}")
        remainder = ((region ^ region.transformed(db.Trans.M90)) - excepted).merged()
        if remainder.is_empty():
            words = f"equals its mirror image about x = 0 outside {len(exceptions)} exception box(es)"
            items.append((f"mirror {name}", True, words))
            continue
        boxes = sorted((polygon.bbox() for polygon in remainder.each()), key=lambda b: (b.left, b.bottom))
        shown = ", ".join(_box_words(box) for box in boxes[:BOXES_SHOWN])
        more = f" and {len(boxes) - BOXES_SHOWN} more" if len(boxes) > BOXES_SHOWN else ""
        items.append((f"mirror {name}", False, f"{len(boxes)} piece(s) differ from the mirror image: {shown}{more}"))
    if not items:
        raise LayoutError(f"{path} holds no drawing layer (only texts or exceptions)")
    return items


def _ring_instances(cell, trans, found):
    """Collect (ring cell, transformation into the top cell) for every guard ring below cell."""
    for instance in cell.each_inst():
        child = instance.cell
        for member in instance.cell_inst.each_cplx_trans():
            placed = trans * member
            if child.name.startswith(RING_PREFIX):
                found.append((child, placed))
            else:
                _ring_instances(child, placed, found)
    return found


def check_rings(layout, top):
    """Items: each guard ring closed, every gate wholly inside the hole of a closed ring."""
    activ_index = layout.find_layer(*tech.layer("Activ"))
    gatpoly_index = layout.find_layer(*tech.layer("GatPoly"))
    items, holes = [], []
    for ring, trans in _ring_instances(top, db.ICplxTrans(), []):
        activ = db.Region()
        if activ_index is not None:
            activ = db.Region(ring.begin_shapes_rec(activ_index)).transformed(trans).merged()
        pieces = list(activ.each())
        hole_count = sum(piece.holes() for piece in pieces)
        closed = len(pieces) == 1 and hole_count == 1
        if closed:
            holes.append(db.Region(db.Polygon(list(pieces[0].each_point_hole(0)))))
        # name the ring by its Activ's corner, its pSD reaches further
        at = activ.bbox() if pieces else ring.bbox().transformed(trans)
        items.append((f"ring {ring.name} at ({_um(at.left):.3f}, {_um(at.bottom):.3f})", closed,
                      f"Activ in {len(pieces)} piece(s) with {hole_count} hole(s); one closed loop needed"))
    gates = db.Region()
    if activ_index is not None and gatpoly_index is not None:
        activ = db.Region(top.begin_shapes_rec(activ_index))
        gates = (db.Region(top.begin_shapes_rec(gatpoly_index)) & activ).merged()
    # judge against the hole, not the outer edge: a gate on the ring's own Activ is no device inside it
    outside = [gate for gate in gates.each() if not any((db.Region(gate) - hole).is_empty() for hole in holes)]
    outside.sort(key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    shown = ", ".join(_box_words(gate.bbox()) for gate in outside[:BOXES_SHOWN])
    words = f"{gates.count()} gate(s), {len(holes)} closed ring(s), {len(outside)} gate(s) outside every ring hole"
    items.append(("gates_in_rings", not outside, words + (f": {shown}" if outside else "")))
    return items


def check_layout(gds_path):
    """Items [(name, passed, words)] for the single top cell of the GDS."""
    if EXCEPTION_LAYER in tech.layers().values():
        raise LayoutError(f"the kit's layer file {tech.layer_file()} now defines the exception layer "
                          f"{EXCEPTION_LAYER[0]}/{EXCEPTION_LAYER[1]}; move the exceptions to a free pair")
    layout, top = geom.read_top_cell(gds_path, LayoutError)
    exceptions = read_exceptions(layout, top, gds_path)
    items = check_mirror(layout, top, exceptions, gds_path)
    items += check_exceptions(exceptions)
    items += check_rings(layout, top)
    return items


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m odeline.checks.layout GDS", file=sys.stderr)
        return 2
    path = argv[0]
    try:
        items = check_layout(path)
    except LayoutError as error:
        print(f"FAIL layout: {error}")
        return 1
    except tech.KitError as error:
        print(f"FAIL layout: {path}: {error}")
        return 1
    # report a crash as a failure of this file rather than a bare traceback
    except Exception as error:
        print(f"FAIL layout: {path}: the check crashed: {type(error).__name__}: {error}")
        return 1
    for name, passed, words in items:
        print(f"{'PASS' if passed else 'FAIL'} {name}: {words}")
    failed = [name for name, passed, _ in items if not passed]
    print(f"layout check of {path}: {len(items) - len(failed)} of {len(items)} items passed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
