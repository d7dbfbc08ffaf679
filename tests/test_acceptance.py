"""S-parameters by .ac port arithmetic against .sp"""
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from odeline import spice
from odeline.extract import lines
from odeline.rf import acceptance, sparams
from odeline.rf.acceptance import (AcceptanceError, differences, failures, read_ac, read_sp, s_by_ac, s_from_runs,
                                   worst_of)
from odeline.wrdata import Garbled

CASES = Path(__file__).resolve().parent / "cases"
# the case benches sweep 1 to 5 GHz in 1 GHz steps
CASE_BAND_HZ = (1e9, 5e9)
NODES = {1: "in", 2: "out"}
EXACT = 1e-9


def bench(name):
    return (CASES / f"acceptance_{name}.sp").read_text()


def series_runs(r_ohm, far_ohm=50.0):
    """Both runs on a series resistor between the ports: the driven port's DRIVE_V behind 50 ohm, the far
    port loaded by far_ohm. Returns [run driving port 1, run driving port 2] of {port: (V, I into it)}."""
    amps = acceptance.DRIVE_V / (50.0 + r_ohm + far_ohm)
    driven = (np.array([acceptance.DRIVE_V - 50.0 * amps]), np.array([amps]))
    far = (np.array([far_ohm * amps]), np.array([-amps]))
    return [{1: driven, 2: far}, {1: far, 2: driven}]


