"""Gain device figures, mirror bias and power split."""
import math
from pathlib import Path

import pytest

from odeline.analysis import device
from odeline.analysis.device import BiasError, DeviceError, PowerLimits
from odeline.tech import KitError

CASES = Path(__file__).resolve().parent / "cases"
VGS_SWEEP_V = [round(0.40 + 0.05 * k, 2) for k in range(13)]
MIRROR_I_REF_A = 100e-6


@pytest.fixture(scope="module")
def sweeps():
    return {size: device.device_sweep(size, VGS_SWEEP_V, "tt") for size in ("as", "df")}


@pytest.fixture(scope="module")
def mirrors():
    # take one reference finger, so that 100 uA is the current per finger
    return {size: device.mirror_bias(MIRROR_I_REF_A, size, device.SIZES[size].devices_in_block, "tt",
                                     reference_fingers=1)
            for size in ("as", "df")}


@pytest.fixture(scope="module")
def choice():
    return device.choose_bias()


def at_vgs(figures, vgs_v):
    matches = [f for f in figures if f.vgs_v == pytest.approx(vgs_v)]
    assert len(matches) == 1
    return matches[0]


def test_id_and_gm_rise_with_vgs(sweeps):
    for size, figures in sweeps.items():
        print(f"device test: {size} id_ma {[round(f.id_a * 1e3, 3) for f in figures]}")
        print(f"device test: {size} gm_ms {[round(f.gm_s * 1e3, 2) for f in figures]}")
        for low, high in zip(figures, figures[1:]):
            assert high.id_a > low.id_a > 0
            assert high.gm_s > low.gm_s > 0


def test_op_and_ac_output_resistance_agree(sweeps):
    # allow Re(Y22) at 1 GHz a little junction and substrate loss above gds
    for figures in sweeps.values():
        for f in figures:
            assert f.rds_ac_ohm == pytest.approx(f.rds_ohm, rel=0.06)
            assert f.rds_ohm == pytest.approx(1 / f.gds_s)
            assert 5 < f.rg_ohm < 40


def test_df_over_as_gm_is_the_finger_ratio(sweeps):
    for as_figures, df_figures in zip(sweeps["as"], sweeps["df"]):
        ratio = df_figures.gm_s / as_figures.gm_s
        print(f"device test: vgs {as_figures.vgs_v:.2f} V gm_df/gm_as {ratio:.4f} (fingers 42/30 = 1.4)")
        assert ratio == pytest.approx(42 / 30, rel=0.02)


def test_gate_oxide_from_the_kit():
    folder = device.models_folder()
    tox_tt_m, eps = device.read_oxide(folder / "sg13g2_moslv_parm.lib", folder / "cornerMOSlv.lib", "tt")
    tox_ss_m, _ = device.read_oxide(folder / "sg13g2_moslv_parm.lib", folder / "cornerMOSlv.lib", "ss")
    print(f"device test: tox tt {tox_tt_m * 1e9:.4f} nm, ss {tox_ss_m * 1e9:.4f} nm, eps_r {eps}")
    assert tox_tt_m == pytest.approx(2.2404e-9)
    assert tox_ss_m == pytest.approx(1.04 * 2.2404e-9)
    assert device.gate_oxide_capacitance_f_per_m2() == pytest.approx(3.9 * 8.8541878128e-12 / 2.2404e-9)


def test_gate_oxide_of_the_case_files():
    tox_m, eps = device.read_oxide(CASES / "device_parm_good.lib", CASES / "device_corner_good.lib", "ss")
    assert tox_m == pytest.approx(1.04 * 2.2404e-9)
    assert eps == 3.9


@pytest.mark.parametrize("parm, corner_file, corner", [
    ("device_parm_no_toxo.lib", "device_corner_good.lib", "tt"),
    ("device_parm_garbled_toxo.lib", "device_corner_good.lib", "tt"),
    ("device_parm_good.lib", "device_corner_no_factor.lib", "tt"),
    ("device_parm_good.lib", "device_corner_good.lib", "ff"),
    ("device_parm_absent.lib", "device_corner_good.lib", "tt"),
])
def test_missing_or_garbled_oxide_fails(parm, corner_file, corner):
    with pytest.raises(DeviceError):
        device.read_oxide(CASES / parm, CASES / corner_file, corner)


