"""Pair and mirror figures"""
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bench_post import load_figures
from odeline.currents import CurrentError, imbalance_pct, layout_error_pct, single_point
from odeline.worst import FigureError, greatest

ROOT = Path(__file__).resolve().parent.parent
# pair_dc_*.txt and mirror_dc_*.txt as the pair and mirror decks write them: pair_dc_good.txt
# holds 3.89380446 and 3.89342 mA (imbalance 0.00987 %), mirror_dc_good.txt 18.5398 drawn and
# 18.6087 mA bare (as, 0.370 %) and 12.9745 and 13.0261 mA (df, 0.396 %); the others are one
# of them with one fault each
CASES = ROOT / "tests" / "cases"
FIGURES = ROOT / "benches" / "figures.py"
IMBALANCE_MAX_PCT = 1   # row pair_id_imbalance_pct, signoff/primitives.limits.toml
ERROR_MAX_PCT = 2       # row mirror_layout_error_pct


def test_imbalance_just_past_and_under_the_limit():
    print("currents: imbalance at 1 %")
    assert imbalance_pct(1.0101e-3, 1e-3) > IMBALANCE_MAX_PCT
    assert imbalance_pct(1e-3, 1.0101e-3) > IMBALANCE_MAX_PCT
    assert imbalance_pct(1.0099e-3, 1e-3) < IMBALANCE_MAX_PCT
    assert imbalance_pct(-1.0101e-3, -1e-3) == pytest.approx(imbalance_pct(1.0101e-3, 1e-3))


def test_layout_error_just_past_and_under_the_limit():
    print("currents: layout error at 2 %")
    assert layout_error_pct(1.0201e-3, 1e-3) > ERROR_MAX_PCT
    assert layout_error_pct(0.9799e-3, 1e-3) > ERROR_MAX_PCT
    assert layout_error_pct(1.0199e-3, 1e-3) < ERROR_MAX_PCT
    assert layout_error_pct(0.9801e-3, 1e-3) < ERROR_MAX_PCT
    # drawn over bare, not bare over drawn: 1.25 over 1 is 25 %, 1 over 1.25 is 20 %
    assert layout_error_pct(1.25, 1.0) == pytest.approx(25)
    assert layout_error_pct(1.0, 1.25) == pytest.approx(20)


@pytest.mark.parametrize("left, right", [(0.0, 1e-3), (1e-3, 0.0), (math.nan, 1e-3), (1e-3, math.inf),
                                         (1e-3, -1e-3), ("1e-3", 1e-3), (None, 1e-3), (True, 1e-3)])
def test_currents_that_tell_nothing_fail(left, right):
    with pytest.raises(CurrentError):
        imbalance_pct(left, right)
    with pytest.raises(CurrentError):
        layout_error_pct(left, right)


def test_greatest_in_both_orders():
    assert greatest({"as": 0.3, "df": 0.5}) == (0.5, "df")
    assert greatest({"df": 0.5, "as": 0.3}) == (0.5, "df")
    assert greatest({"as": 0.5, "df": 0.3}) == (0.5, "as")
    assert greatest({"df": 0.3, "as": 0.5}) == (0.5, "as")
    for bad in ({}, {"as": math.nan, "df": 0.3}, {"as": 0.3, "df": None}, {"as": True}):
        with pytest.raises(FigureError):
            greatest(bad)


def test_single_point():
    assert single_point([0.8], {"i(vdl)": [-1e-3]}, "x") == {"i(vdl)": -1e-3}
    with pytest.raises(CurrentError):
        single_point([0.7, 0.8], {"i(vdl)": [-1e-3, -2e-3]}, "x")
    with pytest.raises(CurrentError):
        single_point([], {"i(vdl)": []}, "x")


def _copy(tmp_path, case, name):
    shutil.copy(CASES / case, tmp_path / name)
    return tmp_path


def _run_post(tmp_path, bench, case, name):
    _copy(tmp_path, case, name)
    return subprocess.run([sys.executable, str(FIGURES), bench], env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""},
                          capture_output=True, text=True, cwd=ROOT)


def _printed(stdout):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in stdout.splitlines() if " = " in line}


def test_pair_post_prints_the_imbalance(tmp_path):
    print("currents: pair post script on pair_dc_good.txt")
    figures, note = load_figures().pair(_copy(tmp_path, "pair_dc_good.txt", "pair_dc.txt"))
    values = dict(figures)
    assert values["id_left_ma"] == pytest.approx(3.89380446)
    assert values["id_right_ma"] == pytest.approx(3.89342)
    assert values["id_imbalance_pct"] == pytest.approx(0.009874, rel=1e-3)
    result = _run_post(tmp_path, "pair", "pair_dc_good.txt", "pair_dc.txt")
    assert result.returncode == 0, result.stderr
    assert _printed(result.stdout)["id_imbalance_pct"] == pytest.approx(0.009874, rel=1e-3)


def test_mirror_post_prints_the_worst_error(tmp_path):
    print("currents: mirror post script on mirror_dc_good.txt")
    result = _run_post(tmp_path, "mirror", "mirror_dc_good.txt", "mirror_dc.txt")
    assert result.returncode == 0, result.stderr
    values = _printed(result.stdout)
    assert values["layout_error_as_pct"] == pytest.approx(0.37026, rel=1e-3)
    assert values["layout_error_df_pct"] == pytest.approx(0.39613, rel=1e-3)
    assert values["layout_error_pct"] == values["layout_error_df_pct"]
    assert "from the df mirror" in result.stdout


@pytest.mark.parametrize("bench, case, name", [
    ("pair", "pair_dc_missing_column.txt", "pair_dc.txt"),
    ("pair", "pair_dc_nan.txt", "pair_dc.txt"),
    ("pair", "pair_dc_garbled.txt", "pair_dc.txt"),
    ("pair", "pair_dc_two_points.txt", "pair_dc.txt"),
    ("pair", "pair_dc_opposite.txt", "pair_dc.txt"),
    ("pair", "pair_dc_good.txt", "elsewhere.txt"),
    ("mirror", "mirror_dc_missing_column.txt", "mirror_dc.txt"),
    ("mirror", "mirror_dc_zero_bare.txt", "mirror_dc.txt"),
    ("mirror", "mirror_dc_empty.txt", "mirror_dc.txt"),
])
def test_post_fails_on_a_bad_file(tmp_path, bench, case, name):
    print(f"currents: {bench} post script on {case}")
    result = _run_post(tmp_path, bench, case, name)
    assert result.returncode != 0
    assert "Error: figures.py" in result.stderr
    assert result.stdout.strip() == ""
