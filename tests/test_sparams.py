"""sp bench figures"""
import cmath
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from odeline import bench_decks
from bench_post import load_figures

from odeline.rf import sparams
from odeline.rf.sparams import (SparamError, greatest_in_band, in_band, least_in_band, mu, network, pdc_w,
                                sparam_figures)

ROOT = Path(__file__).resolve().parent.parent
BENCH = "sp"
# sp_sparams_*.txt as the sp deck writes sp_sparams.txt, at 0.1 GHz and 1 to 40 GHz in 1 GHz steps:
# S11 and S22 -15 dB, S12 -40 dB, S21 12 dB with a 50 ps delay, and
#   sp_sparams_past.txt:   S21 7.99 dB at 14 GHz, S11 -7.99 dB at 4 GHz, S22 -5.99 dB at 10 GHz, S21's phase
#                          moved at 8 GHz so that the group delay is 20.1 ps lower at 7 than at 9 GHz,
#                          and S11, S12 at 30 GHz set so that K and mu are both 0.99 there
#   sp_sparams_within.txt: the same at 8.01, -8.01, -6.01 dB, 19.9 ps, K and mu 1.01
# the others are sp_sparams_within.txt with one fault each
# sp_op_*.txt as the deck writes sp_op.txt: 1.2 V, 30 mA from the supply; 286 uA at 0.55 V (AS) and
# 400 uA at 0.61 V (DF); sp_op_past.txt and sp_op_within.txt draw enough supply current for 45.01 and 44.99 mW
CASES = ROOT / "tests" / "cases"
TIGHT = 1e-6


def case_folder(tmp_path, sparams_case="sp_sparams_within.txt", op_case="sp_op_good.txt"):
    """A run folder holding the case files under the names that the deck writes."""
    if sparams_case is not None:
        shutil.copy(CASES / sparams_case, tmp_path / sparams.SPARAMS_FILE)
    if op_case is not None:
        shutil.copy(CASES / op_case, tmp_path / sparams.OP_FILE)
    return tmp_path


def polar(magnitude, degrees):
    return magnitude * cmath.exp(1j * math.radians(degrees))


def flat_vectors(freq_hz, s11=0.1, s21=4.0, s12=0.01, s22=0.1, delay_s=50e-12):
    """{S name: values} of a matched amplifier with a pure delay in S21."""
    freq = np.asarray(freq_hz, dtype=float)
    count = len(freq)
    return {"S_1_1": np.full(count, s11, dtype=complex),
            "S_2_1": s21 * np.exp(-2j * np.pi * freq * delay_s),
            "S_1_2": np.full(count, s12, dtype=complex),
            "S_2_2": np.full(count, s22, dtype=complex)}


STEP_SWEEP_HZ = np.arange(1, 401) * 0.1e9


# band picks: dips and peaks at either edge, in both orders

@pytest.mark.parametrize("lower, upper, value, at_hz", [
    (5.0, 6.0, 5.0, 3e9),
    (6.0, 5.0, 5.0, 15e9),
], ids=["lower_edge_lower", "upper_edge_lower"])
def test_least_sees_a_dip_at_either_edge(lower, upper, value, at_hz):
    freq = np.arange(1, 21) * 1e9
    values = np.full(len(freq), 10.0)
    values[2], values[14] = lower, upper
    print(f"least of dips {lower} at 3 GHz and {upper} at 15 GHz")
    assert least_in_band(freq, values, (3e9, 15e9)) == (pytest.approx(value), pytest.approx(at_hz))


@pytest.mark.parametrize("lower, upper, value, at_hz", [
    (-5.0, -6.0, -5.0, 3e9),
    (-6.0, -5.0, -5.0, 15e9),
], ids=["lower_edge_greater", "upper_edge_greater"])
def test_greatest_sees_a_peak_at_either_edge(lower, upper, value, at_hz):
    freq = np.arange(1, 21) * 1e9
    values = np.full(len(freq), -20.0)
    values[2], values[14] = lower, upper
    assert greatest_in_band(freq, values, (3e9, 15e9)) == (pytest.approx(value), pytest.approx(at_hz))


