"""Ideal-element distributed-amplifier decks."""
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from odeline.analysis.ideal_decks import (
    IdealDeckError, LineSpec, Sweep, cascade_netlist, cda_netlist, read_wrdata, run_as_stage, run_cascade, run_cda,
    run_deck, run_df_stage,
)

CASES = Path(__file__).resolve().parent / "cases"
CUTOFF_RAD_S = 2 * math.pi * 40e9
GM_S = 0.02
LOW = Sweep(3, 0.5e9, 1.5e9)
WIDE = Sweep(5, 0.5e9, 30e9)


def line(z0_ohm, taps, **options):
    """Line of nominal impedance z0_ohm with cut-off 2/sqrt(LC) at CUTOFF_RAD_S."""
    return LineSpec(2 * z0_ohm / CUTOFF_RAD_S, 2 / (z0_ohm * CUTOFF_RAD_S), taps, **options)


def report(what, measured, expected):
    print(f"{what}: measured {measured:.6g}, expected {expected:.6g}, ratio {measured / expected:.5f}")


# Low-frequency gains

@pytest.mark.parametrize("taps", [4, 2])
def test_cda_low_frequency_formula(taps):
    # Gate taps see 0.5 V; each drain tap sees z0d both ways, so n gm 0.5 V flows into z0d/2:
    # P_out = (n gm 0.5 z0d/2)^2 / (2 z0d), P_avail = 1/(8 z0g), gain = gm^2 z0g z0d n^2 / 4
    result = run_cda(line(50, taps), line(50, taps), GM_S, LOW)
    expected = GM_S**2 * 50 * 50 * taps**2 / 4
    report(f"CDA n={taps} gain at {result.freq_hz[0] / 1e9:g} GHz", result.gain[0], expected)
    assert result.gain[0] == pytest.approx(expected, rel=0.01)


def test_cda_output_is_inverted():
    # Keep the common-source sense: the load voltage opposes the 1 V source at low frequency
    result = run_cda(line(50, 4), line(50, 4), GM_S, LOW)
    print(f"CDA load voltage at 0.5 GHz: {result.v_out_v[0]:.4g} V")
    assert result.v_out_v[0].real < 0


def test_as_stage_terminated_idle_ends():
    taps = 4
    result = run_as_stage(line(50, taps), line(50, taps), GM_S, LOW)
    expected = GM_S**2 * 50 * 50 * taps**2 / 4
    report("AS left gain, idle ends terminated", result.gain_left[0], expected)
    report("AS right gain, idle ends terminated", result.gain_right[0], expected)
    assert result.gain_left[0] == pytest.approx(expected, rel=0.01)
    assert result.gain_right[0] == pytest.approx(expected, rel=0.01)


def test_as_stage_open_idle_ends_give_four_times():
    # Reflect the reverse wave at the open end: it adds in phase to the load at low frequency
    taps = 4
    result = run_as_stage(line(50, taps), line(50, taps), GM_S, LOW, idle_left="open", idle_right="open")
    expected = 4 * GM_S**2 * 50 * 50 * taps**2 / 4
    report("AS left gain, idle ends open", result.gain_left[0], expected)
    assert result.gain_left[0] == pytest.approx(expected, rel=0.02)
    assert result.gain_right[0] == pytest.approx(expected, rel=0.02)


def df_total_expected_w(taps, a_left, a_right, z0d_ohm):
    # Each feed launches a wave of half its amplitude into the matched gate line, so the taps
    # see V_gate = 0.5 a_left + 0.5 a_right (2 x 0.5 V for equal 1 V feeds); the drain line,
    # loaded at both ends, is one node of z0d/2 at low frequency: P = (m gm V_gate)^2 (z0d/2) / 2
    v_gate_v = 0.5 * a_left + 0.5 * a_right
    return (taps * GM_S * v_gate_v) ** 2 * (z0d_ohm / 2) / 2


