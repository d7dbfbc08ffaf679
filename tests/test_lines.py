"""Line sections' inductance and the split"""
import random
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from extract_cases import load_line

from odeline import spice
from odeline.extract import greenhouse, lines
from odeline.extract.segments import Segment

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
REWRITTEN = FIXTURES / "signoff_cmim_w18p2_l18p2_r1_c1.spice"
CMIM = "cmim_w18p2_l18p2_r1_c1"
TM2_T_UM = 3.0
TM2_Z_UM = 13.13
DIGEST = 123456789012345


def bar(start, end, width_um=8.0, z_um=TM2_Z_UM, thickness_um=TM2_T_UM, layer="TopMetal2"):
    return Segment(layer, start, end, width_um, thickness_um, z_um)


def chain(length_um, count, width_um=8.0):
    """(elements, terminals) of a straight line along x cut into count equal sections, each one R."""
    step = length_um / count
    elements = []
    for k in range(count):
        middle = (k + 0.5) * step
        halves = [bar((k * step, 0.0), (middle, 0.0), width_um), bar((middle, 0.0), ((k + 1) * step, 0.0), width_um)]
        elements.append((k, f"n{k}", f"n{k + 1}", 0.01, halves))
    return elements, {"n0", f"n{count}"}


# matrix against the pairwise Greenhouse code
def test_matrix_matches_pairwise_mutual():
    generator = random.Random(7)
    segments = []
    for _ in range(24):
        x, y = generator.uniform(-50, 50), generator.uniform(-50, 50)
        length = generator.uniform(2, 40) * generator.choice((-1, 1))
        width = generator.choice((2.0, 8.0))
        z = generator.choice((TM2_Z_UM, 9.0))
        end = (x + length, y) if generator.random() < 0.5 else (x, y + length)
        segments.append(bar((x, y), end, width, z))
    matrix = lines.inductance_matrix_h(segments)
    print(f"lines: {len(segments)} segments, matrix {matrix.shape}")
    for i, one in enumerate(segments):
        for j, other in enumerate(segments):
            if i == j:
                continue
            expected = greenhouse.mutual_h(one, other)
            assert matrix[i, j] == pytest.approx(expected, rel=1e-9, abs=1e-22), (one, other)
    assert np.allclose(matrix, matrix.T, rtol=1e-12, atol=1e-24)


def test_self_is_the_bar_formula():
    matrix = lines.inductance_matrix_h([bar((0, 0), (200, 0))])
    assert matrix[0, 0] == pytest.approx(greenhouse.bar_self_h(200, 8, TM2_T_UM), rel=0.01)


def test_perpendicular_and_antiparallel():
    across = lines.inductance_matrix_h([bar((0, 0), (50, 0)), bar((60, 0), (60, 50))])
    assert across[0, 1] == 0
    back = lines.inductance_matrix_h([bar((0, 0), (50, 0)), bar((50, 20), (0, 20))])
    forth = lines.inductance_matrix_h([bar((0, 0), (50, 0)), bar((0, 20), (50, 20))])
    assert back[0, 1] == pytest.approx(-forth[0, 1]) and forth[0, 1] > 0


def test_diagonal_segment_fails():
    with pytest.raises(lines.LinesError, match="neither x nor y"):
        lines.inductance_matrix_h([bar((0, 0), (10, 10))])


# sections of a run add up to the run
@pytest.mark.parametrize("count", [1, 4, 10])
def test_sections_add_up_to_the_line(count):
    elements, terminals = chain(200.0, count)
    found = lines.section_inductances(elements, terminals)
    whole_h = greenhouse.bar_self_h(200, 8, TM2_T_UM)
    total_h = sum(found.values())
    print(f"lines: {count} sections {total_h * 1e12:.1f} pH, whole line {whole_h * 1e12:.1f} pH")
    assert total_h == pytest.approx(whole_h, rel=0.01)


def test_sections_alone_fall_short():
    """Four sections' own L alone, the error the mutual terms mend: about 110 against 164 pH."""
    alone_h = sum(greenhouse.bar_self_h(50, 8, TM2_T_UM) for _ in range(4))
    elements, terminals = chain(200.0, 4)
    total_h = sum(lines.section_inductances(elements, terminals).values())
    print(f"lines: four sections alone {alone_h * 1e12:.1f} pH, with their mutual L {total_h * 1e12:.1f} pH")
    assert alone_h < 0.75 * total_h


def test_reversed_section_keeps_its_l():
    """A section written b to a has the same L as written a to b, in either of two places."""
    elements, terminals = chain(200.0, 5)
    forward = lines.section_inductances(elements, terminals)
    for flipped in (1, 3):
        key, a, b, r_ohm, halves = elements[flipped]
        reversed_halves = [Segment(h.layer, h.end, h.start, h.width_um, h.thickness_um, h.z_um) for h in halves[::-1]]
        changed = list(elements)
        changed[flipped] = (key, b, a, r_ohm, reversed_halves)
        backward = lines.section_inductances(changed, terminals)
        for name in forward:
            assert backward[name] == pytest.approx(forward[name], rel=1e-9)