def test_points_outside_the_band_do_not_count():
    freq = np.arange(1, 21) * 1e9
    values = np.full(len(freq), 10.0)
    values[1], values[15] = -30.0, -40.0
    assert least_in_band(freq, values, (3e9, 15e9)) == (10.0, 3e9)
    assert greatest_in_band(freq, -values, (3e9, 15e9)) == (-10.0, 3e9)


def test_a_tie_takes_the_lowest_frequency():
    freq = np.arange(1, 21) * 1e9
    values = np.full(len(freq), 10.0)
    values[5] = values[9] = 4.0
    assert least_in_band(freq, values, (3e9, 15e9)) == (4.0, 6e9)


@pytest.mark.parametrize("outside, inside, edge_value, pick", [
    (0.0, 10.0, 5.0, "least"),
    (10.0, 0.0, 5.0, "greatest"),
])
def test_an_edge_between_sweep_points_is_interpolated(outside, inside, edge_value, pick):
    # points at 2.5, 3.5, ... GHz: the 3 GHz edge lies halfway between the first two
    freq = (np.arange(0, 14) + 2.5) * 1e9
    values = np.full(len(freq), inside)
    values[0] = outside
    band_freq, band_values = in_band(freq, values, (3e9, 15e9))
    print(f"edges {band_freq[0] / 1e9:g} and {band_freq[-1] / 1e9:g} GHz, "
          f"values {band_values[0]:g} and {band_values[-1]:g}")
    assert band_freq[0] == 3e9 and band_freq[-1] == 15e9
    assert band_values[0] == pytest.approx(edge_value)
    pick_in_band = least_in_band if pick == "least" else greatest_in_band
    assert pick_in_band(freq, values, (3e9, 15e9)) == (pytest.approx(edge_value), 3e9)


def test_the_upper_edge_between_sweep_points_is_interpolated():
    freq = (np.arange(0, 14) + 2.5) * 1e9
    values = np.full(len(freq), 10.0)
    values[-1] = 0.0  # 15.5 GHz; 15 GHz is a quarter of the way from 14.5 GHz
    values[-2] = 8.0
    assert least_in_band(freq, values, (3e9, 15e9)) == (pytest.approx(4.0), 15e9)


def test_complex_values_are_interpolated_by_parts():
    freq = np.array([2e9, 4e9, 14e9, 16e9])
    values = np.array([1 + 1j, 3 - 1j, 1j, 2j])
    _, band_values = in_band(freq, values, (3e9, 15e9))
    assert band_values[0] == pytest.approx(2 + 0j)
    assert band_values[-1] == pytest.approx(1.5j)


@pytest.mark.parametrize("freq_ghz, words", [
    ([3.5, 8, 16], "starts at 3.5 GHz, above the band's edge 3 GHz"),
    ([2, 8, 14.9], "ends at 14.9 GHz, short of the band's edge 15 GHz"),
    ([2, 9, 8, 16], "does not increase strictly"),
    ([2, math.nan, 16], "NaN"),
    ([2], "2 or more"),
])
def test_band_refuses_a_sweep_that_cannot_give_it(freq_ghz, words):
    freq = np.asarray(freq_ghz) * 1e9
    with pytest.raises(SparamError, match=words):
        least_in_band(freq, np.ones(len(freq)), (3e9, 15e9))


def test_a_sweep_end_off_by_rounding_stands_for_the_edge():
    freq = np.array([0.1e9, 20e9, 40e9 * (1 - 1e-9)])
    band_freq, _ = in_band(freq, np.ones(3), (0.1e9, 40e9))
    assert band_freq[-1] == freq[-1]


