"""xschem netlists of the cells"""
import tomllib
from pathlib import Path

import pytest

from odeline.netlist import rfmode_missing, subckt

REPO = Path(__file__).resolve().parents[1]
CONFIG = REPO / "signoff" / "primitives.toml"


def _config():
    with CONFIG.open("rb") as f:
        return tomllib.load(f)


def _cells_with_schematic():
    return [c for c in _config()["cell"] if (REPO / "schematics" / f"{c['name']}.sch").is_file()]


CELLS = _cells_with_schematic()
# with no cell to hold, each test below runs once on None and fails, rather than being skipped
PARAMS = [pytest.param(c, id=c["name"]) for c in CELLS] or [pytest.param(None, id="no_cell")]


# fail on a missing or stale netlist: `make netlists` builds them, none is committed
def _netlist_text(name):
    template = _config()["library"]["schematic"]
    path = REPO / template.format(cell=name)
    schematic = REPO / "schematics" / f"{name}.sch"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(REPO)} is missing: run `make netlists`")
    if path.stat().st_mtime < schematic.stat().st_mtime:
        pytest.fail(f"{path.relative_to(REPO)} is older than {schematic.relative_to(REPO)}: run `make netlists`")
    return path.read_text()


def _require(cell):
    if cell is None:
        pytest.fail(f"no cell of {CONFIG.relative_to(REPO)} has a schematic in schematics/")


@pytest.mark.parametrize("cell", PARAMS)
def test_subckt_ports_as_configured(cell):
    _require(cell)
    sub = subckt(_netlist_text(cell["name"]))
    assert sub.name == cell["name"]
    assert sub.ports == cell["ports"].split(), (
        f"{cell['name']}: netlist ports {sub.ports}, signoff/primitives.toml states {cell['ports'].split()}")


@pytest.mark.parametrize("cell", PARAMS)
def test_gain_devices_carry_rfmode(cell):
    _require(cell)
    missing = rfmode_missing(_netlist_text(cell["name"]))
    assert missing == [], f"{cell['name']}: sg13_lv_nmos without rfmode=1: {', '.join(missing)}"
