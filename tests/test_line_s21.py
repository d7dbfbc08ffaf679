"""S21 of the test line against a hand ladder"""
import cmath
import math
import subprocess
import sys
from pathlib import Path

import pytest
from extract_cases import load_line

from odeline import spice
from odeline.extract import greenhouse, hand, lines
from odeline.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FREQ_HZ = 15e9
Z0_OHM = 50.0
LADDER_SECTIONS = 10
MAGNITUDE_DB = 0.1
PHASE_DEG = 1.0


def ladder_s21(r_ohm, l_h, c_f, freq_hz=FREQ_HZ, sections=LADDER_SECTIONS, z0_ohm=Z0_OHM):
    """S21 of a line as a ladder of pi sections (C/2, R + jwL, C/2), between z0 ports."""
    omega = 2 * math.pi * freq_hz
    series = complex(r_ohm, omega * l_h) / sections
    shunt = complex(0, omega * c_f / sections / 2)
    a, b, c, d = 1, 0, 0, 1
    for _ in range(sections):
        for (pa, pb, pc, pd) in ((1, 0, shunt, 1), (1, series, 0, 1), (1, 0, shunt, 1)):
            a, b, c, d = a * pa + b * pc, a * pb + b * pd, c * pa + d * pc, c * pb + d * pd
    return 2 / (a + b / z0_ohm + c * z0_ohm + d)


def hand_line():
    """(R, L, C) of the test line by hand: sheet R over the port spacing, Greenhouse's bar L, Sakurai's C."""
    line = load_line()
    spacing_um = line.port_spacing_um()
    return (hand.line_r_ohm(line.LAYER, spacing_um, line.WIDTH_UM),
            greenhouse.bar_self_h(spacing_um, line.WIDTH_UM, 3.0),
            hand.line_c_f(line.LAYER, line.LENGTH_UM, line.WIDTH_UM))


def simulated_s21(netlist_text):
    """S21 at FREQ_HZ of the netlist's line between 50 ohm ports, from ngspice's sp analysis."""
    deck = f"""* test line between two ports
{netlist_text}
X1 p1 p2 line_tm2_200x8
V1 p1 0 DC 0 AC 1 portnum 1 z0 {Z0_OHM:g}
V2 p2 0 DC 0 AC 1 portnum 2 z0 {Z0_OHM:g}
.control
set wr_singlescale
set wr_vecnames
sp lin 3 {FREQ_HZ - 1e9:g} {FREQ_HZ + 1e9:g}
wrdata s21.txt S_2_1
.endc
.end
"""
    _, (freq_hz, vectors) = spice.run(deck, read=lambda folder: read_wrdata(folder / "s21.txt", ["S_2_1"]))
    index = min(range(len(freq_hz)), key=lambda k: abs(freq_hz[k] - FREQ_HZ))
    assert abs(freq_hz[index] - FREQ_HZ) < 1
    return vectors["S_2_1"][index]


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("line")
    gds = load_line().write(folder)
    out = folder / "line_tm2_200x8.spice"
    print("line s21: extracting the test line")
    run = subprocess.run([sys.executable, "-m", "odeline.extract", str(gds), str(CASES / "line_tm2_200x8.spice"),
                          str(out)], capture_output=True, text=True, cwd=ROOT, timeout=600)
    assert run.returncode == 0, run.stderr
    plain = out.read_text()
    split_text, _ = lines.split(plain, folder)
    _, table = lines.read_lines(lines.lines_path(out))
    print(f"line s21: {len(table)} sections, {sum(table.values()) * 1e12:.1f} pH in all")
    return plain, split_text


def compare(found, expected, label):
    magnitude_db = 20 * math.log10(abs(found)) - 20 * math.log10(abs(expected))
    phase_deg = math.degrees(cmath.phase(found / expected))
    print(f"line s21 {label}: {20 * math.log10(abs(found)):.4f} dB {math.degrees(cmath.phase(found)):.3f} deg, "
          f"hand {20 * math.log10(abs(expected)):.4f} dB {math.degrees(cmath.phase(expected)):.3f} deg")
    return magnitude_db, phase_deg


def test_with_its_l(extracted):
    r_ohm, l_h, c_f = hand_line()
    magnitude_db, phase_deg = compare(simulated_s21(extracted[1]), ladder_s21(r_ohm, l_h, c_f), "with L")
    assert abs(magnitude_db) <= MAGNITUDE_DB and abs(phase_deg) <= PHASE_DEG


def test_without_its_l(extracted):
    r_ohm, _, c_f = hand_line()
    magnitude_db, phase_deg = compare(simulated_s21(extracted[0]), ladder_s21(r_ohm, 0.0, c_f), "without L")
    assert abs(magnitude_db) <= MAGNITUDE_DB and abs(phase_deg) <= PHASE_DEG


def test_tolerance_catches_a_factor_of_two_and_a_swap():
    r_ohm, l_h, c_f = hand_line()
    reference = ladder_s21(r_ohm, l_h, c_f)
    for label, wrong in (("L x2", ladder_s21(r_ohm, 2 * l_h, c_f)), ("L / 2", ladder_s21(r_ohm, l_h / 2, c_f)),
                         ("R and X swapped", ladder_s21(2 * math.pi * FREQ_HZ * l_h, r_ohm / (2 * math.pi * FREQ_HZ),
                                                        c_f)),
                         ("no L", ladder_s21(r_ohm, 0.0, c_f))):
        magnitude_db, phase_deg = compare(wrong, reference, label)
        assert abs(magnitude_db) > MAGNITUDE_DB or abs(phase_deg) > PHASE_DEG, label


def test_ladder_of_a_bare_series_r():
    """A lone series R between 50 ohm ports: S21 = 100 / (100 + R)."""
    assert ladder_s21(10.0, 0.0, 0.0) == pytest.approx(100 / 110)
