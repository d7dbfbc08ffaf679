"""Kit facts are read from the kit's files; a missing, garbled or unknown kit fails."""
import json

import pytest

from odeline import tech


def test_known_rule_gate_length():
    assert tech.rule_um("Gat.a") == pytest.approx(0.13)


def test_known_layers():
    assert tech.layer("Activ") == (1, 0)
    assert tech.layer("GatPoly") == (5, 0)
    assert tech.layer("Metal1.text") == (8, 25)


def test_unknown_rule_and_layer_fail():
    with pytest.raises(tech.KitError):
        tech.rule_um("Gat.zz")
    with pytest.raises(tech.KitError):
        tech.layer("NoSuchLayer")


def test_unknown_kit_fails():
    with pytest.raises(tech.KitError, match="nokit"):
        tech.kit_root("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.KitError, match="PDK_ROOT"):
        tech.kit_root()


def test_missing_rule_file_fails(tmp_path):
    with pytest.raises(tech.KitError, match="does not exist"):
        tech.read_rules(tmp_path / "absent.json")


def test_garbled_rule_file_fails(tmp_path):
    bad = tmp_path / "rules.json"
    bad.write_text("{ not json")
    with pytest.raises(tech.KitError, match="garbled"):
        tech.read_rules(bad)
    bad.write_text(json.dumps({"other": {}}))
    with pytest.raises(tech.KitError, match="garbled"):
        tech.read_rules(bad)


def test_garbled_layer_file_fails(tmp_path):
    bad = tmp_path / "layers.lyp"
    bad.write_text("<layer-properties><properties><name>Activ.drawing</name></properties></layer-properties>")
    with pytest.raises(tech.KitError, match="garbled"):
        tech.read_layers(bad)
    with pytest.raises(tech.KitError, match="does not exist"):
        tech.read_layers(tmp_path / "absent.lyp")


def test_rule_that_is_not_a_number_fails(tmp_path, monkeypatch):
    table = tmp_path / "rules.json"
    table.write_text(json.dumps({"drc_rules": {"Gat_a": "thin"}}))
    monkeypatch.setattr(tech, "rules", lambda kit=tech.KIT_NAME: tech.read_rules(table))
    with pytest.raises(tech.KitError, match="not a number"):
        tech.rule_um("Gat.a")
