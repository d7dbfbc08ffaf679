"""Block symmetry and guard ring check"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from odeline import tech
from odeline.checks import layout as layout_check
from odeline.layout import geom
from odeline.primitives.guard_ring import guard_ring

CASES = Path(__file__).parent / "cases" / "layout"
TOP = "asdfda"


def _load(name):
    """A case with its base case folded in: boxes, rings and exceptions added to the base's."""
    case = json.loads((CASES / f"{name}.json").read_text())
    if "base" not in case:
        return case
    merged = _load(case["base"])
    boxes = {layer: list(found) for layer, found in merged.get("boxes_um", {}).items()}
    for layer, found in case.get("boxes_um", {}).items():
        boxes.setdefault(layer, []).extend(found)
    merged["boxes_um"] = boxes
    for key in ("rings", "exceptions"):
        merged[key] = merged.get(key, []) + case.get(key, [])
    for key in ("expect_failed", "expect_words"):
        merged[key] = case.get(key, {} if key == "expect_words" else [])
    return merged


def _layer_index(layout, name):
    if "/" in name:
        number, datatype = name.split("/")
        return layout.layer(int(number), int(datatype))
    return geom.layer_index(layout, name)


def _draw_ring(layout, top, ring):
    x_um, y_um = ring.get("parent_at_um", (0.0, 0.0))
    cell = guard_ring(layout, *ring["inner_um"], ring["ring_w_um"], ring.get("label"))
    if "gap_um" in ring:
        index = geom.layer_index(layout, "Activ")
        gap = db.Region(db.Box(*(geom.to_dbu(value) for value in ring["gap_um"])))
        kept = db.Region(cell.shapes(index)) - gap
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)
    if "parent_at_um" in ring:
        holder = layout.create_cell("ring_holder")
        holder.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
        cell = holder
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(geom.to_dbu(x_um), geom.to_dbu(y_um))))


def _write(tmp_path, name, reverse=False):
    """Draw a case into a GDS; reverse draws its layers in the opposite order."""
    case = _load(name)
    layout = geom.new_layout()
    top = layout.create_cell(TOP)
    layers = list(case.get("boxes_um", {}).items())
    for layer, boxes in reversed(layers) if reverse else layers:
        index = _layer_index(layout, layer)
        for x1_um, y1_um, x2_um, y2_um in boxes:
            top.shapes(index).insert(db.Box(geom.to_dbu(x1_um), geom.to_dbu(y1_um), geom.to_dbu(x2_um), geom.to_dbu(y2_um)))
    for ring in case.get("rings", []):
        _draw_ring(layout, top, ring)
    for exception in case.get("exceptions", []):
        layout_check.add_exception(layout, top, exception["box_um"], exception["element"], exception["reason"])
    path = tmp_path / f"{name}{'_reversed' if reverse else ''}.gds"
    layout.write(str(path))
    return path, case


def _failed(items):
    return sorted(name for name, passed, _ in items if not passed)


@pytest.mark.parametrize("name", sorted(path.stem for path in CASES.glob("*.json")))
def test_case(tmp_path, name):
    path, case = _write(tmp_path, name)
    print(f"layout case {name}: {case['note']}")
    items = layout_check.check_layout(path)
    assert _failed(items) == sorted(case["expect_failed"])
    words = {item_name: item_words for item_name, _, item_words in items}
    for item_name, expected in case.get("expect_words", {}).items():
        for text in expected:
            assert text in words[item_name], f"{item_name}: {words[item_name]}"


def test_two_asymmetries_reported_in_either_order(tmp_path):
    reports = []
    for reverse in (False, True):
        path, case = _write(tmp_path, "two_layers_asymmetric", reverse)
        print(f"layout case two_layers_asymmetric, layers drawn {'in reverse' if reverse else 'in order'}")
        reports.append(layout_check.check_layout(path))
    assert reports[0] == reports[1]
    assert _failed(reports[0]) == case["expect_failed"]


def test_exceptions_are_printed(tmp_path, capsys):
    path, _ = _write(tmp_path, "exception_pair")
    assert layout_check.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "PASS exception PROBE: probe pad on one side; box (1.000, 2.600)-(2.000, 3.200) um; paired with PROBE_MIRROR" in out
    assert "PASS mirror Metal2.drawing" in out


def test_unreadable_inputs_fail_naming_the_file(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is no gds stream")
    absent = tmp_path / "absent.gds"
    for path, reason in ((absent, "does not exist"), (garbled, "not a readable GDS")):
        with pytest.raises(layout_check.LayoutError, match=reason):
            layout_check.check_layout(path)
        assert layout_check.main([str(path)]) == 1
        assert str(path) in capsys.readouterr().out


def test_bad_declarations_fail(tmp_path):
    # draw texts only
    texts = geom.new_layout()
    geom.label(texts.create_cell(TOP), "Metal1.text", "VSS", 0.0, 0.0)
    path = tmp_path / "only_texts.gds"
    texts.write(str(path))
    with pytest.raises(layout_check.LayoutError, match="holds no drawing layer"):
        layout_check.check_layout(path)
    # garble the exception text
    layout = geom.new_layout()
    top = layout.create_cell(TOP)
    geom.box(top, "Metal1", -1.0, 0.0, 1.0, 1.0)
    index = layout.layer(*layout_check.EXCEPTION_LAYER)
    top.shapes(index).insert(db.Box(-500, 0, 500, 1000))
    top.shapes(index).insert(db.Text("TAP bias tap", db.Trans(0, 500)))
    path = tmp_path / "bad_text.gds"
    layout.write(str(path))
    with pytest.raises(layout_check.LayoutError, match="is not 'ELEMENT: reason'"):
        layout_check.check_layout(path)
    # add a second top cell
    layout.create_cell("stray")
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))
    with pytest.raises(layout_check.LayoutError, match="2 top cells"):
        layout_check.check_layout(path)
    with pytest.raises(ValueError, match="without ':'"):
        layout_check.add_exception(layout, top, (-1.0, 0.0, 1.0, 1.0), "TAP: bias", "tap")


def test_exception_layer_unknown_to_the_kit():
    assert layout_check.EXCEPTION_LAYER not in tech.layers().values()
    # search the decks too: the DRC deck reads a few pairs the layer file leaves out, such as 11/0
    number, datatype = layout_check.EXCEPTION_LAYER
    read = re.compile(rf"\(\s*{number}\s*,\s*{datatype}\s*\)")
    for deck in ("drc", "lvs"):
        folder = tech.kit_root() / "libs.tech" / "klayout" / "tech" / deck
        files = [path for path in folder.rglob("*") if path.suffix in (".drc", ".lvs") and path.is_file()]
        print(f"exception layer {number}/{datatype} against {len(files)} {deck} deck files")
        assert files, f"no deck files under {folder}"
        assert not [path.name for path in files if read.search(path.read_text(errors="replace"))]


def test_command_line(tmp_path):
    good, _ = _write(tmp_path, "symmetric")
    bad, _ = _write(tmp_path, "gate_over_ring_edge")
    environment = dict(os.environ, PYTHONPATH=str(Path(__file__).parents[1]))
    for path, code in ((good, 0), (bad, 1)):
        print(f"python3 -m odeline.checks.layout {path.name}")
        run = subprocess.run([sys.executable, "-m", "odeline.checks.layout", str(path)],
                             capture_output=True, text=True, env=environment)
        assert run.returncode == code, run.stdout + run.stderr
        assert ("FAIL gates_in_rings" in run.stdout) == (code == 1)