def test_df_stage_equal_feeds():
    taps = 3
    result = run_df_stage(line(50, taps), line(50, taps), GM_S, LOW)
    total_w = result.p_load_left_w[0] + result.p_load_right_w[0]
    report("DF total output power (W), equal feeds", total_w, df_total_expected_w(taps, 1, 1, 50))
    assert total_w == pytest.approx(df_total_expected_w(taps, 1, 1, 50), rel=0.01)
    # Check the load currents against the load powers
    assert result.p_load_left_w[0] == pytest.approx(abs(result.i_load_left_a[0]) ** 2 * 50 / 2, rel=1e-9)


@pytest.mark.parametrize("a_left, a_right", [(1.0, 0.5), (0.5, 1.0)])
def test_df_stage_unequal_feeds_both_orders(a_left, a_right):
    taps = 3
    result = run_df_stage(line(50, taps), line(50, taps), GM_S, LOW, a_left=a_left, a_right=a_right)
    total_w = result.p_load_left_w + result.p_load_right_w
    expected_w = df_total_expected_w(taps, a_left, a_right, 50)
    report(f"DF total output power (W), feeds {a_left:g} and {a_right:g}", total_w[0], expected_w)
    assert total_w[0] == pytest.approx(expected_w, rel=0.01)
    swapped = run_df_stage(line(50, taps), line(50, taps), GM_S, LOW, a_left=a_right, a_right=a_left)
    assert np.allclose(swapped.p_load_left_w + swapped.p_load_right_w, total_w, rtol=1e-6)
    assert np.allclose(swapped.p_load_left_w, result.p_load_right_w, rtol=1e-6)


def test_df_stage_anti_phase_feeds_cancel():
    # Feed 1 and -1: the gate waves cancel at every tap at low frequency
    taps = 3
    in_phase = run_df_stage(line(50, taps), line(50, taps), GM_S, LOW)
    anti_phase = run_df_stage(line(50, taps), line(50, taps), GM_S, LOW, a_left=1.0, a_right=-1.0)
    print(f"DF gain, anti-phase over in-phase feeds: {(anti_phase.gain / in_phase.gain).round(6)}")
    assert anti_phase.gain[0] < 1e-3 * in_phase.gain[0]


def test_cascade_wt_low_frequency():
    # AS gate taps see 0.5 V; both AS drain lines and the DF gate line form one node at low
    # frequency, fed by 2 n gm 0.5 V and loaded by the two idle terminations in parallel (zint/2):
    # V_int = n gm zint / 2. The DF stage then gives P = (m gm V_int)^2 (zd/2) / 2, and over
    # P_avail = 1/(8 zg) the gain is n^2 m^2 gm^4 zint^2 zg zd / 2
    n_taps, m_taps = 4, 3
    result = run_cascade(line(50, n_taps), line(50, n_taps), line(50, m_taps), line(50, m_taps), GM_S, GM_S,
                         "wt", LOW)
    expected = n_taps**2 * m_taps**2 * GM_S**4 * 50**2 * 50 * 50 / 2
    report("cascade wt gain", result.gain[0], expected)
    assert result.gain[0] == pytest.approx(expected, rel=0.02)
    ratio = result.v_asl_v / result.v_asr_v
    print(f"cascade wt V(ASL)/V(ASR): {np.abs(ratio).round(6)}")
    assert np.allclose(ratio, 1, atol=1e-6)


def test_cascade_one_lint_fault_moves_the_interstage_ratio():
    lines = (line(50, 4), line(50, 4), line(50, 3), line(50, 3))
    sweep = Sweep(4, 5e9, 20e9)
    healthy = run_cascade(*lines, GM_S, GM_S, "wt", sweep)
    faulty = run_cascade(*lines, GM_S, GM_S, "wt", sweep, l_scale=("as_drain_right", (1, 1, 1.5, 1, 1)))
    phase_deg = np.degrees(np.angle(faulty.v_asl_v / faulty.v_asr_v))
    print(f"one Lint x1.5: V(ASL)/V(ASR) phase {phase_deg.round(2)} deg at {faulty.freq_hz / 1e9} GHz")
    assert np.allclose(healthy.v_asl_v, healthy.v_asr_v, rtol=1e-6)
    assert np.max(np.abs(phase_deg)) > 5