def test_cgg_against_cox_times_gate_area(sweeps):
    # Compare with 2/3 Cox W L, the saturated channel without overlaps (Cox from toxo and epsroxo).
    # The AC Cgg at 1 GHz lands at 1.22 of it: the overlaps (lov 29 nm a side of 130 nm) and the RF
    # form's wider charge (dwq +0.48 um a finger, 61 fF against 49 fF with rfmode=0) outweigh the poly
    # depletion and inversion-layer depth that lower the intrinsic part. The op sum cgg + cgsol + cgdol
    # lands at 0.95, as the rfmode=1 op reports only part of the intrinsic charge. Windows of 1.10 to
    # 1.35 and 0.85 to 1.10 leave a factor of 2 either way (0.61 or 2.4, 0.47 or 1.9) far outside.
    for size, figures in sweeps.items():
        hand = device.hand_cgg_f(size)
        at = at_vgs(figures, 0.80)
        ac_ratio, op_ratio = at.cgg_ac_f / hand.saturated_f, at.cgg_f / hand.saturated_f
        print(f"device test: {size} Cox W L {hand.cox_wl_f * 1e15:.2f} fF, 2/3 of it {hand.saturated_f * 1e15:.2f} fF, "
              f"Cgg ac {at.cgg_ac_f * 1e15:.2f} fF (ratio {ac_ratio:.3f}), op {at.cgg_f * 1e15:.2f} fF "
              f"(ratio {op_ratio:.3f})")
        assert hand.saturated_f == pytest.approx(2 / 3 * hand.cox_wl_f)
        assert 1.10 <= ac_ratio <= 1.35
        assert 0.85 <= op_ratio <= 1.10


def test_mirror_output_over_ratio_current(mirrors):
    # Expect 8 to 12 % over the ratio at tt: the gain devices sit at VDS 1.2 V, the reference at its
    # VGS of 0.77 V, and at L 0.13 um gds x 0.43 V is about a tenth of the drain current.
    for size, mirror in mirrors.items():
        fingers = device.SIZES[size].fingers
        print(f"device test: {size} mirror vgs {mirror.vgs_v:.4f} V, i_out {mirror.i_out_a[0] * 1e3:.4f} mA, "
              f"ideal {mirror.i_ideal_a * 1e3:.4f} mA, vds error {mirror.vds_error_pct:.2f} %")
        assert mirror.i_ideal_a == pytest.approx(fingers * MIRROR_I_REF_A)
        assert len(mirror.i_out_a) == device.SIZES[size].devices_in_block
        for i_out_a in mirror.i_out_a:
            assert 1.08 < i_out_a / mirror.i_ideal_a < 1.12
    # expect one reference voltage, so the same current per finger in both sizes
    assert mirrors["as"].vgs_v == pytest.approx(mirrors["df"].vgs_v, abs=1e-5)
    assert mirrors["as"].i_out_a[0] / 30 == pytest.approx(mirrors["df"].i_out_a[0] / 42, rel=1e-4)


def test_choose_bias_meets_the_limits(choice):
    limits = choice.limits
    assert choice.i_ref_as_a == choice.i_ref_df_a
    assert (choice.mirror_ratio_as, choice.mirror_ratio_df) == (60, 42)
    assert choice.splits["tt"].gain_power_w <= limits.gain_power_tt_max_w == 38e-3
    for corner, split in choice.splits.items():
        assert split.reference_power_w <= limits.reference_power_max_w == 1e-3
        assert split.total_power_w <= limits.total_power_max_w == pytest.approx(42.75e-3)
        assert split.as_mirror.i_out_a[0] / 30 == pytest.approx(split.df_mirror.i_out_a[0] / 42, rel=1e-4)
    assert set(choice.splits) == {"tt", "ss", "ff", "sf", "fs"}
    assert choice.worst_corner == "ff"


def test_choose_bias_takes_the_largest_grid_current(choice):
    above = choice.i_ref_as_a + 1e-6
    split = device.power_split(above, above, "tt")
    print(f"device test: one step above, {above * 1e6:g} uA gives {split.gain_power_w * 1e3:.3f} mW at tt")
    assert split.gain_power_w > choice.limits.gain_power_tt_max_w


