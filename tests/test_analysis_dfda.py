"""Gain equations against hand values, their own sums and bad inputs."""
import math

import numpy as np
import pytest

from odeline.analysis import dfda

Z0_OHM = 50.0
FC_HZ = 40e9
GM_S = 0.02


def line(z0_ohm=Z0_OHM, fc_hz=FC_HZ, **losses):
    omega_c = 2 * math.pi * fc_hz
    return dfda.Line(2 * z0_ohm / omega_c, 2 / (omega_c * z0_ohm), **losses)


def omega(*f_hz):
    return 2 * math.pi * np.array(f_hz, dtype=float)


LOW = omega(0.2e9)


def test_line_impedance_and_cutoff():
    drawn = line()
    print(f"z0 = {drawn.z0_ohm:.3f} ohm, fc = {drawn.omega_c_rad_s / 2 / math.pi / 1e9:.3f} GHz")
    assert drawn.z0_ohm == pytest.approx(Z0_OHM)
    assert drawn.omega_c_rad_s == pytest.approx(2 * math.pi * FC_HZ)


@pytest.mark.parametrize("n", [1, 2, 4])
def test_lossless_cda_gain_is_gm2_z2_n2_over_4(n):
    gain = dfda.cda_gain(LOW, GM_S, n, line(), line())[0]
    hand = GM_S ** 2 * Z0_OHM ** 2 * n ** 2 / 4
    print(f"n = {n}: gain {gain:.6g}, hand {hand:.6g}")
    assert gain == pytest.approx(hand, rel=1e-3)


def test_cda_gain_doubles_with_gm_times_root_two():
    hand = GM_S ** 2 * Z0_OHM ** 2 * 16 / 4
    assert dfda.cda_gain(LOW, math.sqrt(2) * GM_S, 4, line(), line())[0] == pytest.approx(2 * hand, rel=1e-3)


def test_lossless_gain_rises_as_one_over_one_minus_x2():
    # equal gate and drain lines: the lossless gain grows as 1 / (1 - x^2) towards the cut-off
    x = 0.6
    gain = dfda.cda_gain(omega(x * FC_HZ), GM_S, 1, line(), line())[0]
    assert gain == pytest.approx(GM_S ** 2 * Z0_OHM ** 2 / 4 / (1 - x ** 2), rel=1e-9)


def test_lossy_line_with_zero_loss_is_the_lossless_line():
    lossy = line(r_series_ohm=0.0, r_gate_ohm=0.0, r_shunt_ohm=math.inf)
    w = omega(1e9, 12e9, 30e9)
    assert np.allclose(dfda.as_gain_wot(w, GM_S, 2, lossy, lossy),
                       dfda.as_gain_wot(w, GM_S, 2, line(), line()), rtol=0, atol=0)


def test_attenuation_at_low_frequency_is_r_over_2z_plus_g_z_over_2():
    r_ohm, r_gate_ohm, rds_ohm = 1.5, 4.0, 800.0
    gate = line(r_series_ohm=r_ohm, r_gate_ohm=r_gate_ohm)
    drain = line(r_series_ohm=r_ohm, r_shunt_ohm=rds_ohm)
    alpha_g = dfda.attenuation_gate_np(LOW, gate)[0]
    alpha_d = dfda.attenuation_drain_np(LOW, drain)[0]
    print(f"alpha gate {alpha_g:.6g} Np, drain {alpha_d:.6g} Np per section")
    assert alpha_g == pytest.approx(r_ohm / (2 * Z0_OHM), rel=1e-3)
    assert alpha_d == pytest.approx(r_ohm / (2 * Z0_OHM) + Z0_OHM / (2 * rds_ohm), rel=1e-3)


def test_gate_resistance_loss_grows_with_frequency_squared():
    gate = line(r_gate_ohm=5.0)
    alpha = dfda.attenuation_gate_np(omega(2e9, 4e9), gate)
    assert alpha[1] / alpha[0] == pytest.approx(4, rel=0.02)