def test_a_stub_carries_no_current():
    """A tap off the line keeps its own L; the line's sections keep theirs."""
    elements, terminals = chain(100.0, 2)
    stub = (2, "n1", "tap", 0.01, [bar((50.0, 0.0), (50.0, 20.0), 4.0), bar((50.0, 20.0), (50.0, 40.0), 4.0)])
    found = lines.section_inductances(elements + [stub], terminals | {"tap"})
    line_only = lines.section_inductances(elements, terminals)
    own_h = lines.inductance_matrix_h(stub[4]).sum()
    assert found[2] == pytest.approx(own_h, rel=1e-9)
    assert found[0] == pytest.approx(line_only[0], rel=1e-9)


def detour(side_r_ohm):
    """(elements, terminals): a 100 um line and a detour 50 um above it between the same ends, each of its
    three sides one section of side_r_ohm, the line one section of 0.01 ohm."""
    elements, terminals = chain(100.0, 1)
    corners = [(0.0, 0.0), (0.0, 50.0), (100.0, 50.0), (100.0, 0.0)]
    nodes = ["n0", "d1", "d2", "n1"]
    for k in range(3):
        (x1, y1), (x2, y2) = corners[k], corners[k + 1]
        middle = ((x1 + x2) / 2, (y1 + y2) / 2)
        elements.append((10 + k, nodes[k], nodes[k + 1], side_r_ohm,
                         [bar((x1, y1), middle), bar(middle, (x2, y2))]))
    return elements, terminals


def bound_h(elements, key):
    """A section's own partial L plus all its mutual partial L, the most it may take."""
    halves = [(position, segment) for position, element in enumerate(elements) for segment in element[4]]
    matrix = lines.inductance_matrix_h(segment for _, segment in halves)
    mine = np.array([elements[position][0] == key for position, _ in halves])
    return float(np.abs(matrix[mine]).sum()), float(matrix[np.ix_(mine, mine)].sum())


@pytest.mark.parametrize("side_r_ohm, active", [(1.0, False), (0.03, True)])
def test_a_detour_keeps_its_own_l_under_a_tenth_of_the_current(side_r_ohm, active):
    """A detour carrying 1 % of the current keeps its own L; one carrying a quarter takes its flux over its
    current, and neither more than its bound."""
    elements, terminals = detour(side_r_ohm)
    found = lines.section_inductances(elements, terminals)
    for key in (10, 11, 12):
        most_h, own_h = bound_h(elements, key)
        print(f"lines: detour of {side_r_ohm} ohm a side, section {key}: {found[key] * 1e12:.2f} pH, own "
              f"{own_h * 1e12:.2f}, bound {most_h * 1e12:.2f}")
        assert found[key] <= most_h * (1 + 1e-12)
        if not active:
            assert found[key] == pytest.approx(own_h, rel=1e-9)
    if active:
        assert found[11] != pytest.approx(bound_h(elements, 11)[1], rel=1e-3)


def detour_r_for_share(share):
    """The detour's R a side at which it carries share of the largest current, by bisection."""
    low, high = 0.001, 10.0
    for _ in range(80):
        middle = (low * high) ** 0.5
        elements, terminals = detour(middle)
        points = {}
        for _, a, b, _, segments in elements:
            points.setdefault(a, segments[0].start)
            points.setdefault(b, segments[-1].end)
        currents = lines._run_currents(elements, terminals, points)
        found = abs(currents[11]) / max(abs(value) for value in currents.values())
        low, high = (middle, high) if found > share else (low, middle)
    return (low * high) ** 0.5


@pytest.mark.parametrize("share, active", [(0.0995, False), (0.1005, True)])
def test_the_active_share_is_a_tenth(share, active):
    elements, terminals = detour(detour_r_for_share(share))
    found = lines.section_inductances(elements, terminals)
    own_h = bound_h(elements, 11)[1]
    print(f"lines: detour at {share:.2%} of the current: {found[11] * 1e12:.3f} pH, own {own_h * 1e12:.3f}")
    assert (found[11] == pytest.approx(own_h, rel=1e-9)) != active


# lines file
def write_table(path, rows, digest_value=DIGEST):
    return lines.write_lines(path, digest_value, rows, "test table: generated by tests/test_lines.py")


def test_table_round_trip(tmp_path):
    path = write_table(tmp_path / "cell.lines.csv", [("R0", 1.5e-11), ("R7", 2e-12)])
    assert lines.read_lines(path) == (DIGEST, {"R0": 1.5e-11, "R7": 2e-12})