def test_pick_refuses_a_value_that_is_not_finite():
    freq = np.arange(1, 21) * 1e9
    values = np.full(len(freq), 10.0)
    values[6] = math.inf
    with pytest.raises(SparamError, match="K is not a finite number at 7 GHz"):
        least_in_band(freq, values, (3e9, 15e9), "K")


# K and mu against a hand calculation at one frequency

# S11 0.3 at -60 deg, S21 2.5 at 120 deg, S12 0.08 at 30 deg, S22 0.45 at -100 deg, in rectangular form
S11 = complex(0.15, -0.2598076211)
S21 = complex(-1.25, 2.1650635095)
S12 = complex(0.0692820323, 0.04)
S22 = complex(-0.0781416800, -0.4431634889)


def hand_k_and_mu(s11, s21, s12, s22):
    """K and mu written out in real arithmetic."""
    # Delta = S11 S22 - S12 S21
    delta_re = (s11.real * s22.real - s11.imag * s22.imag) - (s12.real * s21.real - s12.imag * s21.imag)
    delta_im = (s11.real * s22.imag + s11.imag * s22.real) - (s12.real * s21.imag + s12.imag * s21.real)
    s11_sq = s11.real ** 2 + s11.imag ** 2
    s22_sq = s22.real ** 2 + s22.imag ** 2
    delta_sq = delta_re ** 2 + delta_im ** 2
    s12_s21 = math.hypot(s12.real, s12.imag) * math.hypot(s21.real, s21.imag)
    k = (1 - s11_sq - s22_sq + delta_sq) / (2 * s12_s21)
    # S22 - conj(S11) Delta
    rest_re = s22.real - (s11.real * delta_re + s11.imag * delta_im)
    rest_im = s22.imag - (s11.real * delta_im - s11.imag * delta_re)
    return k, (1 - s11_sq) / (math.hypot(rest_re, rest_im) + s12_s21)


def one_point_network(s11, s21, s12, s22):
    return network([10e9, 11e9], {"S_1_1": [s11] * 2, "S_2_1": [s21] * 2, "S_1_2": [s12] * 2, "S_2_2": [s22] * 2})


def test_k_and_mu_against_a_hand_calculation():
    hand_k, hand_mu = hand_k_and_mu(S11, S21, S12, S22)
    two_port = one_point_network(S11, S21, S12, S22)
    code_k, code_mu = sparams.rollett_k(two_port)[0], mu(two_port.s)[0]
    print(f"K: hand {hand_k:.9f}, code {code_k:.9f}; mu: hand {hand_mu:.9f}, code {code_mu:.9f}")
    # Delta = 0.0463 - 0.1462j, K = 1.8275 and mu = 1.3991 to four places
    assert hand_k == pytest.approx(1.8275, abs=1e-4)
    assert hand_mu == pytest.approx(1.3991, abs=1e-4)
    assert code_k == pytest.approx(hand_k, rel=1e-9)
    assert code_mu == pytest.approx(hand_mu, rel=1e-9)


def test_mu_tells_the_ports_apart():
    # mu of the swapped ports (mu') differs by far more than the tolerance above
    hand_mu = hand_k_and_mu(S11, S21, S12, S22)[1]
    swapped_mu = mu(one_point_network(S22, S12, S21, S11).s)[0]
    print(f"mu {hand_mu:.6f}, with S11 and S22 swapped {swapped_mu:.6f}")
    assert abs(swapped_mu - hand_mu) > 1e-2


