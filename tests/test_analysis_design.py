"""Line values, cut-offs, gain estimates and fault predictions of the amplifier."""
import math
from dataclasses import replace

import numpy as np
import pytest

from odeline.analysis import design
from odeline.analysis import dfda

# Small-signal values near the typical corner's bias, fixed so that these tests run without the kit
DEVICES = design.Devices(gm_as_s=0.0227, cgg_as_f=62.0e-15, cdd_as_f=43.6e-15, rg_as_ohm=17.1, rds_as_ohm=1113.0,
                         gm_df_s=0.0317, cgg_df_f=86.6e-15, cdd_df_f=69.8e-15, rg_df_ohm=16.1, rds_df_ohm=790.0)


def test_proposed_values_follow_their_rules():
    values = design.propose(DEVICES)
    rows = design.cutoff_rows(DEVICES, values)
    print("\n".join(f"{row['line']}: z0 {row['z0_ohm']:.1f} ohm, fc {row['fc_hz'] / 1e9:.1f} GHz" for row in rows))
    assert rows[0]["z0_ohm"] == pytest.approx(50, rel=0.02)
    assert rows[3]["z0_ohm"] == pytest.approx(100, rel=0.02)
    assert rows[2]["fc_hz"] == pytest.approx(rows[0]["fc_hz"], rel=0.02)
    assert design.cutoffs_clear(DEVICES, values)


def test_cutoff_is_two_over_root_lc():
    rows = design.cutoff_rows(DEVICES, design.TABLE_1)
    hand_hz = 2 / math.sqrt(0.4e-9 * 2 * 62.0e-15) / (2 * math.pi)
    assert rows[0]["fc_hz"] == pytest.approx(hand_hz, rel=1e-9)
    # the series capacitor lightens the dual-feed gate line to Cc Cgg / (Cc + Cgg)
    c_tap_f = 0.5e-12 * 86.6e-15 / (0.5e-12 + 86.6e-15)
    assert rows[2]["fc_hz"] == pytest.approx(2 / math.sqrt(0.23e-9 * c_tap_f) / (2 * math.pi), rel=1e-9)
    assert rows[0]["over_22_ghz"] == pytest.approx(hand_hz / 22e9)


def test_lossless_s21_at_low_frequency_against_the_hand_product(monkeypatch):
    # G = 2 G_as G_df = 2 (gm_as^2 Zg Zint n^2 / 4) (gm_df'^2 Zdfg Zd m^2), n = m = 2, with the input's mismatch
    monkeypatch.setattr(design, "Q_AT_10_GHZ", math.inf)
    lossless = replace(DEVICES, rg_as_ohm=1e-9, rg_df_ohm=1e-9, rds_as_ohm=1e15, rds_df_ohm=1e15)
    values = design.TABLE_1
    a = design.amplifier(lossless, values)
    g_as = lossless.gm_as_s ** 2 * a.as_gate.z0_ohm * a.as_drain.z0_ohm * 4 / 4
    g_df = a.gm_df_s ** 2 * a.df_gate.z0_ohm * a.df_drain.z0_ohm * 4
    reflection = (a.as_gate.z0_ohm - 50) / (a.as_gate.z0_ohm + 50)
    hand_db = 10 * math.log10(2 * g_as * g_df * (1 - reflection ** 2))
    s21 = design.s21_db(np.array([0.05e9]), lossless, values)[0]
    print(f"s21 {s21:.3f} dB, hand {hand_db:.3f} dB")
    assert s21 == pytest.approx(hand_db, abs=0.01)


def test_band_min_interpolates_the_edges_and_picks_the_least_in_both_orders():
    freq_hz = np.array([2e9, 4e9, 6e9, 16e9])
    assert design.band_min_db(freq_hz, np.array([0.0, 10.0, 9.0, 20.0]), (3e9, 15e9)) == pytest.approx(5.0)
    assert design.band_min_db(freq_hz, np.array([20.0, 9.0, 10.0, 30.0]), (3e9, 15e9)) == pytest.approx(9.0)
    assert design.band_min_db(freq_hz, np.array([20.0, 10.0, 9.0, 30.0]), (3e9, 15e9)) == pytest.approx(9.0)


