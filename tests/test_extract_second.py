"""The project's extractor against hand figures and Magic's"""
import csv
import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest
from extract_cases import load_line

from odeline import library
from odeline.extract import hand
from odeline.extract.rc_netlist import Parasitics

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MAGIC_FIGURES = CASES / "extract_magic_c.csv"
PAIR = "pair_nmos_f10_w1p25_l0p13_m3"
MOS = "nmos_f14_w1p25_l0p13_m3"
# hold the line within 25 %: a factor of 2 either way falls outside
LINE_TOLERANCE = 0.25
# hold each net's total C within 30 % of Magic's
TOTAL_TOLERANCE = 0.30
# Hold the gate-to-drain C within a factor of 1.5 of Magic's: a coupling term moves more between
# extractors than a total does (lateral fringe between layers, the coupling distance), and a
# factor of 2 either way still fails
GATE_DRAIN_FACTOR = 1.5
EXTRACT_TIMEOUT_S = 600


def read_figures(path):
    """{(cell, net, other_net or ''): F} from a table of Magic's C; a bad row fails."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"table {path} does not exist")
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.reader(rows)
    if next(reader, None) != ["cell", "net", "other_net", "c_ff"]:
        raise ValueError(f"table {path}: the header is not cell,net,other_net,c_ff")
    figures = {}
    for number, row in enumerate(reader, start=2):
        if len(row) != 4:
            raise ValueError(f"table {path}: row {number} has {len(row)} fields, not 4")
        cell, net, other, word = row
        try:
            value_ff = float(word)
        except ValueError:
            raise ValueError(f"table {path}: row {number}: cannot read {word!r}") from None
        if not (math.isfinite(value_ff) and value_ff > 0):
            raise ValueError(f"table {path}: row {number}: C of {word} fF")
        if (cell, net, other) in figures:
            raise ValueError(f"table {path}: row {number}: {cell} {net} {other} again")
        figures[(cell, net, other)] = value_ff * 1e-15
    return figures


def extract(gds, schematic, out):
    """Run the project's extractor; fail, never skip, while it is missing or fails."""
    if importlib.util.find_spec("odeline.extract.__main__") is None:
        pytest.fail("odeline.extract has no command yet (python3 -m odeline.extract CELL.gds SCHEMATIC.spice "
                    "OUT.spice): the extractor cannot be compared until it lands")
    if not Path(schematic).is_file():
        pytest.fail(f"schematic {schematic} does not exist: run make setup netlists first")
    print(f"second: extracting {Path(gds).name}")
    run = subprocess.run([sys.executable, "-m", "odeline.extract", str(gds), str(schematic), str(out)],
                         capture_output=True, text=True, timeout=EXTRACT_TIMEOUT_S, cwd=ROOT)
    if run.returncode != 0 or not Path(out).is_file():
        pytest.fail(f"python3 -m odeline.extract {gds} failed (exit {run.returncode}): {run.stderr[-2000:]}")
    return out


def extract_cell(name, folder):
    layout, top = library.builders()[name](name)
    gds = folder / f"{name}.gds"
    top.write(str(gds))
    return extract(gds, ROOT / "build" / "netlist" / f"{name}.spice", folder / f"{name}.extracted.spice")


def line_netlist(tmp_path):
    line = load_line()
    out = extract(line.write(tmp_path), CASES / "line_tm2_200x8.spice", tmp_path / "line.extracted.spice")
    found = Parasitics.read(out)
    assert found.ports == ["A", "B"]
    return line, found


def test_line_r_against_hand(tmp_path):
    line, found = line_netlist(tmp_path)
    r_ohm = found.r_between_ohm("A", "B")
    expected_ohm = hand.line_r_ohm(line.LAYER, line.port_spacing_um(), line.WIDTH_UM)
    print(f"second: line R {r_ohm:.4f} ohm, hand {expected_ohm:.4f} ohm")
    assert hand.within(r_ohm, expected_ohm, LINE_TOLERANCE)


def test_line_c_against_hand(tmp_path):
    line, found = line_netlist(tmp_path)
    c_f = found.c_ground_f()[found.net("A")]
    expected_f = hand.line_c_f(line.LAYER, line.LENGTH_UM, line.WIDTH_UM)
    print(f"second: line C {c_f * 1e15:.3f} fF, hand {expected_f * 1e15:.3f} fF")
    assert hand.within(c_f, expected_f, LINE_TOLERANCE)


def test_pair_totals_against_magic(tmp_path):
    magic = read_figures(MAGIC_FIGURES)
    found = Parasitics.read(extract_cell(PAIR, tmp_path), substrate_net="B")
    totals = found.c_total_f()
    misses = []
    for net in found.ports:
        expected_f = magic[(PAIR, net, "")]
        print(f"second: {PAIR} {net} total {totals[net] * 1e15:.3f} fF, Magic {expected_f * 1e15:.3f} fF")
        if not hand.within(totals[net], expected_f, TOTAL_TOLERANCE):
            misses.append(net)
    assert not misses, f"total C off Magic's by more than {TOTAL_TOLERANCE:.0%}: {' '.join(misses)}"


def test_mos_gate_drain_against_magic(tmp_path):
    expected_f = read_figures(MAGIC_FIGURES)[(MOS, "G", "D")]
    found = Parasitics.read(extract_cell(MOS, tmp_path), substrate_net="B")
    c_f = found.c_between_f("G", "D")
    print(f"second: {MOS} gate to drain {c_f * 1e15:.3f} fF, Magic {expected_f * 1e15:.3f} fF")
    assert c_f > 0 and hand.within_factor(c_f, expected_f, GATE_DRAIN_FACTOR)


def test_limits_catch_a_factor_of_two():
    magic = read_figures(MAGIC_FIGURES)
    gate_drain_f = magic[(MOS, "G", "D")]
    for value in (magic[(PAIR, "S", "")], magic[(PAIR, "DL", "")]):
        assert hand.within(value, value, TOTAL_TOLERANCE)
        assert not hand.within(2 * value, value, TOTAL_TOLERANCE)
        assert not hand.within(value / 2, value, TOTAL_TOLERANCE)
    assert hand.within_factor(gate_drain_f, gate_drain_f, GATE_DRAIN_FACTOR)
    assert not hand.within_factor(2 * gate_drain_f, gate_drain_f, GATE_DRAIN_FACTOR)
    assert not hand.within_factor(gate_drain_f / 2, gate_drain_f, GATE_DRAIN_FACTOR)


def test_magic_table_covers_the_compared_nets():
    magic = read_figures(MAGIC_FIGURES)
    print(f"second: {len(magic)} figures of Magic's")
    assert {net for cell, net, other in magic if cell == PAIR and not other} == {"DL", "DR", "G", "S", "B"}
    assert (MOS, "G", "D") in magic


@pytest.mark.parametrize("name, message", [("extract_magic_c_garbled.csv", "cannot read"),
                                           ("extract_magic_c_twice.csv", "again"),
                                           ("extract_magic_c_short_row.csv", "not 4"),
                                           ("extract_magic_c_absent.csv", "does not exist"),
                                           ("rc_mos.spice", "header")])
def test_bad_tables_fail(name, message):
    with pytest.raises(ValueError, match=message):
        read_figures(CASES / name)
