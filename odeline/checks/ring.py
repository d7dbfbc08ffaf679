"""Guard ring connectivity check"""
import sys

import klayout.db as db

from odeline import tech
from odeline.layout import geom


class RingError(RuntimeError):
    """The ring file cannot be read or judged."""


def _region(layout, cell, name):
    number, datatype = tech.layer(name)
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _loops(region):
    """(pieces, holes) of a merged region."""
    pieces = list(region.each())
    return len(pieces), sum(piece.holes() for piece in pieces)


def check_ring(gds_path, net):
    """Items [(name, passed, words)] for the single top cell of the GDS.

    Stands in for signoff's LVS, which refuses a cell that holds no device: the ring's Activ
    and Metal1 are each one closed loop, every contact lies on both, pSD covers the Activ, and
    the Metal1 carries exactly one label, the expected net name.
    """
    layout, top = geom.read_top_cell(gds_path, RingError)
    activ, metal1 = _region(layout, top, "Activ"), _region(layout, top, "Metal1")
    cont, psd = _region(layout, top, "Cont"), _region(layout, top, "pSD")
    items = []
    for name, region in (("activ_closed", activ), ("metal1_closed", metal1)):
        pieces, holes = _loops(region)
        items.append((name, pieces == 1 and holes == 1, f"{pieces} piece(s), {holes} hole(s); one closed loop needed"))
    loose = cont - (activ & metal1)
    items.append(("contacts_on_ring", not cont.is_empty() and loose.is_empty(),
                  f"{cont.count()} contact(s), {loose.count()} not on both Activ and Metal1"))
    bare = activ - psd
    items.append(("psd_covers_activ", bare.is_empty(), f"{bare.count()} piece(s) of Activ outside pSD"))
    labels = []
    for layer_name in ("Metal1.text", "Metal1", "Metal1.pin"):
        number, datatype = tech.layer(layer_name)
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            labels.append(shape.text)
    names = sorted({text.string for text in labels})
    on_metal = [text for text in labels if metal1.interacting(db.Region(text.bbox().enlarged(1, 1))).count() > 0]
    items.append(("one_label", names == [net] and len(on_metal) == len(labels) and labels != [],
                  f"labels {names}, {len(on_metal)} of {len(labels)} on the ring's Metal1; expected only {net!r}"))
    return items


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m odeline.checks.ring GDS NET", file=sys.stderr)
        return 2
    try:
        items = check_ring(argv[0], argv[1])
    except (RingError, tech.KitError) as error:
        print(f"FAIL ring: {error}")
        return 1
    for name, passed, words in items:
        print(f"{'pass' if passed else 'FAIL'} {name}: {words}")
    failed = [name for name, passed, _ in items if not passed]
    print(f"ring check: {len(items) - len(failed)} of {len(items)} items passed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
