"""Lossless comparisons against a 4-section conventional amplifier."""
import math

import pytest

from odeline.analysis import dfda
from odeline.analysis import lossless


def rows_by_case(gm_z):
    rows = {row["case"]: row for row in lossless.comparison_rows(gm_z)}
    for case, row in rows.items():
        print(f"gm z0 {gm_z:.4f} {case}: voltage {row['voltage_db']:+.2f} dB, power {row['power_db']:+.2f} dB, "
              f"printed reflection {row['printed_reflection_db']:+.2f} dB, paper {row['paper_db']:+.1f} dB")
    return rows


def db(ratio):
    return 10 * math.log10(ratio)


def test_hand_values_at_gm_z_one():
    # terminated: 2 (gm z0)^2; open ends: 4 x that; one side: (1 + 2)^2 / 4 by voltage, (1 + 4) / 2 by power
    rows = rows_by_case(1.0)
    assert rows["wt"]["voltage_db"] == pytest.approx(db(2), abs=0.01)
    assert rows["wot"]["voltage_db"] == pytest.approx(db(8), abs=0.01)
    assert rows["one_side"]["voltage_db"] == pytest.approx(db(2 * 9 / 4), abs=0.01)
    assert rows["one_side"]["power_db"] == pytest.approx(db(2 * 5 / 2), abs=0.01)
    # the printed reverse factor (1 + reflection)/2 gives a terminated line the open line's current
    assert rows["wt"]["printed_reflection_db"] == pytest.approx(rows["wot"]["voltage_db"], abs=0.01)
    assert rows["wot"]["printed_reflection_db"] == pytest.approx(db(2 * 9), abs=0.01)


def test_gm_z_for_the_paper_terminated_figure():
    gm_z = lossless.gm_z_for(6.0)
    assert gm_z == pytest.approx(math.sqrt(10 ** 0.6 / 2))
    assert rows_by_case(gm_z)["wt"]["voltage_db"] == pytest.approx(6.0, abs=0.01)
    # open ends stay 6 dB over terminated at any gm z0: the paper's 12 dB is not the equations'
    rows = rows_by_case(gm_z)
    assert rows["wot"]["voltage_db"] - rows["wt"]["voltage_db"] == pytest.approx(db(4), abs=0.01)


def test_gm_z_just_under_and_over_the_paper_figure():
    gm_z = lossless.gm_z_for(6.0)
    assert rows_by_case(0.99 * gm_z)["wt"]["voltage_db"] < 6.0
    assert rows_by_case(1.01 * gm_z)["wt"]["voltage_db"] > 6.0


@pytest.mark.parametrize("gm_z", [0.0, -1.0, float("nan"), float("inf"), "1"])
def test_bad_gm_z_fails(gm_z):
    with pytest.raises(dfda.AnalysisInputError):
        lossless.comparison_rows(gm_z)


def test_unknown_case_fails():
    with pytest.raises(dfda.AnalysisInputError, match="unknown case"):
        lossless.over_cda_db(lossless.low_omega(), lossless.uniform_amplifier(1.0), "two_sides")


def test_cascade_matches_the_paper_terminated_and_one_side_figures():
    gm_z = lossless.gm_z_for(6.0)
    wt = lossless.cascade_over_cda_db(gm_z, "wt", 0.005)
    one_side = lossless.cascade_over_cda_db(gm_z, "one_side", 0.005)
    print(f"cascade at gm z0 {gm_z:.4f}: wt {wt:+.2f} dB, one side {one_side:+.2f} dB")
    assert wt == pytest.approx(6.0, abs=0.05)
    # one idle termination instead of two halves the interstage load: 6 dB more
    assert one_side - wt == pytest.approx(db(4), abs=0.05)


def test_cascade_with_open_ends_has_no_lossless_limit():
    # no resistor loads the interstage: the voltage on it rises as 1/f, the power as 1/f^2
    high = lossless.cascade_over_cda_db(1.0, "wot", 0.02)
    low = lossless.cascade_over_cda_db(1.0, "wot", 0.005)
    print(f"cascade wot at gm z0 1: {high:+.2f} dB at x 0.02, {low:+.2f} dB at x 0.005")
    assert low - high == pytest.approx(db(16), abs=0.3)


def test_cascade_unknown_case_fails():
    with pytest.raises(dfda.AnalysisInputError):
        lossless.cascade_over_cda_db(1.0, "both")