def test_swapped_s12_and_s21_show_in_s21_not_in_k_or_mu():
    # K and mu hold S12 and S21 only as their product, so they can't tell the two apart; |S21| does
    straight = one_point_network(S11, S21, S12, S22)
    swapped = one_point_network(S11, S12, S21, S22)
    assert sparams.rollett_k(swapped)[0] == pytest.approx(sparams.rollett_k(straight)[0], rel=1e-12)
    assert mu(swapped.s)[0] == pytest.approx(mu(straight.s)[0], rel=1e-12)
    freq = STEP_SWEEP_HZ
    vectors = flat_vectors(freq, s11=S11, s21=S21, s12=S12, s22=S22, delay_s=0)
    figures = dict(sparam_figures(freq, vectors)[0])
    assert figures["s21_min_db"] == pytest.approx(20 * math.log10(2.5), abs=TIGHT)
    vectors["S_2_1"], vectors["S_1_2"] = vectors["S_1_2"], vectors["S_2_1"]
    assert dict(sparam_figures(freq, vectors)[0])["s21_min_db"] == pytest.approx(20 * math.log10(0.08), abs=TIGHT)


def test_network_places_each_vector():
    two_port = one_point_network(S11, S21, S12, S22)
    assert two_port.s[0, 0, 0] == S11 and two_port.s[0, 1, 0] == S21
    assert two_port.s[0, 0, 1] == S12 and two_port.s[0, 1, 1] == S22
    assert two_port.s21.s[0, 0, 0] == S21


# figures of whole sweeps

def test_figures_of_a_flat_amplifier():
    figures, note = sparam_figures(STEP_SWEEP_HZ, flat_vectors(STEP_SWEEP_HZ))
    values = dict(figures)
    print(figures)
    assert values["s21_min_db"] == pytest.approx(20 * math.log10(4.0), abs=TIGHT)
    assert values["s11_max_db"] == pytest.approx(-20.0, abs=TIGHT)
    assert values["gd_ripple_ps"] == pytest.approx(0.0, abs=1e-6)
    assert "least K at" in note


def test_s21_to_22_ghz_sees_a_dip_past_15_ghz():
    freq = STEP_SWEEP_HZ
    vectors = flat_vectors(freq)
    s21 = vectors["S_2_1"]
    s21[np.isclose(freq, 20e9)] *= 10 ** ((9.99 - 20 * math.log10(4.0)) / 20)
    values = dict(sparam_figures(freq, vectors)[0])
    assert values["s21_min_db"] == pytest.approx(20 * math.log10(4.0), abs=TIGHT)
    assert values["s21_min_22g_db"] == pytest.approx(9.99, abs=TIGHT)
    assert values["s21_min_22g_db"] < 10


def test_group_delay_ripple_of_one_moved_phase():
    # moving S21's phase at one point by delta moves the delay on its neighbours by -+ delta / (2 d omega)
    freq = STEP_SWEEP_HZ
    vectors = flat_vectors(freq)
    delta_rad = 0.05
    vectors["S_2_1"][np.isclose(freq, 9e9)] *= cmath.exp(1j * delta_rad)
    ripple_ps = delta_rad / (2 * math.pi * 0.1e9) * 1e12
    values = dict(sparam_figures(freq, vectors)[0])
    print(f"ripple {values['gd_ripple_ps']:.6g} ps, expected {ripple_ps:.6g} ps")
    assert values["gd_ripple_ps"] == pytest.approx(ripple_ps, rel=1e-9)


def test_group_delay_refuses_a_coarse_sweep():
    # 100 ps at 5 GHz steps: S21 turns 180 deg a step
    freq = np.arange(0, 9) * 5e9 + 0.1e9
    with pytest.raises(SparamError, match="too coarse for a group delay"):
        sparam_figures(freq, flat_vectors(freq, delay_s=100e-12))


def test_zero_s21_fails():
    vectors = flat_vectors(STEP_SWEEP_HZ)
    vectors["S_2_1"][50] = 0
    with pytest.raises(SparamError, match=r"\|S21\| is zero at 5.1 GHz"):
        sparam_figures(STEP_SWEEP_HZ, vectors)


# case files: each figure just past and just within its limit

