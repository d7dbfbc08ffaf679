"""Own extraction: sections, coupling, refusals, digest and ngspice runs"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from odeline import library, spice, tech
from odeline.extract import cell_netlist
from odeline.layout import geom

CASES = Path(__file__).parent / "cases"
MOS_CELL = "nmos_f2_w1p25_l0p13_m1"
SCHEMATIC = CASES / "extract_nmos_f2.spice"
DUMMIES_ONLY = CASES / "extract_nmos_f2_dummies_only.spice"
WIRES = CASES / "extract_wires.spice"
GARBLED = CASES / "extract_garbled.spice"
STEP_UM = 0.01


def _mos_gds(folder):
    layout, top = library.build_mos(MOS_CELL)
    path = Path(folder) / f"{MOS_CELL}.gds"
    layout.write(str(path))
    return path


def _run(*arguments, env=None):
    result = subprocess.run([sys.executable, "-m", "odeline.extract", *map(str, arguments)], capture_output=True,
                            text=True, env=env, timeout=120)
    print(f"exit {result.returncode}; stderr: {result.stderr.strip()[:300]}")
    return result


def _wires_cell(gap_um, length_um=10.0, width_um=0.5):
    """Two parallel Metal1 wires gap_um apart, labelled A and B."""
    layout = geom.new_layout()
    cell = layout.create_cell("wires")
    geom.box(cell, "Metal1", 0, 0, length_um, width_um)
    geom.box(cell, "Metal1", 0, width_um + gap_um, length_um, 2 * width_um + gap_um)
    geom.label(cell, "Metal1.text", "A", length_um / 2, width_um / 2)
    geom.label(cell, "Metal1.text", "B", length_um / 2, 1.5 * width_um + gap_um)
    return layout, cell


def _coupling_f(gap_um):
    layout, cell = _wires_cell(gap_um)
    extraction = cell_netlist.Extraction(layout, cell, ["A", "B"]).run()
    nets = {node: piece.net for layer in extraction.pieces.values() for piece in layer for node in [piece.node]}
    return sum(value for (one, other), value in extraction.capacitors.items()
               if {nets.get(one), nets.get(other)} == {"A", "B"})


def test_section_just_past_the_limit_is_split():
    length_um = cell_netlist.MAX_SECTION_UM + STEP_UM
    pieces = cell_netlist.sections(db.Region(db.Box(0, 0, geom.to_dbu(length_um), 500)))
    print(f"{length_um} um wire: {len(pieces)} sections")
    assert len(pieces) == 2
    assert all(piece.bbox().width() * tech.DBU_UM <= cell_netlist.MAX_SECTION_UM for piece in pieces)


def test_section_just_under_the_limit_is_whole():
    length_um = cell_netlist.MAX_SECTION_UM - STEP_UM
    pieces = cell_netlist.sections(db.Region(db.Box(0, 0, 500, geom.to_dbu(length_um))))
    print(f"{length_um} um wire: {len(pieces)} sections")
    assert len(pieces) == 1


def test_wire_just_outside_the_coupling_reach_gets_none():
    value_f = _coupling_f(cell_netlist.COUPLING_REACH_UM + STEP_UM)
    print(f"coupling just outside the reach: {value_f:.3g} F")
    assert value_f == 0


def test_wire_just_inside_the_coupling_reach_couples():
    value_f = _coupling_f(cell_netlist.COUPLING_REACH_UM - STEP_UM)
    print(f"coupling just inside the reach: {value_f:.3g} F")
    assert value_f > 0


def test_missing_layer_is_named(tmp_path):
    kit = tmp_path / "ihp-sg13g2"
    real = tech.kit_root()
    for relative in ("libs.tech/klayout/tech/sg13g2.lyp", "libs.tech/parasitics/itf/sg13g2_typ.itf"):
        (kit / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(real / relative, kit / relative)
    lyp = kit / "libs.tech/klayout/tech/sg13g2.lyp"
    text = lyp.read_text()
    lyp.write_text(re.sub(r"<properties>(?:(?!</properties>).)*<name>Metal3\.drawing</name>.*?</properties>", "",
                          text, flags=re.S))
    gds = _mos_gds(tmp_path)
    result = _run(gds, SCHEMATIC, tmp_path / "out.spice", env={**os.environ, "PDK_ROOT": str(tmp_path)})
    assert result.returncode != 0
    assert "Metal3" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    result = _run(gds, SCHEMATIC, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "not a readable GDS" in result.stderr


def test_missing_gds_fails(tmp_path):
    result = _run(tmp_path / "absent.gds", SCHEMATIC, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "does not exist" in result.stderr


def test_garbled_schematic_fails(tmp_path):
    result = _run(_mos_gds(tmp_path), GARBLED, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "garbled" in result.stderr


def test_device_not_in_the_schematic_is_named_and_written(tmp_path):
    out = tmp_path / "out.spice"
    result = _run(_mos_gds(tmp_path), DUMMIES_ONLY, out)
    assert result.returncode == 0
    assert "matches no device of the schematic" in result.stderr
    assert len([line for line in out.read_text().splitlines() if line.startswith("XM")]) == 4


def test_digest_changes_with_the_gds_and_holds_at_most_15_digits(tmp_path):
    gds = _mos_gds(tmp_path)
    first = cell_netlist.digest(gds, SCHEMATIC)
    layout = db.Layout()
    layout.read(str(gds))
    geom.box(layout.top_cells()[0], "Metal1", 0, -5, 1, -4)
    layout.write(str(gds))
    second = cell_netlist.digest(gds, SCHEMATIC)
    print(f"digests {first} and {second}")
    assert first != second
    assert all(0 <= value < 10 ** 15 for value in (first, second))


def test_extraction_runs_in_ngspice_and_every_mos_has_pre_layout_0(tmp_path):
    out = tmp_path / "out.spice"
    assert _run(_mos_gds(tmp_path), SCHEMATIC, out).returncode == 0
    text = out.read_text()
    assert re.search(r"^\.param extract_digest=\d{1,15}$", text, re.M)
    mos_lines = [line for line in text.splitlines() if line.startswith("XM")]
    print(f"{len(mos_lines)} MOS lines")
    assert len(mos_lines) == 4
    assert all(" pre_layout=0" in line for line in mos_lines)
    deck = (f"* extracted cell at an operating point\n.lib cornerMOSlv.lib mos_tt\n{text}"
            f"VD d 0 DC 1.2\nVG g 0 DC 0.8\nX1 d g 0 0 {MOS_CELL}\n"
            ".control\nop\nprint i(VD)\n.endc\n.end\n")
    log, _ = spice.run(deck, kit="ihp-sg13g2")
    current = re.search(r"i\(vd\)\s*=\s*(\S+)", log, re.I)
    print(f"drain current {current.group(1) if current else 'none'}")
    assert current and float(current.group(1)) < 0


def _fringe_cell(gap_um, beside_layer="Metal1", length_um=10.0):
    """A Metal2 wire A and, gap_um beside its edge, a wire B on beside_layer."""
    layout = geom.new_layout()
    cell = layout.create_cell("fringe")
    geom.box(cell, "Metal2", 0, 0, length_um, 1.0)
    geom.box(cell, beside_layer, 0, 1.0 + gap_um, length_um, 3.0 + gap_um)
    geom.label(cell, "Metal2.text", "A", length_um / 2, 0.5)
    geom.label(cell, f"{beside_layer}.text", "B", length_um / 2, 2.0 + gap_um)
    return layout, cell


def _between_f(layout, cell, ports, one, other):
    extraction = cell_netlist.Extraction(layout, cell, ports).run()
    nets = {piece.node: piece.net for layer in extraction.pieces.values() for piece in layer}
    return sum(value for (a, b), value in extraction.capacitors.items() if {nets.get(a), nets.get(b)} == {one, other})


def test_lower_wire_just_inside_the_fringe_bands_takes_fringe():
    gap_um = cell_netlist.FRINGE_BANDS_UM[-1] - 0.05
    value_f = _between_f(*_fringe_cell(gap_um), ["A", "B"], "A", "B")
    print(f"fringe to a Metal1 wire {gap_um} um beside: {value_f:.3g} F")
    assert value_f > 0


def test_lower_wire_just_past_the_fringe_bands_takes_none():
    gap_um = cell_netlist.FRINGE_BANDS_UM[-1] + 0.05
    value_f = _between_f(*_fringe_cell(gap_um), ["A", "B"], "A", "B")
    print(f"fringe to a Metal1 wire {gap_um} um beside: {value_f:.3g} F")
    assert value_f == 0


def test_nearer_lower_wire_takes_more_fringe():
    near_f = _between_f(*_fringe_cell(0.3), ["A", "B"], "A", "B")
    far_f = _between_f(*_fringe_cell(1.2), ["A", "B"], "A", "B")
    print(f"fringe at 0.3 um {near_f:.3g} F, at 1.2 um {far_f:.3g} F")
    assert near_f > far_f > 0


def test_lone_line_fringe_all_goes_to_the_substrate():
    layout = geom.new_layout()
    cell = layout.create_cell("lone")
    geom.box(cell, "Metal2", 0, 0, 10.0, 1.0)
    geom.label(cell, "Metal2.text", "A", 5.0, 0.5)
    extraction = cell_netlist.Extraction(layout, cell, ["A"]).run()
    total_f = sum(extraction.capacitors.values())
    conductors, dielectrics = extraction.conductors, extraction.dielectrics
    h_um, er = cell_netlist.stack.gap(conductors, dielectrics, None, "Metal2")
    t_um = conductors["Metal2"]["t_um"]
    expected_f = (cell_netlist.EPS0_F_PER_UM * er * 10.0 / h_um
                  + cell_netlist.fringe_f_per_um(er, t_um, h_um) * 22.0)
    print(f"lone Metal2 line: {total_f:.4g} F, plate and fringe {expected_f:.4g} F")
    assert abs(total_f / expected_f - 1) < 1e-6


def test_two_port_net_without_device_gets_r_and_c():
    layout = geom.new_layout()
    cell = layout.create_cell("line")
    geom.box(cell, "Metal2", 0, 0, 50.0, 1.0)
    geom.label(cell, "Metal2.text", "A", 0.5, 0.5)
    geom.label(cell, "Metal2.text", "B", 49.5, 0.5)
    extraction = cell_netlist.Extraction(layout, cell, ["A", "B"]).run()
    print(f"ports {sorted(extraction.port_nodes)}, {len(extraction.resistors)} R, {len(extraction.capacitors)} C")
    assert set(extraction.port_nodes) == {"A", "B"}
    assert all("," not in node for pair in extraction.capacitors for node in pair)
    assert len(extraction.resistors) >= 2 and extraction.capacitors


def test_gate_poly_over_the_channel_carries_no_r(tmp_path):
    layout, top = library.build_mos(MOS_CELL)
    extraction = cell_netlist.Extraction(layout, top, ["D", "G", "S", "B"]).run()
    channel = {piece.node for piece in extraction.pieces["GatPoly"] if piece.channel}
    field = {piece.node: piece for piece in extraction.pieces["GatPoly"] if not piece.channel}
    across = [r_ohm for one, other, r_ohm in extraction.resistors if one in channel and other in channel]
    into = [(one if one in field else other, r_ohm) for one, other, r_ohm in extraction.resistors
            if (one in channel) != (other in channel) and (one in field or other in field)]
    print(f"{len(channel)} channel sections, {len(across)} R between them, {len(into)} R into the field poly")
    assert channel and into
    assert all(r_ohm == 0 for r_ohm in across)
    # hold only the field section's own half: from its centre to the channel's edge
    rpsq_ohm = extraction.conductors["GatPoly"]["rpsq_ohm"]
    for node, r_ohm in into:
        box = field[node].box
        longest_ohm = rpsq_ohm * max(box.width(), box.height()) / min(box.width(), box.height())
        assert 0 < r_ohm <= longest_ohm


def test_neighbour_on_the_same_layer_shadows_a_lower_wire():
    layout, cell = _fringe_cell(1.5)
    alone_f = _between_f(layout, cell, ["A", "B"], "A", "B")
    geom.box(cell, "Metal2", 0, 1.3, 10.0, 1.6)
    geom.label(cell, "Metal2.text", "C", 5.0, 1.45)
    shadowed_f = _between_f(layout, cell, ["A", "B", "C"], "A", "B")
    to_neighbour_f = _between_f(layout, cell, ["A", "B", "C"], "A", "C")
    print(f"fringe to Metal1 1.5 um beside: alone {alone_f:.3g} F, behind a Metal2 neighbour {shadowed_f:.3g} F, "
          f"to the neighbour {to_neighbour_f:.3g} F")
    assert 0 <= shadowed_f < alone_f
    assert to_neighbour_f > 0
