"""split bench figures"""
import cmath
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from odeline import bench_decks
from bench_post import load_figures

from odeline.rf import split
from odeline.rf.split import SplitError, imbalance

ROOT = Path(__file__).resolve().parent.parent
BENCH = "split"
# split_ac_*.txt as the split deck writes split_ac.txt, 3 to 15 GHz in 1 GHz steps, both outputs
# delayed 60 ps so that their own phases wrap; ASL over ASR is 0.1 dB and 1 deg, and
#   split_ac_past.txt:   0.51 dB at 14 GHz and 5.01 deg at 4 GHz
#   split_ac_within.txt: 0.49 dB at 14 GHz and 4.99 deg at 4 GHz
#   split_ac_wrap.txt:   equal magnitudes; ASL at 179 and ASR at -179 deg at 6 GHz, ASL at -178.5 and
#                        ASR at 178.5 deg at 10 GHz, 91 and 90 deg elsewhere
#   split_ac_zero.txt:   ASR zero at 10 GHz; split_ac_short_band.txt ends at 12 GHz
# the others are split_ac_within.txt with one fault each
CASES = ROOT / "tests" / "cases"
TIGHT = 1e-6


def case_folder(tmp_path, case):
    """A run folder holding the case file under the name that the deck writes."""
    shutil.copy(CASES / case, tmp_path / split.FILE)
    return tmp_path


def outputs(freq_hz, ratio_at):
    """(left, right) with right a 60 ps delay and left right times the ratio given per frequency in GHz."""
    right = np.exp(-2j * np.pi * np.asarray(freq_hz) * 60e-12)
    ratios = np.array([ratio_at.get(round(f / 1e9, 3), cmath.rect(10 ** (0.1 / 20), math.radians(1)))
                       for f in freq_hz])
    return right * ratios, right


def ratio_of(db, degrees):
    return cmath.rect(10 ** (db / 20), math.radians(degrees))


FREQ_HZ = np.arange(2, 17) * 1e9


# greatest pick at either edge, in both orders

@pytest.mark.parametrize("lower_db, upper_db, value, at_hz", [
    (0.4, 0.3, 0.4, 3e9),
    (0.3, 0.4, 0.4, 15e9),
    (-0.4, 0.3, 0.4, 3e9),
    (0.3, -0.4, 0.4, 15e9),
], ids=["lower_first", "upper_first", "lower_negative", "upper_negative"])
def test_amplitude_imbalance_at_either_edge(lower_db, upper_db, value, at_hz):
    left, right = outputs(FREQ_HZ, {3: ratio_of(lower_db, 0), 15: ratio_of(upper_db, 0)})
    (amplitude_db, amplitude_at), _ = imbalance(FREQ_HZ, left, right)
    print(f"{lower_db} dB at 3 GHz, {upper_db} dB at 15 GHz: {amplitude_db:.6f} dB at {amplitude_at / 1e9:g} GHz")
    assert (amplitude_db, amplitude_at) == (pytest.approx(value, abs=TIGHT), at_hz)


@pytest.mark.parametrize("lower_deg, upper_deg, value, at_hz", [
    (4.0, 3.0, 4.0, 3e9),
    (3.0, 4.0, 4.0, 15e9),
    (-4.0, 3.0, 4.0, 3e9),
    (3.0, -4.0, 4.0, 15e9),
], ids=["lower_first", "upper_first", "lower_negative", "upper_negative"])
def test_phase_imbalance_at_either_edge(lower_deg, upper_deg, value, at_hz):
    left, right = outputs(FREQ_HZ, {3: ratio_of(0.1, lower_deg), 15: ratio_of(0.1, upper_deg)})
    _, (phase_deg, phase_at) = imbalance(FREQ_HZ, left, right)
    assert (phase_deg, phase_at) == (pytest.approx(value, abs=TIGHT), at_hz)


def test_an_edge_between_sweep_points_is_interpolated():
    # points at 2.5, 3.5, ... GHz; the ratio at 2.5 GHz is 1.2, at 3.5 GHz 1.0: 1.1 at the 3 GHz edge
    freq = (np.arange(0, 14) + 2.5) * 1e9
    right = np.ones(len(freq), dtype=complex)
    left = np.ones(len(freq), dtype=complex)
    left[0] = 1.2
    (amplitude_db, amplitude_at), _ = imbalance(freq, left, right)
    assert (amplitude_db, amplitude_at) == (pytest.approx(20 * math.log10(1.1), abs=TIGHT), 3e9)


def test_phase_near_180_is_not_averaged_across_the_wrap():
    # the ratio turns from 178 to -178 deg between 2.5 and 3.5 GHz: 180 deg at the edge, not 0
    freq = (np.arange(0, 14) + 2.5) * 1e9
    right = np.ones(len(freq), dtype=complex)
    left = np.full(len(freq), ratio_of(0, 1))
    left[0], left[1] = ratio_of(0, 178), ratio_of(0, -178)
    _, (phase_deg, phase_at) = imbalance(freq, left, right)
    assert (phase_deg, phase_at) == (pytest.approx(180, abs=1e-3), 3e9)