LIMITS = {"s21_min_db": ("min", 8), "s11_max_db": ("max", -8), "s22_max_db": ("max", -6), "k_min": ("min", 1),
          "mu_min": ("min", 1), "gd_ripple_ps": ("max", 20), "pdc_mw": ("max", 45)}


def test_every_figure_just_past_its_limit(tmp_path):
    values = dict(sparams.figures(case_folder(tmp_path, "sp_sparams_past.txt", "sp_op_past.txt"))[0])
    print(values)
    expected = {"s21_min_db": 7.99, "s11_max_db": -7.99, "s22_max_db": -5.99, "s21_min_22g_db": 7.99,
                "k_min": 0.99, "mu_min": 0.99, "gd_ripple_ps": 20.1, "pdc_mw": 45.01}
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=TIGHT), name
    for name, (kind, limit) in LIMITS.items():
        assert (values[name] < limit) if kind == "min" else (values[name] > limit), name


def test_every_figure_just_within_its_limit(tmp_path):
    values = dict(sparams.figures(case_folder(tmp_path, "sp_sparams_within.txt", "sp_op_within.txt"))[0])
    print(values)
    expected = {"s21_min_db": 8.01, "s11_max_db": -8.01, "s22_max_db": -6.01, "k_min": 1.01, "mu_min": 1.01,
                "gd_ripple_ps": 19.9, "pdc_mw": 44.99}
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=TIGHT), name
    for name, (kind, limit) in LIMITS.items():
        assert (values[name] >= limit) if kind == "min" else (values[name] <= limit), name


def test_pdc_is_the_sum_of_currents_times_voltages(tmp_path):
    values = dict(sparams.figures(case_folder(tmp_path))[0])
    # 1.2 V x 30 mA + 0.286 mA x 0.55 V + 0.400 mA x 0.61 V
    hand_mw = 36.0 + 0.1573 + 0.244
    print(f"pdc {values['pdc_mw']:.6f} mW, hand {hand_mw:.6f} mW")
    assert values["pdc_mw"] == pytest.approx(hand_mw, abs=1e-9)


def test_pdc_pairs_each_bias_voltage_with_its_own_current():
    point = {"v(vdd)": 1.2, "i(vvdd)": -0.03, "v(ibias_as)": 0.55, "i(vsense_as)": 286e-6,
             "v(ibias_df)": 0.61, "i(vsense_df)": 400e-6}
    crossed = dict(point, **{"i(vsense_as)": 400e-6, "i(vsense_df)": 286e-6})
    assert pdc_w(point) * 1e3 == pytest.approx(36.4013, abs=1e-9)
    assert pdc_w(crossed) * 1e3 == pytest.approx(36.39446, abs=1e-9)


@pytest.mark.parametrize("sparams_case, op_case, file, words", [
    ("sp_sparams_empty.txt", "sp_op_good.txt", sparams.SPARAMS_FILE, "empty"),
    ("sp_sparams_garbled.txt", "sp_op_good.txt", sparams.SPARAMS_FILE, "line 12: not all numbers"),
    ("sp_sparams_truncated.txt", "sp_op_good.txt", sparams.SPARAMS_FILE, "line 21: 4 values for 9 columns"),
    ("sp_sparams_missing_column.txt", "sp_op_good.txt", sparams.SPARAMS_FILE, "no column for S_1_2"),
    ("sp_sparams_short_sweep.txt", "sp_op_good.txt", sparams.SPARAMS_FILE, "ends at 20 GHz, short of"),
    ("sp_sparams_within.txt", "sp_op_empty.txt", sparams.OP_FILE, "empty"),
    ("sp_sparams_within.txt", "sp_op_garbled.txt", sparams.OP_FILE, "not all numbers"),
    ("sp_sparams_within.txt", "sp_op_missing_column.txt", sparams.OP_FILE, r"no column for i\(vsense_df\)"),
    ("sp_sparams_within.txt", "sp_op_two_points.txt", sparams.OP_FILE, "2 points where the deck sweeps one"),
    ("sp_sparams_within.txt", "sp_op_reversed.txt", sparams.OP_FILE, "the supply gives -0.036 W"),
    ("sp_sparams_within.txt", "sp_op_bias_reversed.txt", sparams.OP_FILE, "the df bias source gives"),
])
def test_figures_refuse_bad_files_naming_them(tmp_path, sparams_case, op_case, file, words):
    folder = case_folder(tmp_path, sparams_case, op_case)
    with pytest.raises(ValueError, match=words) as caught:
        sparams.figures(folder)
    print(caught.value)
    assert str(folder / file) in str(caught.value)