@pytest.mark.parametrize("reflection", [0.0, 1.0, 0.4 - 0.3j])
def test_closed_form_equals_the_sum_over_devices(reflection):
    gate = line(50, 45e9, r_series_ohm=1.0, r_gate_ohm=6.0)
    drain = line(70, 33e9, r_series_ohm=0.8, r_shunt_ohm=900.0)
    w = omega(1e9, 9e9, 21e9)
    n = 3
    gamma_d = dfda.propagation(w, drain, "drain")
    gates = [dfda.gate_voltage(w, 1.0, k, gate) for k in range(1, n + 1)]
    summed = dfda.as_load_current(dfda.forward_current(GM_S, gates, gamma_d),
                                  dfda.reverse_current(GM_S, gates, gamma_d, reflection), gamma_d)
    closed = dfda.as_current(w, 1.0, GM_S, n, gate, drain, reflection)
    assert np.allclose(summed, closed, rtol=1e-12)


def test_idle_end_open_gives_four_times_the_terminated_gain_at_low_frequency():
    wt = dfda.as_gain_wt(LOW, GM_S, 2, line(), line())[0]
    wot = dfda.as_gain_wot(LOW, GM_S, 2, line(), line())[0]
    print(f"wot / wt = {wot / wt:.5f}")
    assert wot / wt == pytest.approx(4, rel=1e-3)


def test_dual_feed_gain_is_that_of_twice_the_sections():
    gain = dfda.df_gain(LOW, GM_S, 2, line(), line())[0]
    assert gain == pytest.approx(dfda.cda_gain(LOW, GM_S, 4, line(), line())[0], rel=1e-3)


def test_dual_feed_unequal_feeds_in_both_orders_give_the_same_power():
    gate, drain = line(45, 35e9, r_series_ohm=1.0), line(60, 45e9, r_shunt_ohm=700.0)
    w = omega(3e9, 15e9)
    one = dfda.df_gain_fed(w, 1.0, 0.4 + 0.2j, GM_S, 2, gate, drain)
    other = dfda.df_gain_fed(w, 0.4 + 0.2j, 1.0, GM_S, 2, gate, drain)
    assert np.allclose(one, other, rtol=1e-12)
    left, right = dfda.df_end_currents(w, 1.0, 0.4 + 0.2j, GM_S, 2, gate, drain)
    assert not np.allclose(np.abs(left), np.abs(right))


def test_series_capacitor_divides_gm_and_capacitance():
    gm, c_tap, omega_g = dfda.series_capacitor_gate(0.03, 100e-15, 500e-15, 10.0)
    assert gm == pytest.approx(0.03 * 500 / 600)
    assert c_tap == pytest.approx(500e-15 * 100e-15 / 600e-15)
    assert omega_g == pytest.approx(1 / (10.0 * c_tap))


def test_amplifier_equal_sides_agree_in_both_combinations():
    a = dfda.Amplifier(2, 2, GM_S, GM_S, line(), line(), line(), line())
    w = omega(0.5e9, 8e9, 19e9)
    for left, right in [(0, 0), (1, 1)]:
        assert np.allclose(dfda.amplifier_gain(w, a, left, right, "voltage"),
                           dfda.amplifier_gain(w, a, left, right, "power"), rtol=1e-12)
    # one side open: voltage and power combination differ
    voltage = dfda.amplifier_gain(LOW, a, 0, 1, "voltage")[0]
    power = dfda.amplifier_gain(LOW, a, 0, 1, "power")[0]
    wt = dfda.amplifier_gain(LOW, a, 0, 0)[0]
    print(f"one side over wt: voltage {voltage / wt:.4f}, power {power / wt:.4f}")
    assert voltage / wt == pytest.approx(9 / 4, rel=1e-3)
    assert power / wt == pytest.approx(5 / 2, rel=1e-3)


def test_amplifier_terminated_over_cda_is_twice_gm_z_squared():
    for gm_z in (1.0, math.sqrt(2), 2.0):
        gm = gm_z / Z0_OHM
        a = dfda.Amplifier(2, 2, gm, gm, line(), line(), line(), line())
        ratio = dfda.amplifier_gain(LOW, a, 0, 0)[0] / dfda.cda_gain(LOW, gm, 4, line(), line())[0]
        assert ratio == pytest.approx(2 * gm_z ** 2, rel=1e-3)