@pytest.mark.parametrize("text, message", [
    ("", "holds no extract_digest"),
    ("# no digest here\nresistor,l_h\n", "holds no extract_digest"),
    ("# x; extract_digest=1\nname,value\n", "not the header"),
    ("# x; extract_digest=1\nresistor,l_h\nR0\n", "line 3 is not"),
    ("# x; extract_digest=1\nresistor,l_h\nR0,abc\n", "no number"),
    ("# x; extract_digest=1\nresistor,l_h\nR0,-1e-12\n", "L of -1e-12"),
    ("# x; extract_digest=1\nresistor,l_h\nR0,nan\n", "L of nan"),
    ("# x; extract_digest=1\nresistor,l_h\nR0,1e-12\nr0,2e-12\n", "again"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "cell.lines.csv"
    path.write_text(text)
    with pytest.raises(lines.LinesError, match=message) as caught:
        lines.read_lines(path)
    assert str(path) in str(caught.value)


def test_missing_table_fails(tmp_path):
    with pytest.raises(lines.LinesError, match="missing"):
        lines.read_lines(tmp_path / "none.lines.csv")


# split
NETLIST = f"""* a test cell
.subckt cell A B
.param extract_digest={DIGEST}
R0 A n1 0.25
R1 n1 B 0.5
R2 n1 n2 1.0
C0 n1 0 1f
.ends
"""


def elements(text):
    return [line.split() for line in text.splitlines() if line and line[0].upper() in "RLC"]


def test_split_adds_one_l_a_section(tmp_path):
    write_table(tmp_path / "cell.lines.csv", [("R0", 1e-11), ("R1", 2e-11)])
    text, log = lines.split(NETLIST, tmp_path)
    print(f"lines: {log}")
    before, after = elements(NETLIST), elements(text)
    assert len(after) == len(before) + 2
    r_before = {words[0]: words[3] for words in before if words[0].startswith("R")}
    r_after = {words[0]: words[3] for words in after if words[0].startswith("R")}
    assert r_after == r_before
    inductors = {words[0]: (words[1], words[2], float(words[3])) for words in after if words[0].startswith("L")}
    assert inductors == {"LR0": ("R0_line", "n1", 1e-11), "LR1": ("R1_line", "B", 2e-11)}
    assert "R0 A R0_line 0.25" in text and "R2 n1 n2 1.0" in text


def test_schematic_is_left_alone(tmp_path):
    schematic = NETLIST.replace(f".param extract_digest={DIGEST}\n", "")
    text, log = lines.split(schematic, tmp_path)
    assert text == schematic
    assert "no line inductance inserted" in log[0]


def test_digest_in_a_comment_is_no_card(tmp_path):
    schematic = NETLIST.replace(f".param extract_digest={DIGEST}", f"* .param extract_digest={DIGEST}")
    assert lines.split(schematic, tmp_path)[0] == schematic


@pytest.mark.parametrize("case, message", [
    ("missing", "missing"),
    ("stale", "stale"),
    ("unknown", "names 1 R that cell lacks"),
    ("garbled", "no number"),
])
def test_split_refuses_a_bad_table(tmp_path, case, message):
    path = tmp_path / "cell.lines.csv"
    if case == "stale":
        write_table(path, [("R0", 1e-11)], DIGEST + 1)
    elif case == "unknown":
        write_table(path, [("R0", 1e-11), ("R9", 1e-11)])
    elif case == "garbled":
        path.write_text(f"# x; extract_digest={DIGEST}\nresistor,l_h\nR0,one\n")
    with pytest.raises(lines.LinesError, match=message) as caught:
        lines.split(NETLIST, tmp_path)
    assert str(path) in str(caught.value)


def test_split_refuses_a_taken_node(tmp_path):
    write_table(tmp_path / "cell.lines.csv", [("R0", 1e-11)])
    with pytest.raises(lines.LinesError, match="taken"):
        lines.split(NETLIST.replace("R2 n1 n2", "R2 n1 R0_line"), tmp_path)


def test_split_of_a_netlist_as_signoff_hands_it_over():
    """The own extraction as a command bench receives it: signoff's comments, the digest card kept."""
    text = REWRITTEN.read_text()
    assert "generated by" not in text
    split_text, log = lines.split(text, CASES)
    print(f"lines: {log}")
    _, table = lines.read_lines(CASES / f"{CMIM}.lines.csv")
    assert len(elements(split_text)) == len(elements(text)) + len(table)


def test_split_netlist_runs_in_ngspice(tmp_path):
    """The digest card and the inserted L pass ngspice: a decimal digest is a number to it."""
    line = load_line()
    gds = line.write(tmp_path)
    out = tmp_path / "line_tm2_200x8.spice"
    run = subprocess.run([sys.executable, "-m", "odeline.extract", str(gds), str(CASES / "line_tm2_200x8.spice"),
                          str(out)], capture_output=True, text=True, cwd=ROOT, timeout=600)
    assert run.returncode == 0, run.stderr
    text, _ = lines.split(out.read_text(), tmp_path)
    deck = f"""* split line
{text}
X1 a 0 line_tm2_200x8
V1 a 0 DC 1
.control
op
print i(v1)
.endc
.end
"""
    log, _ = spice.run(deck)
    found = [line for line in log.splitlines() if line.strip().lower().startswith("i(v1)")]
    assert found, log[-2000:]
    current_a = float(found[0].split("=")[1])
    r_ohm = sum(float(words[3]) for words in elements(text) if words[0].startswith("R") and words[0] != "Rsubstrate")
    print(f"lines: the split line draws {current_a:.4f} A at 1 V, its R sum {r_ohm:.4f} ohm")
    assert current_a == pytest.approx(-1 / r_ohm, rel=1e-3)