def test_cascade_one_side_is_unbalanced():
    lines = (line(50, 4), line(50, 4), line(50, 3), line(50, 3))
    result = run_cascade(*lines, GM_S, GM_S, "one_side", WIDE)
    ratio_db = 20 * np.log10(np.abs(result.v_asl_v / result.v_asr_v))
    print(f"one_side V(ASL)/V(ASR): {ratio_db.round(3)} dB at {result.freq_hz / 1e9} GHz")
    assert np.max(np.abs(ratio_db)) > 0.5


# Losses and asymmetry

def test_losses_lower_the_gain():
    lossless = run_cda(line(50, 4), line(50, 4), GM_S, WIDE).gain
    lossy = run_cda(line(50, 4, r_series_ohm=2.0, r_gate_ohm=4.0), line(50, 4, r_series_ohm=2.0, r_shunt_ohm=1000.0),
                    GM_S, WIDE).gain
    print(f"CDA lossy over lossless gain: {(lossy / lossless).round(4)}")
    assert np.all(lossy < lossless)


def test_swapping_gate_and_drain_changes_the_gain():
    # Keep r_gate on the gate line and r_shunt on the drain line: the deck is asymmetric through them
    first = run_cda(line(50, 4, r_gate_ohm=5.0), line(70, 4, r_shunt_ohm=1000.0), GM_S, WIDE).gain
    swapped = run_cda(line(70, 4, r_gate_ohm=5.0), line(50, 4, r_shunt_ohm=1000.0), GM_S, WIDE).gain
    print(f"CDA gain 50/70 ohm over 70/50 ohm: {(first / swapped).round(4)}")
    assert np.max(np.abs(first / swapped - 1)) > 0.05


def test_swapping_plain_lines_keeps_the_gain():
    # Expect symmetry by reciprocity when both tap kinds are a bare C: only tap elements break it
    first = run_cda(line(50, 4, r_series_ohm=2.0), line(70, 4), GM_S, WIDE).gain
    swapped = run_cda(line(70, 4), line(50, 4, r_series_ohm=2.0), GM_S, WIDE).gain
    print(f"CDA gain of plain lines, swapped over first: {(swapped / first).round(7)}")
    assert np.allclose(first, swapped, rtol=1e-6)


# Deck text

def test_deck_text_holds_the_conventions():
    text = cda_netlist(line(50, 2, r_series_ohm=2.0), line(50, 2), GM_S, LOW)
    print(text)
    assert "set num_threads=1" in text
    assert "ac lin 3 500000000 1500000000" in text
    # Check half the series resistance on each L/2
    assert "Rgate_s0 gate_s0 gate_t1 1\n" in text
    assert "Rgate_s1 gate_s1 gate_t2 2\n" in text
    assert "Gcell_1 drain_t1 0 gate_t1 0 0.02" in text


def test_cascade_text_joins_the_lines_at_asl_and_asr():
    text = cascade_netlist(line(50, 2), line(50, 2), line(50, 2, c_series_f=1e-12), line(50, 2), GM_S, GM_S,
                           "one_side", LOW)
    assert "Las_drain_left_2 as_drain_left_t2 asl" in text
    assert "Las_drain_right_2 as_drain_right_t2 asr" in text
    assert "Ldf_gate_0 asl df_gate_t1" in text and "Ldf_gate_2 df_gate_t2 asr" in text
    assert "Ras_idle_left" in text and "Ras_idle_right" not in text
    assert "Cdf_gate_x1 df_gate_t1 df_gate_x1 1e-12" in text


