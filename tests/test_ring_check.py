"""Guard ring connectivity check"""
import klayout.db as db
import pytest

from odeline import tech
from odeline.checks import ring as ring_check
from odeline.layout import geom
from odeline.primitives.guard_ring import guard_ring

RING_W_UM = 0.36


def _write(tmp_path, label_text="VSS", cut_side=False, drop_psd=False, extra_label=None):
    layout = geom.new_layout()
    cell = guard_ring(layout, 0.0, 0.0, 10.0, 4.0, RING_W_UM, label_text)
    if cut_side:  # open the ring: a 1 um gap in the right side on Activ and Metal1
        gap = db.Region(db.Box(geom.to_dbu(9.9), geom.to_dbu(1.5), geom.to_dbu(10.5), geom.to_dbu(2.5)))
        for name in ("Activ", "Metal1", "Cont", "pSD"):
            index = geom.layer_index(layout, name)
            kept = db.Region(cell.shapes(index)) - gap
            cell.shapes(index).clear()
            cell.shapes(index).insert(kept)
    if drop_psd:
        cell.shapes(geom.layer_index(layout, "pSD")).clear()
    if extra_label:
        geom.label(cell, "Metal1.text", extra_label, 5.0, -RING_W_UM / 2)
    path = tmp_path / "ring.gds"
    cell.write(str(path))
    return path


def _failed(items):
    return sorted(name for name, passed, _ in items if not passed)


def test_drawn_ring_passes(tmp_path):
    assert _failed(ring_check.check_ring(_write(tmp_path), "VSS")) == []


def test_open_ring_fails(tmp_path):
    assert _failed(ring_check.check_ring(_write(tmp_path, cut_side=True), "VSS")) == ["activ_closed", "metal1_closed"]


def test_ring_without_psd_fails(tmp_path):
    assert _failed(ring_check.check_ring(_write(tmp_path, drop_psd=True), "VSS")) == ["psd_covers_activ"]


def test_wrong_missing_or_second_label_fails(tmp_path):
    assert _failed(ring_check.check_ring(_write(tmp_path), "GND")) == ["one_label"]
    assert _failed(ring_check.check_ring(_write(tmp_path, label_text=None), "VSS")) == ["one_label"]
    assert _failed(ring_check.check_ring(_write(tmp_path, extra_label="VDD"), "VSS")) == ["one_label"]


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(ring_check.RingError, match="does not exist"):
        ring_check.check_ring(tmp_path / "absent.gds", "VSS")
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"this is no gds stream")
    with pytest.raises(ring_check.RingError, match="not a readable GDS"):
        ring_check.check_ring(bad, "VSS")


def test_command_exits_nonzero_on_failure(tmp_path, capsys):
    assert ring_check.main([str(_write(tmp_path, cut_side=True)), "VSS"]) == 1
    assert ring_check.main([str(tmp_path / "absent.gds"), "VSS"]) == 1
    assert ring_check.main([str(_write(tmp_path)), "VSS"]) == 0


def test_ring_too_narrow_for_a_contact_fails():
    narrow_um = tech.rule_um("Cnt.a") + 2 * tech.rule_um("Cnt.c") - 0.01
    with pytest.raises(ValueError, match="holds no contact"):
        guard_ring(geom.new_layout(), 0.0, 0.0, 10.0, 4.0, narrow_um, "VSS")