def test_imbalance_reads_left_over_right_in_both_orders():
    w = omega(5e9)
    gain_db, phase_deg = dfda.side_imbalance(w, np.array([2.0 * np.exp(0.1j)]), np.array([1.0]))
    assert gain_db[0] == pytest.approx(20 * math.log10(2))
    assert phase_deg[0] == pytest.approx(math.degrees(0.1))
    gain_db, phase_deg = dfda.side_imbalance(w, np.array([1.0]), np.array([2.0 * np.exp(0.1j)]))
    assert gain_db[0] == pytest.approx(-20 * math.log10(2))
    assert phase_deg[0] == pytest.approx(-math.degrees(0.1))


def test_worst_abs_picks_the_greatest_magnitude_in_both_orders():
    assert dfda.worst_abs([0.2, -0.7, 0.5]) == -0.7
    assert dfda.worst_abs([0.5, -0.7, 0.2][::-1]) == -0.7
    assert dfda.worst_abs([0.3, 0.6]) == 0.6
    assert dfda.worst_abs([0.6, 0.3]) == 0.6


@pytest.mark.parametrize("values", [dict(l_h=-1e-9, c_f=1e-13), dict(l_h=0.0, c_f=1e-13),
                                    dict(l_h=1e-9, c_f=0.0), dict(l_h=float("nan"), c_f=1e-13),
                                    dict(l_h=1e-9, c_f=1e-13, r_series_ohm=-1.0),
                                    dict(l_h=1e-9, c_f=1e-13, r_shunt_ohm=0.0),
                                    dict(l_h="1n", c_f=1e-13)])
def test_bad_line_fails(values):
    with pytest.raises(dfda.AnalysisInputError):
        dfda.Line(**values)


@pytest.mark.parametrize("call", [
    lambda: dfda.cda_gain(omega(1e9), GM_S, 0, line(), line()),
    lambda: dfda.cda_gain(omega(1e9), GM_S, 2.5, line(), line()),
    lambda: dfda.cda_gain(omega(1e9), -GM_S, 2, line(), line()),
    lambda: dfda.cda_gain(omega(1e9), float("nan"), 2, line(), line()),
    lambda: dfda.cda_gain(omega(float("nan")), GM_S, 2, line(), line()),
    lambda: dfda.cda_gain(np.array([]), GM_S, 2, line(), line()),
    lambda: dfda.cda_gain(omega(-1e9), GM_S, 2, line(), line()),
    lambda: dfda.cda_gain(omega(FC_HZ), GM_S, 2, line(), line()),
    lambda: dfda.propagation(omega(1e9), line(), "source"),
    lambda: dfda.amplifier_gain(omega(1e9), dfda.Amplifier(2, 2, GM_S, GM_S, *[line()] * 4), 0, 0, "sum"),
    lambda: dfda.df_gain_fed(omega(1e9), 0.0, 0.0, GM_S, 2, line(), line()),
    lambda: dfda.side_imbalance(omega(1e9), np.array([0.0]), np.array([1.0])),
    lambda: dfda.side_imbalance(omega(1e9), np.array([1.0, 2.0]), np.array([1.0])),
    lambda: dfda.worst_abs([]),
    lambda: dfda.worst_abs([1.0, float("nan")]),
    lambda: dfda.to_db([0.0]),
    lambda: dfda.to_db([float("inf")]),
])
def test_bad_input_fails(call):
    with pytest.raises(dfda.AnalysisInputError):
        call()


def test_frequency_just_under_the_cutoff_is_accepted_and_at_it_refused():
    assert np.isfinite(dfda.cda_gain(omega(0.999 * FC_HZ), GM_S, 2, line(), line())).all()
    with pytest.raises(dfda.AnalysisInputError, match="cut-off"):
        dfda.cda_gain(omega(1.0001 * FC_HZ), GM_S, 2, line(), line())
