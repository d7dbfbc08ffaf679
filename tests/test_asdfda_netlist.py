"""The block's xschem netlist"""
import re
import tomllib
from pathlib import Path

import pytest

from odeline import library
from odeline.netlist import devices, rfmode_missing, subckt

REPO = Path(__file__).resolve().parents[1]
CONFIG = REPO / "signoff" / "asdfda.toml"
NETLIST = REPO / "build" / "netlist" / "asdfda.spice"
INNER_NETS = ("ASL", "ASR", "DFG_L", "DFG_R", "DFD_L", "DFD_R")


def _text():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(REPO)} is missing: run `make netlists`")
    return NETLIST.read_text()


def _block(text):
    """The asdfda subcircuit alone, out of the netlist that also holds its cells."""
    found = re.search(r"(?ims)^\.subckt asdfda\b.*?^\.ends\b", text)
    if not found:
        pytest.fail(f"{NETLIST.relative_to(REPO)} holds no .subckt asdfda")
    return found.group(0)


def test_ports_in_the_configured_order():
    with CONFIG.open("rb") as f:
        ports = next(cell for cell in tomllib.load(f)["cell"] if cell["name"] == "asdfda")["ports"].split()
    block = subckt(_block(_text()))
    print(f"asdfda netlist: ports {block.ports}")
    assert block.name == "asdfda" and block.ports == ports == ["IN", "OUT", "VDD", "VSS", "IBIAS_AS", "IBIAS_DF"]


def test_every_gain_device_carries_rfmode():
    # hold every MOS of every cell the block uses, as netlisted with it
    assert rfmode_missing(_text()) == []


def test_block_holds_only_library_cells():
    cells = set(library.all_cells())
    found = devices(_block(_text()))
    print(f"asdfda netlist: {len(found)} instances")
    assert found and all(device.name.lower().startswith("x") for device in found)
    assert {device.model for device in found} <= cells


def test_inner_nets_are_labelled():
    nodes = {node for device in devices(_block(_text())) for node in device.nodes}
    assert set(INNER_NETS) <= nodes