@pytest.mark.parametrize("call, words", [
    (lambda: run_cda(line(50, 4), line(50, 3), GM_S, LOW), "taps"),
    (lambda: run_cda(line(50, 4), line(50, 4, r_gate_ohm=5.0), GM_S, LOW), "drain line"),
    (lambda: run_cda(line(50, 4, r_shunt_ohm=100.0), line(50, 4), GM_S, LOW), "gate line"),
    (lambda: run_cda(line(50, 4), line(50, 4), GM_S, LOW, l_scale=("nokit", (1,) * 5)), "names line"),
    (lambda: run_cda(line(50, 4), line(50, 4), GM_S, LOW, l_scale=("drain", (1,) * 4)), "factors"),
    (lambda: run_cda(line(50, 4), line(50, 4), 0.0, LOW), "gm_s"),
    (lambda: run_as_stage(line(50, 4), line(50, 4), GM_S, LOW, idle_left="shorted"), "idle_left"),
    (lambda: run_cascade(line(50, 4), line(50, 4), line(50, 3), line(50, 3), GM_S, GM_S, "both", LOW), "case"),
    (lambda: run_df_stage(line(50, 3), line(50, 3), GM_S, LOW, a_left=0, a_right=0), "both feeds"),
    (lambda: Sweep(1, 1e9, 2e9), "points"),
    (lambda: Sweep(3, 2e9, 1e9), "f_stop_hz"),
    (lambda: LineSpec(1e-10, 0.0, 4), "c_f"),
])
def test_bad_input_raises(call, words):
    with pytest.raises(IdealDeckError, match=words) as error:
        call()
    print(f"raised: {error.value}")


# Reading and running

def test_good_case_file_reads():
    freq_hz, vectors = read_wrdata(CASES / "ideal_good.txt", ["v(drain_b)"], LOW)
    print(f"ideal_good.txt: {freq_hz} Hz, {vectors['v(drain_b)']}")
    assert list(freq_hz) == [0.5e9, 1e9, 1.5e9]
    assert vectors["v(drain_b)"][1] == complex(-9.80655096e-01, 1.98872932e-01)


@pytest.mark.parametrize("case, vectors, sweep, words", [
    ("ideal_garbled.txt", ["v(drain_b)"], LOW, "not all numbers"),
    ("ideal_missing_column.txt", ["v(drain_b)"], LOW, "header|no column"),
    ("ideal_good.txt", ["v(drain_b)", "v(drain_a)"], LOW, "no column for v\\(drain_a\\)"),
    ("ideal_nan.txt", ["v(drain_b)"], LOW, "NaN"),
    ("ideal_short_row.txt", ["v(drain_b)"], LOW, "2 values for 3 columns"),
    ("ideal_good.txt", ["v(drain_b)"], Sweep(4, 0.5e9, 1.5e9), "3 rows for a sweep of 4"),
    ("ideal_good.txt", ["v(drain_b)"], Sweep(3, 0.5e9, 2e9), "sweep ends"),
    ("ideal_absent.txt", ["v(drain_b)"], LOW, "no such file"),
])
def test_faulty_data_file_raises(case, vectors, sweep, words):
    with pytest.raises(IdealDeckError, match=words) as error:
        read_wrdata(CASES / case, vectors, sweep)
    print(f"{case}: {error.value}")


def test_empty_data_file_raises(tmp_path):
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(IdealDeckError, match="empty"):
        read_wrdata(tmp_path / "empty.txt", ["v(drain_b)"], LOW)


def test_missing_ngspice_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(IdealDeckError, match="not on PATH") as error:
        run_cda(line(50, 4), line(50, 4), GM_S, LOW)
    print(f"raised: {error.value}")


def test_ngspice_non_zero_exit_raises():
    assert shutil.which("ngspice"), "ngspice must be on PATH for this test"
    with pytest.raises(IdealDeckError, match="exited with") as error:
        run_deck("* bad value\nV1 a 0 DC 0 AC 1\nR1 a 0 abc\n.end\n", ["v(a)"], LOW)
    print(f"raised: {error.value}")


def test_ngspice_error_line_raises():
    # Write a vector that does not exist: ngspice says Error yet exits 0
    netlist = cda_netlist(line(50, 2), line(50, 2), GM_S, LOW).replace("wrdata ideal_ac.txt v(drain_b)",
                                                                        "wrdata ideal_ac.txt v(nonode)")
    with pytest.raises(IdealDeckError, match="no such vector") as error:
        run_deck(netlist, ["v(nonode)"], LOW)
    print(f"raised: {error.value}")