@pytest.mark.parametrize("sparams_case, op_case, file", [
    (None, "sp_op_good.txt", sparams.SPARAMS_FILE),
    ("sp_sparams_within.txt", None, sparams.OP_FILE),
])
def test_figures_refuse_a_missing_file(tmp_path, sparams_case, op_case, file):
    with pytest.raises(ValueError, match="no such file") as caught:
        sparams.figures(case_folder(tmp_path, sparams_case, op_case))
    assert str(tmp_path / file) in str(caught.value)


def test_post_script_exits_non_zero_on_a_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(case_folder(tmp_path, "sp_sparams_within.txt", None)))
    assert load_figures().main(["figures.py", "sp"]) == 1
    captured = capsys.readouterr()
    assert "sp_op.txt: no such file" in captured.err
    assert "=" not in captured.out


def test_post_script_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(case_folder(tmp_path, "sp_sparams_past.txt", "sp_op_past.txt")))
    assert load_figures().main(["figures.py", "sp"]) == 0
    out = capsys.readouterr().out
    print(out)
    for name in ("s21_min_db", "s11_max_db", "s22_max_db", "s21_min_22g_db", "k_min", "mu_min", "gd_ripple_ps",
                 "pdc_mw"):
        assert re.search(rf"(?m)^{name} = -?[\d.]+$", out), name
    assert re.search(r"(?m)^k_min = 0\.99$", out)


# the deck and the figure code agree

def test_deck_writes_what_the_figure_code_reads():
    deck = bench_decks.text(BENCH).lower()
    sparams_line = re.search(rf"(?m)^wrdata\s+{re.escape(sparams.SPARAMS_FILE)}\s+(.*)$", deck)
    op_line = re.search(rf"(?m)^wrdata\s+{re.escape(sparams.OP_FILE)}\s+(.*)$", deck)
    assert sparams_line and op_line
    assert set(sparams_line.group(1).split()) == {name.lower() for name in sparams.S_NAMES}
    op_names = {*sparams.SUPPLY, *(name for pair in sparams.BIAS.values() for name in pair)}
    assert set(op_line.group(1).split()) == op_names
    assert re.search(r"(?m)^xdut\s+in\s+out\s+vdd\s+0\s+ibias_as\s+ibias_df\s+asdfda\s*$", deck)
    assert re.search(r"(?m)^\.param\s+ibias_as_a=286u\s+ibias_df_a=286u\s*$", deck)


def test_deck_sweep_holds_the_band_edges():
    found = re.findall(r"(?im)^sp\s+lin\s+(\d+)\s+([\d.]+)g\s+([\d.]+)g\s*$", bench_decks.text(BENCH))
    assert len(found) == 1, "the sp deck holds no single 'sp lin N Fg Fg' line"
    count, start_ghz, stop_ghz = int(found[0][0]), float(found[0][1]), float(found[0][2])
    step_ghz = (stop_ghz - start_ghz) / (count - 1)
    assert (start_ghz, stop_ghz) == (0.1, 40.0)
    for edge_ghz in (3, 15, 22):
        steps = (edge_ghz - start_ghz) / step_ghz
        print(f"{edge_ghz} GHz is step {steps:.6f}")
        assert steps == pytest.approx(round(steps), abs=1e-9)
