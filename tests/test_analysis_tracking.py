"""Gain equations against the ideal-element decks, lossless and lossy."""
import math
from pathlib import Path

import numpy as np
import pytest

from odeline.analysis import dfda
from odeline.analysis import ideal_decks as decks
from odeline.analysis import tracking

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"
Q_AT_10_GHZ = 11.0


def series_r(l_h):
    return 2 * math.pi * 10e9 * l_h / Q_AT_10_GHZ


REFERENCE = tracking.reference_sets()
# Four lines each: active-split gate and drain, dual-feed gate and drain, with gm of both devices
SETS = {
    "lossless, alike": REFERENCE["lossless"],
    "lossy, alike": REFERENCE["lossy"],
    "lossy, unlike, series capacitor": ((
        decks.LineSpec(0.4e-9, 122e-15, 2, r_series_ohm=series_r(0.4e-9), r_gate_ohm=8.0),
        decks.LineSpec(0.23e-9, 30e-15, 2, r_series_ohm=series_r(0.23e-9), r_shunt_ohm=900.0),
        decks.LineSpec(0.23e-9, 85e-15, 2, r_series_ohm=series_r(0.23e-9), r_gate_ohm=6.0, c_series_f=0.5e-12),
        decks.LineSpec(0.12e-9, 40e-15, 2, r_series_ohm=series_r(0.12e-9), r_shunt_ohm=650.0)), 0.035, 0.05),
}


def report(name, deviation):
    deviation_db, freq_hz = deviation
    print(f"{name}: worst deviation {deviation_db:+.3f} dB at {freq_hz / 1e9:.2f} GHz "
          f"(tolerance {tracking.TOLERANCE_DB} dB)")
    return deviation_db


@pytest.mark.parametrize("name", SETS)
def test_conventional_amplifier_tracks(name):
    (gate, drain, _, _), gm_s, _ = SETS[name]
    assert tracking.tracks(report(f"cda, {name}", tracking.track_cda(tracking.with_taps(gate, 4), tracking.with_taps(drain, 4), gm_s)))


@pytest.mark.parametrize("idle", ["terminated", "open"])
@pytest.mark.parametrize("name", SETS)
def test_active_split_stage_tracks(name, idle):
    (gate, drain, _, _), gm_s, _ = SETS[name]
    assert tracking.tracks(report(f"split stage {idle}, {name}", tracking.track_as_stage(gate, drain, gm_s, idle)))


@pytest.mark.parametrize("name", SETS)
def test_dual_feed_stage_tracks(name):
    (_, _, gate, drain), _, gm_s = SETS[name]
    assert tracking.tracks(report(f"dual feed, {name}", tracking.track_df_stage(gate, drain, gm_s)))


@pytest.mark.parametrize("case", ["wt", "wot", "one_side"])
@pytest.mark.parametrize("name", SETS)
def test_three_cases_stage_by_stage_track(name, case):
    lines, gm_as_s, gm_df_s = SETS[name]
    deviation = tracking.track_staged(*lines, gm_as_s, gm_df_s, case)
    assert tracking.tracks(report(f"stage by stage {case}, {name}", deviation))


@pytest.mark.parametrize("name", ["lossless, alike", "lossy, alike"])
def test_terminated_cascade_tracks(name):
    lines, gm_as_s, gm_df_s = SETS[name]
    deviation = tracking.track_cascade(*lines, gm_as_s, gm_df_s, "wt")
    assert tracking.tracks(report(f"cascade wt, {name}", deviation))