def test_power_split_gm_is_the_device_gm_at_the_mirror_vgs(choice):
    split = choice.splits["tt"]
    figures = device.device_figures("as", split.as_mirror.vgs_v)
    assert split.gm_as_s == pytest.approx(figures.gm_s)
    assert figures.id_a == pytest.approx(split.as_mirror.i_out_a[0], rel=1e-4)


def test_df_gate_at_vdd():
    faults = device.df_gate_at_vdd()
    assert list(faults) == ["tt", "ss", "ff"]
    assert faults["ss"].id_a < faults["tt"].id_a < faults["ff"].id_a
    for fault in faults.values():
        assert fault.power_both_w == pytest.approx(2 * 1.2 * fault.id_a)
        assert fault.gm_s > 0
    # expect the two DF devices alone to draw more than the whole 45 mW budget at tt
    assert faults["tt"].power_both_w > 45e-3


def grid_powers(gain_tt_mw, reference_mw, totals_mw):
    return ([1e-6, 2e-6, 3e-6], [p * 1e-3 for p in gain_tt_mw], [p * 1e-3 for p in reference_mw],
            {corner: [p * 1e-3 for p in powers] for corner, powers in totals_mw.items()})


LIMITS = PowerLimits(gain_power_tt_max_w=38e-3, reference_power_max_w=1e-3, total_power_max_w=42.75e-3)
UNDER = {"ss": [10, 20, 30], "ff": [11, 21, 31]}


@pytest.mark.parametrize("gain_tt_mw, reference_mw, totals_mw, index", [
    ([30, 35, 38], [0.5, 0.7, 1.0], UNDER, 2),
    ([30, 35, 38.001], [0.5, 0.7, 1.0], UNDER, 1),
    ([30, 35, 37], [0.5, 0.7, 1.001], UNDER, 1),
    ([30, 35, 37], [0.5, 0.7, 0.9], {"ss": [10, 20, 42.75], "ff": [11, 21, 42.751]}, 1),
    ([30, 35, 37], [0.5, 0.7, 0.9], {"ss": [10, 20, 42.751], "ff": [11, 21, 42.75]}, 1),
    ([30, 35, 37], [0.5, 0.7, 0.9], {"ss": [10, 20, 42.75], "ff": [11, 21, 42.75]}, 2),
])
def test_largest_within_limits_just_past_each_limit(gain_tt_mw, reference_mw, totals_mw, index):
    assert device.largest_within_limits(*grid_powers(gain_tt_mw, reference_mw, totals_mw), LIMITS) == index


def test_largest_within_limits_fails_when_nothing_fits():
    with pytest.raises(BiasError):
        device.largest_within_limits(*grid_powers([39, 40, 41], [0.5, 0.7, 0.9], UNDER), LIMITS)
    with pytest.raises(BiasError):
        device.largest_within_limits([1e-6, 2e-6], [1e-3], [1e-4, 2e-4], {"ss": [1e-3, 2e-3]}, LIMITS)
    with pytest.raises(DeviceError):
        device.largest_within_limits(*grid_powers([30, math.nan, 37], [0.5, 0.7, 0.9], UNDER), LIMITS)


def test_worst_corner_in_both_orders():
    assert device.worst_corner({"ss": 40e-3, "ff": 41e-3}) == ("ff", 41e-3)
    assert device.worst_corner({"ss": 41e-3, "ff": 40e-3}) == ("ss", 41e-3)
    assert device.worst_corner({"ff": 41e-3, "ss": 40e-3}) == ("ff", 41e-3)
    assert device.worst_corner({"ss": 41e-3, "ff": 41e-3}) == ("ss", 41e-3)
    with pytest.raises(BiasError):
        device.worst_corner({})


def test_mirror_ratio_of_40_or_more():
    assert device.mirror_ratio("as", 4) == 60
    assert device.mirror_ratio("df", 2) == 42
    assert device.mirror_ratio("as", 4, reference_fingers=1) == 120
    assert device.check_mirror_ratio(40) == 40
    assert device.check_mirror_ratio(device.mirror_ratio("as", 4, reference_fingers=3)) == 40
    with pytest.raises(BiasError):
        device.check_mirror_ratio(39.99)
    # refuse 1:28 (2 DF devices on 3 reference fingers) before any run
    with pytest.raises(BiasError):
        device.choose_bias(reference_fingers=3)