def s_of(s11, s21, s12, s22, count=1):
    s = np.zeros((count, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return s


# port arithmetic on a known answer, no simulator

@pytest.mark.parametrize("r_ohm", [30.0, 100.0, 470.0])
def test_series_resistor_gives_its_known_s(r_ohm):
    s = s_from_runs([1e9], series_runs(r_ohm))[0]
    print(f"R {r_ohm:g} ohm: S11 {s[0, 0].real:.6f}, S21 {s[1, 0].real:.6f}, expected "
          f"{r_ohm / (r_ohm + 100):.6f}, {100 / (r_ohm + 100):.6f}")
    assert s[0, 0] == pytest.approx(r_ohm / (r_ohm + 100), abs=EXACT)
    assert s[1, 1] == pytest.approx(r_ohm / (r_ohm + 100), abs=EXACT)
    assert s[1, 0] == pytest.approx(100 / (r_ohm + 100), abs=EXACT)
    assert s[0, 1] == pytest.approx(100 / (r_ohm + 100), abs=EXACT)


def z_runs(z_ohm, far_ohm):
    """Both runs on the two-port of impedance matrix z_ohm: the driven port's DRIVE_V behind 50 ohm,
    the far port loaded by far_ohm[run]."""
    runs = []
    for driven, load_ohm in zip((0, 1), far_ohm):
        far = 1 - driven
        # solve V = Z I with V_driven = DRIVE_V - 50 I_driven and V_far = -load I_far
        system = np.array(z_ohm, dtype=float)
        system[driven, driven] += 50.0
        system[far, far] += load_ohm
        drive = np.zeros(2)
        drive[driven] = acceptance.DRIVE_V
        amps = np.linalg.solve(system, drive)
        volts = np.array(z_ohm, dtype=float) @ amps
        runs.append({port: (np.array([volts[port - 1]]), np.array([amps[port - 1]])) for port in (1, 2)})
    return runs


@pytest.mark.parametrize("far_ohm", [(75.0, 30.0), (30.0, 75.0), (50.0, 50.0)])
def test_matrix_form_needs_no_matched_far_port(far_ohm):
    # take series 30 ohm then 100 ohm shunt: asymmetric, so B A^-1 and A^-1 B differ once A is not diagonal
    z_ohm = np.array([[130.0, 100.0], [100.0, 100.0]])
    known = (z_ohm - 50 * np.eye(2)) @ np.linalg.inv(z_ohm + 50 * np.eye(2))
    runs = z_runs(z_ohm, far_ohm)
    a2, _ = acceptance.waves(*runs[0][2])
    s = s_from_runs([1e9], runs)[0]
    print(f"far ports {far_ohm} ohm: a2 in the run driving port 1 {abs(a2[0]):.4g}; S {np.round(s.real, 6).tolist()}, "
          f"known {np.round(known, 6).tolist()}")
    assert np.allclose(s, known, rtol=0, atol=EXACT)


def test_two_runs_driving_the_same_port_fail():
    runs = series_runs(30.0)
    with pytest.raises(AcceptanceError, match="not independent at 1 GHz"):
        s_from_runs([1e9], [runs[0], runs[0]])


def test_a_run_with_too_few_values_fails():
    runs = series_runs(30.0)
    runs[1][2] = (np.array([1.0, 2.0]), np.array([0.0, 0.0]))
    with pytest.raises(AcceptanceError, match="run 2, port 2"):
        s_from_runs([1e9], runs)


# both methods through ngspice on resistor networks

@pytest.mark.parametrize("name, expected", [
    ("series_r", (30 / 130, 100 / 130, 100 / 130, 30 / 130)),
    # expect for series 30 ohm then a 100 ohm shunt: Zin 63.33 ohm, Zout 44.44 ohm, S21 = 2 V(out) driving port 1
    ("series_shunt", ((190 / 3 - 50) / (190 / 3 + 50), 2 * (100 / 3) / (190 / 3 + 50),
                      2 * (100 / 3) / (190 / 3 + 50), (400 / 9 - 50) / (400 / 9 + 50))),
    ("pi_attenuator", (0.0, 0.5, 0.5, 0.0)),
])
def test_both_methods_give_the_known_answer(name, expected):
    freq_sp, s_sp = acceptance.run_sp(bench(name), "", kit=None)
    freq_ac, s_ac = s_by_ac(bench(name), "", kit=None, progress=print)
    print(f"{name}: .sp S11 S21 S12 S22 {np.round(s_sp[0].T.ravel().real, 6)}, "
          f".ac {np.round(s_ac[0].T.ravel().real, 6)}")
    assert np.allclose(freq_sp, freq_ac)
    known = s_of(*expected, count=len(freq_sp))
    assert np.allclose(s_sp, known, rtol=0, atol=1e-7)
    assert np.allclose(s_ac, known, rtol=0, atol=1e-7)


@pytest.mark.parametrize("name", ["series_r", "series_shunt"])
def test_both_methods_agree_within_the_limits(name):
    rows = differences(*acceptance.run_sp(bench(name), "", kit=None), *s_by_ac(bench(name), "", kit=None),
                       CASE_BAND_HZ)
    for short, row in rows.items():
        print(f"{name} {short}: {row[0]:.3g} dB, {row[2]:.3g} deg")
    assert failures(rows) == []
    assert max(row[0] for row in rows.values()) < 1e-6
    assert max(row[2] for row in rows.values()) < 1e-5


def test_matched_attenuator_has_no_s11_to_compare_in_db():
    with pytest.raises(AcceptanceError, match=r"\|S11\| by .* under -200 dB"):
        differences(*acceptance.run_sp(bench("pi_attenuator"), "", kit=None),
                    *s_by_ac(bench("pi_attenuator"), "", kit=None), CASE_BAND_HZ)


def test_ports_swapped_in_the_ac_runs_are_caught():
    rows = differences(*acceptance.run_sp(bench("series_shunt"), "", kit=None),
                       *s_by_ac(bench("series_shunt_swapped"), "", kit=None), CASE_BAND_HZ)
    past = failures(rows)
    print("swapped ports: " + "; ".join(past))
    assert [line.split(":")[0] for line in past] == ["S11", "S11", "S22", "S22"]


# bench reading

@pytest.mark.parametrize("name, message", [
    ("bench_no_port2", "no source for port 2"),
    ("bench_z0_75", "VPORT2: z0 is not 50 ohm"),
    ("bench_two_sweeps", "2 sp lines, not 1"),
])
def test_a_bench_the_ac_runs_cannot_follow_fails(name, message):
    with pytest.raises(AcceptanceError, match=message):
        acceptance.ac_deck(bench(name), "", 1)


def test_ac_deck_drives_one_port_behind_z0():
    deck = acceptance.ac_deck(bench("series_r"), "* header", 2)
    print(deck)
    assert "vdrive2 drive2 0 DC 0 AC 2" in deck and "vdrive1 drive1 0 DC 0 AC 0" in deck
    assert "rdrive1 drive1 probe1 50" in deck and "vprobe1 probe1 in DC 0" in deck
    assert "ac lin 5 1g 5g" in deck and "VPORT" not in deck and "\nsp " not in deck


def test_a_run_that_ngspice_refuses_fails():
    with pytest.raises(spice.SpiceError):
        acceptance.run_sp(bench("bench_bad_value"), "", kit=None)


# vector files

def test_good_ac_file_reads():
    freq_hz, ports = read_ac(CASES / "acceptance_ac_good.txt", NODES)
    assert len(freq_hz) == 5
    assert ports[1][0][0] == pytest.approx(190 / 170)


@pytest.mark.parametrize("case, message", [
    ("acceptance_ac_garbled.txt", "line 3: not all numbers"),
    ("acceptance_ac_missing_column.txt", r"no column for i\(vprobe2\)"),
    ("acceptance_ac_absent.txt", "no such file"),
])
def test_bad_ac_file_fails_naming_it(case, message):
    with pytest.raises(Garbled, match=message) as raised:
        read_ac(CASES / case, NODES)
    print(raised.value)
    assert case in str(raised.value)


@pytest.mark.parametrize("case, message", [
    ("acceptance_sp_garbled.txt", "line 4: 3 values for 9 columns"),
    (None, "no such file"),
])
def test_bad_sp_file_fails_naming_it(tmp_path, case, message):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / sparams.SPARAMS_FILE)
    with pytest.raises(Garbled, match=message) as raised:
        read_sp(tmp_path)
    print(raised.value)
    assert str(tmp_path / sparams.SPARAMS_FILE) in str(raised.value)


def test_good_sp_file_reads(tmp_path):
    shutil.copy(CASES / "acceptance_sp_good.txt", tmp_path / sparams.SPARAMS_FILE)
    freq_hz, s = read_sp(tmp_path)
    assert len(freq_hz) == 5 and s[0, 1, 1] == pytest.approx(-1 / 17)


# limits, worst picks and phase wrap on made-up results

SWEEP_HZ = np.array([1e9, 2e9, 3e9])
BASE = s_of(0.2 + 0.1j, 3.0 - 1.0j, 0.01 + 0.002j, -0.1 + 0.3j, count=3)


def scaled(db, deg, point=None):
    """BASE with every parameter moved by db and deg, at one point or all."""
    factor = 10 ** (db / 20) * np.exp(1j * math.radians(deg))
    moved = BASE.copy()
    if point is None:
        moved *= factor
    else:
        moved[point] *= factor
    return moved


@pytest.mark.parametrize("db, deg, past", [
    (0.0501, 0.0, ["dB"]), (-0.0501, 0.0, ["dB"]), (0.0499, 0.0, []), (-0.0499, 0.0, []),
    (0.0, 0.501, ["deg"]), (0.0, -0.501, ["deg"]), (0.0, 0.499, []), (0.0, -0.499, []),
])
def test_just_past_a_limit_fails(db, deg, past):
    rows = differences(SWEEP_HZ, BASE, SWEEP_HZ, scaled(db, deg), (1e9, 3e9))
    found = failures(rows)
    print(f"{db:+} dB, {deg:+} deg: {found}")
    limits = {"dB": "past 0.05 dB", "deg": "past 0.5 deg"}
    assert [line.split(", ")[-1] for line in found] == [limits[unit] for unit in past] * 4


@pytest.mark.parametrize("first, second, worst_db, at_hz", [
    (0.03, 0.04, 0.04, 2e9), (0.04, 0.03, 0.04, 1e9),
])
def test_worst_over_the_sweep_in_either_order(first, second, worst_db, at_hz):
    moved = BASE.copy()
    moved[0] *= 10 ** (first / 20)
    moved[1] *= 10 ** (-second / 20)
    rows = differences(SWEEP_HZ, BASE, SWEEP_HZ, moved, (1e9, 3e9))
    print(f"differences {first} and -{second} dB: worst {rows['S21'][0]:.4g} dB at {rows['S21'][1] / 1e9:g} GHz")
    assert rows["S21"][:2] == (pytest.approx(worst_db), at_hz)


@pytest.mark.parametrize("s11_deg, s22_deg, worst", [(0.3, 0.6, "S22"), (0.6, 0.3, "S11")])
def test_worst_over_the_parameters_in_either_order(s11_deg, s22_deg, worst):
    moved = BASE.copy()
    moved[:, 0, 0] *= np.exp(1j * math.radians(s11_deg))
    moved[:, 1, 1] *= np.exp(1j * math.radians(s22_deg))
    rows = differences(SWEEP_HZ, BASE, SWEEP_HZ, moved, (1e9, 3e9))
    (_, _), (worst_deg, name) = worst_of(rows)
    assert (worst_deg, name) == (pytest.approx(0.6), worst)


def test_phase_difference_is_wrapped():
    by_sp = s_of(*(np.exp(1j * math.radians(179.8)),) * 4, count=3)
    by_ac = s_of(*(np.exp(1j * math.radians(-179.9)),) * 4, count=3)
    rows = differences(SWEEP_HZ, by_sp, SWEEP_HZ, by_ac, (1e9, 3e9))
    print(f"179.8 against -179.9 deg: {rows['S11'][2]:.4g} deg")
    assert rows["S11"][2] == pytest.approx(0.3)
    assert failures(rows) == []


def test_different_sweeps_fail():
    with pytest.raises(AcceptanceError, match="differ"):
        differences(SWEEP_HZ, BASE, SWEEP_HZ * 1.001, BASE, (1e9, 3e9))


@pytest.mark.parametrize("sweep_hz, message", [
    ([0.1e9, 1e9, 39.9e9], "ends at 39.9 GHz, short of the band's edge 40 GHz"),
    ([0.2e9, 1e9, 40e9], "starts at 0.2 GHz, above the band's edge 0.1 GHz"),
])
def test_a_sweep_short_of_the_band_fails(sweep_hz, message):
    with pytest.raises(ValueError, match=message):
        differences(sweep_hz, BASE, sweep_hz, BASE)


def test_a_zero_parameter_fails():
    with pytest.raises(AcceptanceError, match=r"\|S12\| by .ac is under"):
        differences(SWEEP_HZ, BASE, SWEEP_HZ, BASE * np.array([[1, 0], [1, 1]]), (1e9, 3e9))


def test_nan_fails():
    by_ac = BASE.copy()
    by_ac[1, 1, 0] = np.nan
    with pytest.raises(AcceptanceError, match="S21 by .ac holds NaN"):
        differences(SWEEP_HZ, BASE, SWEEP_HZ, by_ac, (1e9, 3e9))


# the command

def run_main(arguments, capsys):
    code = acceptance.main(arguments)
    output = capsys.readouterr().out
    print(output)
    return code, output


def test_command_passes_on_an_agreeing_bench(capsys, monkeypatch):
    monkeypatch.setattr(acceptance, "BAND_HZ", CASE_BAND_HZ)
    code, output = run_main(["--bench", str(CASES / "acceptance_series_shunt.sp"),
                             "--netlist", str(CASES / "acceptance_empty_netlist.spice")], capsys)
    assert code == 0
    assert "acceptance: .ac run driving port 2" in output and "acceptance PASS" in output


def test_command_fails_past_a_limit(capsys, monkeypatch):
    monkeypatch.setattr(acceptance, "BAND_HZ", CASE_BAND_HZ)
    # set a limit under zero: every difference is past it
    monkeypatch.setattr(acceptance, "PHASE_LIMIT_DEG", -1.0)
    code, output = run_main(["--bench", str(CASES / "acceptance_series_shunt.sp"),
                             "--netlist", str(CASES / "acceptance_empty_netlist.spice")], capsys)
    assert code == 1 and "acceptance FAIL: S11" in output


@pytest.mark.parametrize("bench_case, netlist_case, message", [
    ("acceptance_series_shunt.sp", "acceptance_absent.spice", "no such block netlist"),
    ("acceptance_absent.sp", "acceptance_empty_netlist.spice", "no such bench"),
    ("acceptance_bench_bad_value.sp", "acceptance_empty_netlist.spice", "ngspice failed"),
    ("acceptance_bench_no_port2.sp", "acceptance_empty_netlist.spice", "no source for port 2"),
])
def test_command_fails_on_a_missing_or_bad_input(capsys, bench_case, netlist_case, message):
    code, output = run_main(["--bench", str(CASES / bench_case), "--netlist", str(CASES / netlist_case)], capsys)
    assert code == 1
    assert "acceptance FAIL" in output and message in output


def test_command_fails_without_the_kit(capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code, output = run_main(["--bench", str(CASES / "acceptance_series_shunt.sp"),
                             "--netlist", str(CASES / "acceptance_empty_netlist.spice")], capsys)
    assert code == 1 and "acceptance FAIL: PDK_ROOT is not set" in output


# an own extraction takes its lines' L, as signoff's line step puts it in
EXTRACTION_CASES = Path(__file__).parent / "cases" / "bounds"


def extraction_copy(tmp_path, case, digest_value=123456789012345):
    folder = tmp_path / "extracted"
    folder.mkdir()
    path = folder / "small.spice"
    shutil.copy(EXTRACTION_CASES / f"{case}.spice", path)
    lines.write_lines(folder / "small.lines.csv", digest_value, [("R0", 2e-12), ("R1", 1e-12)],
                      "test lines: generated by tests/test_acceptance.py")
    return path


def test_extraction_is_included_with_its_lines(tmp_path):
    included = acceptance.with_line_inductance(extraction_copy(tmp_path, "extracted"), tmp_path / "acceptance")
    text = included.read_text()
    print(f"acceptance: {included.name} holds {text.count('LR')} L")
    assert included.parent == tmp_path / "acceptance" and "LR0 R0_line n1 2e-12" in text


def test_schematic_is_included_as_it_is(tmp_path):
    path = tmp_path / "schematic.spice"
    shutil.copy(EXTRACTION_CASES / "schematic.spice", path)
    assert acceptance.with_line_inductance(path, tmp_path / "acceptance") == path


def test_extraction_with_a_stale_lines_file_fails(tmp_path):
    with pytest.raises(acceptance.AcceptanceError, match="is stale"):
        acceptance.with_line_inductance(extraction_copy(tmp_path, "extracted", 1), tmp_path / "acceptance")