@pytest.mark.parametrize("freq_hz, values_db, band_hz", [
    (np.array([2e9, 4e9, 16e9]), np.array([1.0, 2.0]), (3e9, 15e9)),
    (np.array([2e9, 4e9, 16e9]), np.array([1.0, float("nan"), 2.0]), (3e9, 15e9)),
    (np.array([4e9, 2e9, 16e9]), np.array([1.0, 1.0, 2.0]), (3e9, 15e9)),
    (np.array([4e9, 8e9, 16e9]), np.array([1.0, 1.0, 2.0]), (3e9, 15e9)),
    (np.array([2e9, 8e9, 14e9]), np.array([1.0, 1.0, 2.0]), (3e9, 15e9)),
    (np.array([2e9]), np.array([1.0]), (3e9, 15e9)),
])
def test_band_min_refuses_garbled_input(freq_hz, values_db, band_hz):
    with pytest.raises(dfda.AnalysisInputError):
        design.band_min_db(freq_hz, values_db, band_hz)


@pytest.mark.parametrize("field", ["lg_h", "cc_f"])
@pytest.mark.parametrize("value", [0.0, -1e-9, float("nan")])
def test_bad_line_values_fail(field, value):
    with pytest.raises(dfda.AnalysisInputError):
        replace(design.TABLE_1, **{field: value})


def test_bad_devices_fail():
    with pytest.raises(dfda.AnalysisInputError):
        replace(DEVICES, gm_as_s=float("nan"))
    with pytest.raises(dfda.AnalysisInputError):
        replace(DEVICES, rds_df_ohm=0.0)


def test_shorted_series_capacitor_lowers_the_cutoff_and_moves_gain_with_the_bias():
    values = design.propose(DEVICES)
    freq_hz = np.array([15e9])
    clean_s21 = design.s21_db(freq_hz, DEVICES, values)[0]
    clean_fc = design.cutoff_rows(DEVICES, values)[2]["fc_hz"]

    class AtVdd:
        gm_s, cgg_ac_f, cdd_ac_f, rg_ohm, rds_ac_ohm = 0.0462, 92e-15, 72e-15, 15.0, 500.0

    shorted_s21, shorted_fc = design.cc_shorted(DEVICES, AtVdd, values, freq_hz)
    print(f"clean {clean_s21:.2f} dB, {clean_fc / 1e9:.1f} GHz; shorted {shorted_s21[0]:.2f} dB, {shorted_fc / 1e9:.1f} GHz")
    assert shorted_fc == pytest.approx(2 / math.sqrt(values.lint_h * 92e-15) / (2 * math.pi), rel=1e-5)
    assert shorted_fc < clean_fc
    # the same short at the clean bias: only the lost division and the lower cut-off act
    class AtBias:
        gm_s, cgg_ac_f, cdd_ac_f = DEVICES.gm_df_s, DEVICES.cgg_df_f, DEVICES.cdd_df_f
        rg_ohm, rds_ac_ohm = DEVICES.rg_df_ohm, DEVICES.rds_df_ohm

    same_bias_s21, _ = design.cc_shorted(DEVICES, AtBias, values, freq_hz)
    assert shorted_s21[0] > same_bias_s21[0]


def test_lint_scaled_by_one_leaves_the_sides_even():
    values = design.propose(DEVICES)
    gain_db, phase_deg, *_ = design.lint_scaled_imbalance(DEVICES, values, factor=1.0)
    assert gain_db == pytest.approx(0, abs=1e-6)
    assert phase_deg == pytest.approx(0, abs=1e-4)


def test_lint_scaled_by_one_and_a_half_unbalances_the_sides():
    values = design.propose(DEVICES)
    gain_db, phase_deg, *_ = design.lint_scaled_imbalance(DEVICES, values, factor=1.5)
    estimate_deg = design.lint_scaled_phase_estimate_deg(DEVICES, values)
    print(f"lint x1.5: {gain_db:+.3f} dB, {phase_deg:+.3f} deg; scaled section alone {estimate_deg:+.3f} deg")
    assert abs(phase_deg) > 0.5
    assert abs(phase_deg) < estimate_deg


def test_phase_estimate_against_the_lumped_dispersion():
    values = design.TABLE_1
    drain = design.amplifier(DEVICES, values).as_drain
    x = 2 * math.pi * 15e9 / drain.omega_c_rad_s
    hand_deg = math.degrees(2 * math.asin(x * math.sqrt(1.5)) - 2 * math.asin(x))
    assert design.lint_scaled_phase_estimate_deg(DEVICES, values) == pytest.approx(hand_deg, rel=1e-9)
