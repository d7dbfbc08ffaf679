"""Own extraction of a block that places spirals beside other devices"""
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
from extract_cases import load_block

from odeline import library, spice, tech
from odeline.extract import block_layout, cell_netlist, lines

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCHEMATIC = CASES / "extract_block.spice"
BLOCK = load_block()
INDUCTOR_LIBRARY = ROOT / "models" / "inductor2.lib"
START_HZ, STOP_HZ, POINTS = 1e9, 10e9, 3
# hold the extracted block's transfer to the schematic's: its wires' own R, L and C move it a little
TRANSFER_TOLERANCE = 0.05
LOAD_OHM = 50


def run(gds, out, schematic=SCHEMATIC):
    result = subprocess.run([sys.executable, "-m", "odeline.extract", str(gds), str(schematic), str(out)],
                            capture_output=True, text=True, timeout=120)
    print(f"extract {Path(gds).name}: exit {result.returncode}; stderr: {result.stderr.strip()[:400]}")
    return result


def subckt_lines(text, name):
    """The lines of .subckt name up to its .ends, both left out."""
    found = re.search(rf"(?ms)^\.subckt {name} .*?\n(.*?)^\.ends", text)
    assert found, f"no .subckt {name}"
    return found.group(1).splitlines()


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    """(netlist path, stderr) of the block extracted once."""
    folder = tmp_path_factory.mktemp("block")
    out = folder / f"{BLOCK.NAME}.spice"
    result = run(BLOCK.write(folder), out)
    assert result.returncode == 0
    return out, result.stderr


def test_block_is_written_with_its_ports_and_devices(block):
    out, stderr = block
    text = out.read_text()
    assert "warning" not in stderr
    assert f".subckt {BLOCK.NAME} {' '.join(BLOCK.PORTS)}" in text
    body = subckt_lines(text, BLOCK.NAME)
    caps = [line for line in body if line.startswith("XC")]
    resistors = [line for line in body if line.startswith("XR")]
    spirals = [line for line in body if line.startswith("XL")]
    print(f"block: {len(caps)} cmim, {len(resistors)} rppd, {len(spirals)} spiral instances")
    assert len(caps) == 1 and caps[0].endswith("cap_cmim w=18.2e-6 l=18.2e-6")
    assert len(resistors) == 1 and resistors[0].split()[3:] == [
        "sub!", "rppd", "w=6e-6", "l=3.2e-6", "m=1", "b=0", "postsim=1"]
    assert spirals == [f"XL0 XL0_LA XL0_LB substrate {BLOCK.SPIRAL}"]
    assert text.count(f".subckt {BLOCK.SPIRAL} LA LB SUB") == 1


def test_block_devices_sit_on_the_schematic_nets():
    layout, top = BLOCK.draw()
    spirals = block_layout.spiral_instances(top)
    subckt, devices, _ = cell_netlist.read_schematic(SCHEMATIC, {BLOCK.SPIRAL})
    extraction = cell_netlist.extract_block(top, spirals, subckt, devices, False)
    found = {device.model: device.nets for device in extraction.devices}
    leads = tuple(extraction.terminal_nets[f"XL0_{pin}"] for pin in block_layout.PINS)
    print(f"block: devices on {found}, spiral leads on {leads}")
    assert subckt.ports == list(BLOCK.PORTS)
    assert found == {"cap_cmim": ("B", "C"), "rppd": ("C", "D")}
    assert leads == ("A", "B")


def test_spiral_subckt_is_its_standalone_extraction(block, tmp_path):
    layout, top = library.builders()[BLOCK.SPIRAL](BLOCK.SPIRAL)
    gds = tmp_path / f"{BLOCK.SPIRAL}.gds"
    layout.write(str(gds))
    schematic = tmp_path / f"{BLOCK.SPIRAL}.spice"
    schematic.write_text(re.search(rf"(?ms)^\.subckt {BLOCK.SPIRAL} .*?^\.ends\n", SCHEMATIC.read_text()).group(0))
    out = tmp_path / "alone.spice"
    assert run(gds, out, schematic).returncode == 0
    alone = [line for line in subckt_lines(out.read_text(), BLOCK.SPIRAL) if not line.startswith(".param")]
    placed = subckt_lines(block[0].read_text(), BLOCK.SPIRAL)
    print(f"spiral: {len(placed)} lines in the block, {len(alone)} alone")
    assert placed == alone


