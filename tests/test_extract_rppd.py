"""Own extraction of the rppd cells"""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from odeline import library, spice, tech
from odeline.extract import cell_netlist
from odeline.layout import geom

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "netlist"
CELL = "rppd_w6_l3p2"
# hold the extracted cell's R at the typical corner to the schematic's
R_TOLERANCE = 0.02
MATCH_UM = cell_netlist.MATCH_UM
CURRENT_A = 1e-3
RESISTOR = re.compile(r"^XR\d+ (\S+) (\S+) (\S+) rppd w=(\S+)e-6 l=(\S+)e-6 m=1 b=0 postsim=1$", re.M)


def schematic(name):
    path = NETLISTS / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"schematic {path} does not exist: run make setup netlists first")
    return path


def write_gds(folder, name, drop=()):
    """The library cell as GDS in folder, without the layers in drop."""
    layout, top = library.build_rppd(name)
    for layer in drop:
        top.shapes(layout.find_layer(*tech.layer(layer))).clear()
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def run(gds, schematic_path, out):
    result = subprocess.run([sys.executable, "-m", "odeline.extract", str(gds), str(schematic_path), str(out)],
                            capture_output=True, text=True, timeout=120)
    print(f"extract {Path(gds).name}: exit {result.returncode}; stderr: {result.stderr.strip()[:300]}")
    return result


def total_r_ohm(name, subckt_text):
    """R between PLUS and MINUS of a subckt at the typical res corner, driven by 1 mA in ngspice."""
    deck = "\n".join([
        f"* total R of {name}", ".lib cornerRES.lib res_typ", ".global sub!", "vsub sub! 0 0", subckt_text,
        f"i1 0 plus dc {CURRENT_A}", f"x1 plus 0 {name}",
        ".control", "set num_threads=1", "op", "print v(plus)", ".endc", ".end", ""])
    log, _ = spice.run(deck, kit="ihp-sg13g2")
    found = re.search(r"^v\(plus\)\s*=\s*(\S+)", log, re.M)
    assert found, f"ngspice printed no v(plus) for {name}"
    return float(found.group(1)) / CURRENT_A


@pytest.mark.parametrize("name", list(library.RPPD_CELLS))
def test_rppd_cell_is_one_device_at_its_drawn_size_and_r(tmp_path, name):
    w_um, l_um, _ = library.RPPD_CELLS[name]
    out = tmp_path / f"{name}.spice"
    result = run(write_gds(tmp_path, name), schematic(name), out)
    assert result.returncode == 0 and "warning" not in result.stderr
    text = out.read_text()
    devices = RESISTOR.findall(text)
    print(f"{name}: {len(devices)} rppd, {devices}")
    assert len(devices) == 1
    plus, minus, bulk, w_text, l_text = devices[0]
    assert float(w_text) == pytest.approx(w_um, abs=1e-9) and float(l_text) == pytest.approx(l_um, abs=1e-9)
    assert bulk == "sub!" and plus.startswith("PLUS") and minus.startswith("MINUS")
    drawn_ohm = total_r_ohm(name, text)
    schematic_ohm = total_r_ohm(name, schematic(name).read_text())
    print(f"{name}: extracted {drawn_ohm:.3f} ohm, schematic {schematic_ohm:.3f} ohm "
          f"({100 * (drawn_ohm / schematic_ohm - 1):+.2f} %)")
    assert abs(drawn_ohm / schematic_ohm - 1) <= R_TOLERANCE


@pytest.mark.parametrize("layer, message", [
    ("PolyRes", "EXTBlock at .* holds no PolyRes"), ("EXTBlock", "PolyRes at .* lies outside EXTBlock"),
    ("SalBlock", "PolyRes at .* lies outside SalBlock"), ("pSD", "PolyRes at .* lies outside pSD")])
def test_body_without_a_marker_fails(layer, message):
    layout, top = library.build_rppd(CELL)
    top.shapes(layout.find_layer(*tech.layer(layer))).clear()
    with pytest.raises(cell_netlist.ExtractError, match=message) as error:
        cell_netlist.Extraction(layout, top, ["PLUS", "MINUS"]).run()
    print(f"without {layer}: {error.value}")


def test_body_without_its_polyres_stops_the_command(tmp_path):
    out = tmp_path / "out.spice"
    result = run(write_gds(tmp_path, CELL, drop=("PolyRes",)), schematic(CELL), out)
    assert result.returncode != 0
    assert "holds no PolyRes" in result.stderr
    assert not out.exists()


def test_body_under_nsd_fails():
    layout, top = library.build_rppd(CELL)
    top.shapes(geom.layer_index(layout, "nSD")).insert(top.bbox())
    with pytest.raises(cell_netlist.ExtractError, match="rhigh"):
        cell_netlist.Extraction(layout, top, ["PLUS", "MINUS"]).run()


def test_body_with_one_head_fails():
    layout, top = library.build_rppd(CELL)
    poly = top.shapes(layout.find_layer(*tech.layer("GatPoly")))
    poly.erase(next(shape for shape in poly.each() if shape.bbox().left >= 0))
    with pytest.raises(cell_netlist.ExtractError, match="heads on 1 of its sides"):
        cell_netlist.Extraction(layout, top, ["PLUS", "MINUS"]).run()


def _matches(tmp_path, l_offset_um):
    """stderr of the extraction against the schematic with its l moved by l_offset_um."""
    _, l_um, _ = library.RPPD_CELLS[CELL]
    text = schematic(CELL).read_text()
    moved = tmp_path / "moved.spice"
    moved.write_text(text.replace(f"l={l_um:g}e-6", f"l={l_um + l_offset_um:.6g}e-6"))
    assert moved.read_text() != text
    result = run(write_gds(tmp_path, CELL), moved, tmp_path / "out.spice")
    assert result.returncode == 0
    return result.stderr


def test_schematic_l_just_inside_the_match_tolerance_matches(tmp_path):
    assert "matches no device" not in _matches(tmp_path, MATCH_UM / 2)


def test_schematic_l_just_past_the_match_tolerance_warns(tmp_path):
    assert "matches no device" in _matches(tmp_path, 2 * MATCH_UM)