def test_a_tie_takes_the_lowest_frequency():
    left, right = outputs(FREQ_HZ, {5: ratio_of(0.3, 2), 9: ratio_of(-0.3, -2)})
    (_, amplitude_at), (_, phase_at) = imbalance(FREQ_HZ, left, right)
    assert (amplitude_at, phase_at) == (5e9, 5e9)


@pytest.mark.parametrize("freq_hz, words", [
    (np.arange(4, 17) * 1e9, "starts at 4 GHz"),
    (np.arange(2, 15) * 1e9, "ends at 14 GHz"),
])
def test_band_must_be_covered(freq_hz, words):
    left, right = outputs(freq_hz, {})
    with pytest.raises(ValueError, match=words):
        imbalance(freq_hz, left, right)


def test_lengths_must_agree():
    left, right = outputs(FREQ_HZ, {})
    with pytest.raises(SplitError, match="15 frequencies, 14 values"):
        imbalance(FREQ_HZ, left[:-1], right)


# case files

def test_figures_just_past_their_limits(tmp_path):
    figures, note = split.figures(case_folder(tmp_path, "split_ac_past.txt"))
    values = dict(figures)
    print(values, note)
    assert values["amp_imbalance_db"] == pytest.approx(0.51, abs=TIGHT)
    assert values["phase_imbalance_deg"] == pytest.approx(5.01, abs=TIGHT)
    assert values["amp_imbalance_db"] > 0.5 and values["phase_imbalance_deg"] > 5
    assert "amplitude imbalance at 14 GHz, phase at 4 GHz" in note


def test_figures_just_within_their_limits(tmp_path):
    values = dict(split.figures(case_folder(tmp_path, "split_ac_within.txt"))[0])
    print(values)
    assert values["amp_imbalance_db"] == pytest.approx(0.49, abs=TIGHT)
    assert values["phase_imbalance_deg"] == pytest.approx(4.99, abs=TIGHT)


def test_phase_difference_wraps_at_180(tmp_path):
    # 179 - (-179) = 358 deg is -2 deg; -178.5 - 178.5 = -357 deg is 3 deg
    figures, note = split.figures(case_folder(tmp_path, "split_ac_wrap.txt"))
    values = dict(figures)
    print(values, note)
    assert values["phase_imbalance_deg"] == pytest.approx(3.0, abs=TIGHT)
    assert values["amp_imbalance_db"] == pytest.approx(0.0, abs=TIGHT)
    assert "phase at 10 GHz" in note


@pytest.mark.parametrize("case, words", [
    ("split_ac_empty.txt", "empty"),
    ("split_ac_garbled.txt", "line 6: not all numbers"),
    ("split_ac_truncated.txt", "line 10: 4 values for 5 columns"),
    ("split_ac_missing_column.txt", r"no column for v\(xdut.asr\)"),
    ("split_ac_short_band.txt", "ends at 12 GHz, short of the band's edge 15 GHz"),
    ("split_ac_zero.txt", r"v\(xdut.asr\) is zero at 10 GHz"),
])
def test_figures_refuse_bad_files_naming_them(tmp_path, case, words):
    folder = case_folder(tmp_path, case)
    with pytest.raises(ValueError, match=words) as caught:
        split.figures(folder)
    print(caught.value)
    assert str(folder / split.FILE) in str(caught.value)


def test_figures_refuse_a_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file") as caught:
        split.figures(tmp_path)
    assert str(tmp_path / split.FILE) in str(caught.value)


def test_post_script_exits_non_zero_on_a_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert load_figures().main(["figures.py", "split"]) == 1
    captured = capsys.readouterr()
    assert "no such file" in captured.err
    assert "imbalance" not in captured.out


def test_post_script_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(case_folder(tmp_path, "split_ac_past.txt")))
    assert load_figures().main(["figures.py", "split"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert re.search(r"(?m)^amp_imbalance_db = 0\.51$", out)
    assert re.search(r"(?m)^phase_imbalance_deg = 5\.01$", out)


# the deck and the figure code agree

def test_deck_writes_what_the_figure_code_reads():
    deck = bench_decks.text(BENCH).lower()
    line = re.search(rf"(?m)^wrdata\s+{re.escape(split.FILE)}\s+(.*)$", deck)
    assert line and line.group(1).split() == [split.LEFT, split.RIGHT]
    assert re.search(r"(?m)^xdut\s+in\s+out\s+vdd\s+0\s+ibias_as\s+ibias_df\s+asdfda\s*$", deck)


def test_deck_sweep_holds_the_band_edges():
    found = re.findall(r"(?im)^ac\s+lin\s+(\d+)\s+([\d.]+)g\s+([\d.]+)g\s*$", bench_decks.text(BENCH))
    assert len(found) == 1, "the split deck holds no single 'ac lin N Fg Fg' line"
    assert (float(found[0][1]), float(found[0][2])) == (3.0, 15.0)