def test_lines_file_lists_the_block_wires_only(block):
    out, _ = block
    digest_value, values = lines.read_lines(lines.lines_path(out))
    text = out.read_text()
    names = {line.split()[0] for line in subckt_lines(text, BLOCK.NAME) if line.startswith("R")}
    print(f"lines: {len(values)} sections, {len(names)} R in the block")
    assert values and set(values) <= names
    assert lines.digest_cards(text) == {BLOCK.NAME: digest_value}


def schematic_subckts():
    """The block's schematic with every subckt renamed, to sit beside the extraction in one deck."""
    text = SCHEMATIC.read_text()
    for name in (BLOCK.NAME, BLOCK.SPIRAL, BLOCK.CMIM, BLOCK.RPPD):
        text = re.sub(rf"\b{name}\b", f"schematic_{name}", text)
    return text


def test_block_runs_in_ngspice_as_its_schematic(block):
    out, _ = block
    split, log = lines.split(out.read_text(), out.parent)
    print(f"split: {log}")
    deck = "\n".join([
        "* extracted block against its schematic", f".include {INDUCTOR_LIBRARY}", ".lib cornerRES.lib res_typ",
        ".lib cornerCAP.lib cap_typ", ".global sub!", "vsub sub! 0 0", split, schematic_subckts(),
        "va a 0 dc 0 ac 1", f"x1 a b c d {BLOCK.NAME}", f"rd d 0 {LOAD_OHM}",
        "vs s 0 dc 0 ac 1", f"x2 s t u w schematic_{BLOCK.NAME}", f"rw w 0 {LOAD_OHM}",
        ".control", "set num_threads=1", f"ac lin {POINTS} {START_HZ:g} {STOP_HZ:g}", "print vm(d) vm(w)",
        ".endc", ".end", ""])
    log_text, _ = spice.run(deck, kit="ihp-sg13g2")
    rows = re.findall(r"^\d+\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log_text, re.M)
    assert len(rows) == POINTS, f"ngspice printed {len(rows)} rows, not {POINTS}"
    for f_hz, drawn, wanted in rows:
        print(f"ngspice: |v(load)| at {float(f_hz) / 1e9:g} GHz extracted {float(drawn):.4f}, schematic "
              f"{float(wanted):.4f}")
        assert abs(float(drawn) / float(wanted) - 1) <= TRANSFER_TOLERANCE


def test_open_wire_between_two_devices_warns(tmp_path):
    out = tmp_path / "out.spice"
    result = run(BLOCK.write(tmp_path, open_wire=True), out)
    assert result.returncode == 0
    assert "reaches only the rppd" in result.stderr and "an open?" in result.stderr
    assert "rppd at" in result.stderr and "matches no device of the schematic" in result.stderr


def test_spiral_lead_joined_to_nothing_fails(tmp_path):
    out = tmp_path / "out.spice"
    result = run(BLOCK.write(tmp_path, la_wire=False), out)
    assert result.returncode != 0
    assert f"lead LA of spiral XL0 ({BLOCK.SPIRAL}) joins nothing" in result.stderr
    assert not out.exists()


def test_block_wire_inside_a_spiral_marker_fails(tmp_path):
    out = tmp_path / "out.spice"
    result = run(BLOCK.write(tmp_path, into_marker=True), out)
    assert result.returncode != 0
    assert "lies inside the IND marker of XL0" in result.stderr
    assert not out.exists()


def test_spiral_without_its_lead_labels_fails(tmp_path):
    layout, top = BLOCK.draw()
    spiral = layout.cell(BLOCK.SPIRAL)
    for name in ("TopMetal1.text", "TopMetal2.text"):
        spiral.shapes(layout.layer(*tech.layer(name))).clear()
    gds = tmp_path / f"{BLOCK.NAME}.gds"
    layout.write(str(gds))
    out = tmp_path / "out.spice"
    result = run(gds, out)
    assert result.returncode != 0
    assert f"spiral cell {BLOCK.SPIRAL} has no label LA, LB" in result.stderr
    assert not out.exists()


def test_spirals_are_found_through_a_level_of_hierarchy():
    layout, top = BLOCK.draw()
    outer = layout.create_cell("outer")
    outer.insert(db.CellInstArray(top.cell_index(), db.Trans(db.Trans.M0, db.Vector(1000, 2000))))
    direct = block_layout.spiral_instances(top)
    nested = block_layout.spiral_instances(outer)
    moved = db.ICplxTrans(db.Trans(db.Trans.M0, db.Vector(1000, 2000)))
    print(f"spirals: {len(direct)} placed in the block, {len(nested)} one level down")
    assert len(direct) == len(nested) == 1
    assert {name: moved * point for name, (_, point) in direct[0].pins.items()} == {
        name: point for name, (_, point) in nested[0].pins.items()}