def pending_misses():
    if not PENDING.is_file():
        pytest.fail(f"{PENDING} is missing")
    rows = [line.split(None, 1) for line in PENDING.read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")]
    return {row[0]: (row[1] if len(row) > 1 else "") for row in rows if row[0].startswith("miss:")}


@pytest.mark.parametrize("case", ["wot", "one_side"])
@pytest.mark.parametrize("name", ["lossless, alike", "lossy, alike"])
def test_cascade_without_a_termination_is_listed_when_it_misses(name, case):
    # The stage equations see a matched interstage; a cascade that lost an idle termination has none
    lines, gm_as_s, gm_df_s = SETS[name]
    deviation_db = report(f"cascade {case}, {name}", tracking.track_cascade(*lines, gm_as_s, gm_df_s, case))
    key = f"miss:analysis_cascade_{case}"
    misses = pending_misses()
    if tracking.tracks(deviation_db):
        assert key not in misses, f"{key} is listed but the case tracks: drop the row"
    else:
        assert key in misses and misses[key].strip(), f"{key} misses by {deviation_db:+.2f} dB and is not listed"


def test_a_factor_of_two_in_power_is_caught():
    lines, gm_as_s, gm_df_s = SETS["lossless, alike"]
    sweep = tracking.sweep_for(*lines)
    freq_hz, deck_gain = tracking.staged_deck_gain(*lines, gm_as_s, gm_df_s, "wt", sweep)
    amplifier = tracking.equation_amplifier(*lines, gm_as_s, gm_df_s)
    equation = dfda.amplifier_gain(2 * math.pi * freq_hz, amplifier, 0.0, 0.0)
    assert tracking.tracks(tracking.worst_deviation_db(freq_hz, equation, deck_gain)[0])
    for factor in (2.0, 0.5):
        deviation_db = report(f"equation x {factor}", tracking.worst_deviation_db(freq_hz, factor * equation, deck_gain))
        assert not tracking.tracks(deviation_db)


def test_swapped_lines_are_caught():
    (gate, drain, _, _), gm_s, _ = SETS["lossy, unlike, series capacitor"]
    sweep = tracking.sweep_for(gate, drain)
    result = decks.run_as_stage(gate, drain, gm_s, sweep, "open", "open")
    # Swap the lines' L, C and series R; each tap keeps its own resistor
    swapped_gate = dfda.Line(drain.l_h, drain.c_f, drain.r_series_ohm, gate.r_gate_ohm * gate.c_f / drain.c_f)
    swapped_drain = dfda.Line(gate.l_h, gate.c_f, gate.r_series_ohm, 0.0, drain.r_shunt_ohm)
    equation = dfda.as_gain_wot(2 * math.pi * result.freq_hz, gm_s, 2, swapped_gate, swapped_drain, 1.0)
    assert not tracking.tracks(report("swapped lines", tracking.worst_deviation_db(result.freq_hz, equation, result.gain_left)))


def test_tolerance_edges():
    assert tracking.tracks(tracking.TOLERANCE_DB - 0.01)
    assert tracking.tracks(-(tracking.TOLERANCE_DB - 0.01))
    assert not tracking.tracks(tracking.TOLERANCE_DB + 0.01)
    assert not tracking.tracks(-(tracking.TOLERANCE_DB + 0.01))
    with pytest.raises(dfda.AnalysisInputError):
        tracking.tracks(float("nan"))


def test_worst_deviation_picks_the_greatest_magnitude_in_both_orders():
    freq_hz = np.array([1e9, 2e9, 3e9])
    deck = np.array([1.0, 1.0, 1.0])
    low_then_high = np.array([10 ** 0.02, 10 ** -0.09, 10 ** 0.05])
    assert tracking.worst_deviation_db(freq_hz, low_then_high, deck) == pytest.approx((-0.9, 2e9))
    assert tracking.worst_deviation_db(freq_hz[::-1], low_then_high[::-1], deck) == pytest.approx((-0.9, 2e9))
    rising = np.array([10 ** 0.05, 10 ** 0.01, 10 ** 0.08])
    assert tracking.worst_deviation_db(freq_hz, rising, deck) == pytest.approx((0.8, 3e9))


@pytest.mark.parametrize("equation, deck", [
    (np.array([1.0, 2.0]), np.array([1.0, 2.0, 3.0])),
    (np.array([1.0, float("nan"), 1.0]), np.array([1.0, 1.0, 1.0])),
    (np.array([1.0, 0.0, 1.0]), np.array([1.0, 1.0, 1.0])),
])
def test_garbled_gains_fail(equation, deck):
    with pytest.raises(dfda.AnalysisInputError):
        tracking.worst_deviation_db(np.array([1e9, 2e9, 3e9]), equation, deck)