def test_figures_of_a_sample_log():
    log = (CASES / "device_figures_good.txt").read_text()
    figures, = device.figures_from_log(log, [("as", 0.8, 1.2)], "tt")
    assert figures.id_a == pytest.approx(3.893795e-3)
    assert figures.cgg_f == pytest.approx(4.454224e-15 + 2.299964e-14 + 1.998107e-14)
    assert figures.cgd_f == pytest.approx(-2.13868e-18 + 1.998107e-14)
    assert figures.cdd_f == pytest.approx(1.038535e-17 + 1.998107e-14 + 6.2306e-15)
    assert figures.cgg_ac_f == pytest.approx(3.84985e-4 / (2 * math.pi * 1e9))
    assert figures.rg_ohm == pytest.approx((1 / complex(2.539996e-6, 3.84985e-4)).real)
    assert figures.rds_ac_ohm == pytest.approx(1 / 8.013221e-4)


@pytest.mark.parametrize("case", ["device_figures_nan.txt", "device_figures_missing.txt",
                                  "device_figures_twice.txt", "device_figures_complex.txt"])
def test_garbled_figures_log_fails(case):
    with pytest.raises(DeviceError):
        device.figures_from_log((CASES / case).read_text(), [("as", 0.8, 1.2)], "tt")


def test_figures_log_of_fewer_points_than_asked_fails():
    with pytest.raises(DeviceError):
        device.figures_from_log((CASES / "device_figures_good.txt").read_text(),
                                [("as", 0.8, 1.2), ("as", 0.9, 1.2)], "tt")


def test_mirror_of_a_sample_log():
    sweep, = device.mirrors_from_log((CASES / "device_mirror_good.txt").read_text(),
                                     [("df", 2, 1, 100e-6, 1e-6, 3)], "tt")
    assert [point.i_ref_a for point in sweep] == pytest.approx([100e-6, 101e-6, 102e-6])
    assert sweep[2].i_out_a == (0.00477049, 0.00477049)
    assert sweep[0].vds_error_pct == pytest.approx((0.00468463 / (42 * 100e-6) - 1) * 100)


@pytest.mark.parametrize("case", ["device_mirror_missing.txt", "device_mirror_count.txt"])
def test_garbled_mirror_log_fails(case):
    with pytest.raises(DeviceError):
        device.mirrors_from_log((CASES / case).read_text(), [("df", 2, 1, 100e-6, 1e-6, 3)], "tt")


def test_unknown_size_or_corner_fails():
    with pytest.raises(DeviceError, match="size"):
        device.device_figures("cs", 0.8)
    with pytest.raises(DeviceError, match="corner"):
        device.device_sweep("as", [0.8], "tf")
    with pytest.raises(DeviceError, match="size"):
        device.mirror_bias(100e-6, "cs", 4)
    with pytest.raises(DeviceError, match="corner"):
        device.power_split(100e-6, 100e-6, "tf")
    with pytest.raises(DeviceError, match="size"):
        device.hand_cgg_f("cs")
    with pytest.raises(DeviceError):
        device.device_figures("as", math.nan)
    with pytest.raises(DeviceError):
        device.mirror_bias(-1e-6, "as", 4)
    with pytest.raises(DeviceError):
        device.mirror_bias(100e-6, "as", 0)


def test_kit_nokit_fails():
    with pytest.raises(KitError):
        device.device_figures("as", 0.8, kit="nokit")
    with pytest.raises(KitError):
        device.gate_oxide_capacitance_f_per_m2(kit="nokit")
    with pytest.raises(KitError):
        device.mirror_bias(100e-6, "as", 4, kit="nokit")


def test_ngspice_missing_from_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DeviceError, match="not on PATH"):
        device.device_figures("as", 0.8)


def test_failing_deck_fails():
    deck = "* unknown model\nXQ0 d g 0 0 sg13_no_such_device\n.control\nop\n.endc\n.end\n"
    with pytest.raises(DeviceError, match="ngspice failed"):
        device.run_ngspice(deck)
