"""fT figures and the mos post script"""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from bench_post import load_figures

import numpy as np
import pytest

from odeline import bench_decks
from odeline.rf.ft import FtError, ft_hz, ft_ratio_min

ROOT = Path(__file__).resolve().parent.parent
# mos_ac_*.txt as benches/mos.sp writes mos_ac.txt, from h21 = fT/(j f) at 0.1, 1, 10, 100 and
# 1000 GHz: mos_ac_synthetic.txt holds fT 50, 60 and 62.5 GHz (nmos_f10 drawn, bare, finger by
# finger) and 45, 60 and 50 GHz (nmos_f14); the others are it with one fault each
CASES = ROOT / "tests" / "cases"
FIGURES = ROOT / "benches" / "figures.py"
FT_RATIO_MIN_LIMIT = 0.8  # row mos_ft_ratio_min, signoff/primitives.limits.toml


def case_folder(tmp_path, case):
    """A run folder holding the case file under the name that the deck writes."""
    shutil.copy(CASES / case, tmp_path / "mos_ac.txt")
    return tmp_path


def write_case(folder, ft_ghz):
    """mos_ac.txt as the deck writes it, from h21 = fT/(j f): i(drain) = 1 mA, i(gate) = j f 1 mA / fT.

    ft_ghz: {tag: (drawn, bare, fingers)}, the tags and sources of MOS_CELLS in its order.
    """
    freq_hz = [1e8, 1e9, 1e10, 1e11, 1e12]
    names, columns = [], []
    for tag, *sources in load_figures().MOS_CELLS.values():
        for (drain, gate), ft_device_ghz in zip(zip(sources[::2], sources[1::2]), ft_ghz[tag]):
            names += [f"i({drain})", f"i({gate})"]
            columns += [[1e-3, 0.0] for _ in freq_hz], [[0.0, f * 1e-3 / (ft_device_ghz * 1e9)] for f in freq_hz]
    lines = [" frequency" + "".join(f"  {name}  {name}" for name in names)]
    for row, f in enumerate(freq_hz):
        lines.append(f"  {f:.8e}" + "".join(f"  {column[row][0]:.8e}  {column[row][1]:.8e}" for column in columns))
    (Path(folder) / load_figures().MOS_FILE).write_text("\n".join(lines) + "\n")
    return folder


# ft_hz

def test_synthetic_h21_gives_back_ft():
    ft_given_hz = 57.3e9
    freq_hz = np.logspace(8, 12, 161)
    assert ft_hz(freq_hz, ft_given_hz / (1j * freq_hz)) == pytest.approx(ft_given_hz, rel=1e-9)


def test_single_pole_h21_crossing():
    # h21 = h0 / (1 + j f / fp) crosses 1 at fp * sqrt(h0^2 - 1); log-log steps of 6% hold it to 0.1%
    h0, fp_hz = 300.0, 0.2e9
    freq_hz = np.logspace(8, 12, 161)
    assert ft_hz(freq_hz, h0 / (1 + 1j * freq_hz / fp_hz)) == pytest.approx(fp_hz * math.sqrt(h0**2 - 1), rel=1e-3)


def test_first_crossing_is_taken():
    # |h21| comes back over 1 past the crossing (a resonance): the first fall through 1 is fT
    freq_hz = [1e9, 1e10, 1e11, 1e12]
    assert ft_hz(freq_hz, [10.0, 1.0, 0.5, 2.0]) == pytest.approx(1e10)


def test_real_magnitudes_are_taken_too():
    assert ft_hz([1e9, 1e11], [100.0, 1.0]) == pytest.approx(1e11)


@pytest.mark.parametrize("freq_hz, h21, words", [
    ([1e9, 1e10, 1e11], [100.0, 10.0, 2.0], "never falls to 1"),
    ([1e9, 1e10, 1e11], [0.9, 0.5, 0.1], "already at or under 1"),
    ([1e9, 1e10, 1e11], [100.0, math.nan, 0.1], "NaN"),
    ([1e9, 1e10, 1e11], [100.0, 10.0], "3 frequencies but 2"),
    ([1e9, 1e11, 1e10], [100.0, 1.0, 10.0], "does not increase"),
    ([1e9, 1e9, 1e10], [100.0, 10.0, 0.1], "does not increase"),
    ([1e9], [100.0], "at least 2"),
    ([], [], "at least 2"),
    ([0.0, 1e10], [100.0, 0.1], "positive frequencies"),
    ([1e9, 1e10], [100.0, 0.0], "zero"),
    ([1e9, "x"], [100.0, 0.1], "not numeric"),
])
def test_ft_refuses_what_it_cannot_judge(freq_hz, h21, words):
    with pytest.raises(FtError, match=words):
        ft_hz(freq_hz, h21)


# ft_ratio_min and the limit

def test_ratio_just_past_the_limit():
    under, _ = ft_ratio_min({"a": (79.9e9, 100e9)})
    over, _ = ft_ratio_min({"a": (80.1e9, 100e9)})
    assert under == pytest.approx(0.799) and over == pytest.approx(0.801)
    assert under < FT_RATIO_MIN_LIMIT < over


def test_least_when_the_first_cell_is_worse():
    assert ft_ratio_min({"a": (40e9, 60e9), "b": (55e9, 60e9)}) == (pytest.approx(40 / 60), "a")


def test_least_when_the_second_cell_is_worse():
    assert ft_ratio_min({"a": (55e9, 60e9), "b": (40e9, 60e9)}) == (pytest.approx(40 / 60), "b")


def test_least_is_by_ratio_not_by_ft():
    # a has the lower drawn fT but the better ratio
    assert ft_ratio_min({"a": (30e9, 31e9), "b": (50e9, 70e9)})[1] == "b"


@pytest.mark.parametrize("pairs, words", [
    ({}, "no cells"),
    ({"a": (0.0, 60e9)}, "drawn"),
    ({"a": (50e9, -60e9)}, "bare"),
    ({"a": (50e9, math.nan)}, "bare"),
    ({"a": (50e9,)}, "expected"),
])
def test_ratio_refuses_what_it_cannot_judge(pairs, words):
    with pytest.raises(FtError, match=words):
        ft_ratio_min(pairs)


# the post script

def test_post_reads_the_synthetic_case(tmp_path):
    figures, note = load_figures().mos(case_folder(tmp_path, "mos_ac_synthetic.txt"))
    values = dict(figures)
    assert values["ft_f10_drawn_ghz"] == pytest.approx(50.0)
    assert values["ft_f10_bare_ghz"] == pytest.approx(60.0)
    assert values["ft_f14_drawn_ghz"] == pytest.approx(45.0)
    assert values["ft_f14_ratio"] == pytest.approx(0.75)
    assert values["ft_ratio_min"] == pytest.approx(0.75)
    assert values["ft_f10_fingers_ghz"] == pytest.approx(62.5)
    assert values["ft_f10_wiring_ratio"] == pytest.approx(0.8)
    assert values["ft_f14_fingers_ghz"] == pytest.approx(50.0)
    assert values["ft_f14_wiring_ratio"] == pytest.approx(0.9)
    assert values["ft_wiring_ratio_min"] == pytest.approx(0.8)
    assert "least fT ratio from nmos_f14_w1p25_l0p13_m3" in note
    assert "least wiring ratio from nmos_f10_w1p25_l0p13_m3" in note


def test_write_case_gives_the_synthetic_case(tmp_path):
    # the helper and the committed case agree, so the cases below stand on the same ground
    written = dict(load_figures().mos(write_case(tmp_path, {"f10": (50, 60, 62.5), "f14": (45, 60, 50)}))[0])
    committed = dict(load_figures().mos(case_folder(tmp_path, "mos_ac_synthetic.txt"))[0])
    assert list(written) == list(committed)
    assert written == pytest.approx(committed, rel=1e-7)  # 9 digits written, as wrdata writes them


# each order crosses the pick of ft_ratio_min, so a swapped pair shows
@pytest.mark.parametrize("ft_ghz, ratio_min, ratio_cell, wiring_min, wiring_cell", [
    ({"f10": (50, 60, 62.5), "f14": (45, 60, 50)}, 0.75, "nmos_f14_w1p25_l0p13_m3", 0.8, "nmos_f10_w1p25_l0p13_m3"),
    ({"f10": (40, 60, 50), "f14": (45, 60, 60)}, 40 / 60, "nmos_f10_w1p25_l0p13_m3", 0.75, "nmos_f14_w1p25_l0p13_m3"),
], ids=["f10_wiring_worse", "f14_wiring_worse"])
def test_post_takes_the_least_wiring_ratio_in_both_orders(tmp_path, ft_ghz, ratio_min, ratio_cell, wiring_min,
                                                          wiring_cell):
    figures, note = load_figures().mos(write_case(tmp_path, ft_ghz))
    values = dict(figures)
    assert values["ft_wiring_ratio_min"] == pytest.approx(wiring_min)
    assert values["ft_ratio_min"] == pytest.approx(ratio_min)
    assert f"least wiring ratio from {wiring_cell}" in note
    assert f"least fT ratio from {ratio_cell}" in note


@pytest.mark.parametrize("column", ["i(vdw10)", "i(vgw10)", "i(vdw14)", "i(vgw14)"])
def test_post_refuses_a_missing_column_of_the_fingers(tmp_path, column):
    text = (CASES / "mos_ac_synthetic.txt").read_text()
    assert text.count(column) == 2
    (tmp_path / "mos_ac.txt").write_text(text.replace(column, column.replace("w", "x")))
    with pytest.raises(ValueError, match=rf"no column for {re.escape(column)}$"):
        load_figures().mos(tmp_path)


@pytest.mark.parametrize("case, words", [
    ("mos_ac_empty.txt", "empty"),
    ("mos_ac_garbled.txt", "not all numbers"),
    ("mos_ac_nan.txt", "NaN"),
    ("mos_ac_short_row.txt", "values for 25 columns"),
    ("mos_ac_missing_column.txt", r"no column for i\(vgb14\)"),
    ("mos_ac_no_crossing.txt", "never falls to 1"),
])
def test_post_refuses_garbled_files(tmp_path, case, words):
    with pytest.raises(ValueError, match=words):
        load_figures().mos(case_folder(tmp_path, case))


def run_post(folder, bench="mos"):
    return subprocess.run([sys.executable, str(FIGURES), bench], cwd=ROOT, env=os.environ | {"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True, timeout=60)


def test_post_script_on_a_missing_file_exits_non_zero(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "mos_ac.txt: no such file" in done.stderr
    assert "ft_ratio_min" not in done.stdout


def test_post_script_on_a_garbled_file_exits_non_zero(tmp_path):
    done = run_post(case_folder(tmp_path, "mos_ac_garbled.txt"))
    assert done.returncode != 0 and "not all numbers" in done.stderr
    assert "=" not in done.stdout


def test_post_script_prints_name_equals_number(tmp_path):
    done = run_post(case_folder(tmp_path, "mos_ac_synthetic.txt"))
    assert done.returncode == 0, done.stderr
    assert "ft_ratio_min = 0.75\n" in done.stdout
    assert "ft_f10_drawn_ghz = 50\n" in done.stdout
    assert "ft_f10_fingers_ghz = 62.5\n" in done.stdout
    assert "ft_wiring_ratio_min = 0.8\n" in done.stdout


def test_post_script_refuses_an_unknown_bench(tmp_path):
    assert run_post(tmp_path, bench="nobench").returncode != 0


# the deck itself (signoff help spec: signoff gives models, temperature and cells)

def test_mos_deck_leaves_models_temperature_and_cells_to_signoff():
    lines = bench_decks.text("mos").splitlines()
    assert lines[0].strip() and not lines[0].startswith("."), "the first line must be a title"
    cards = [line.split()[0].lower() for line in lines[1:] if line.strip() and not line.startswith("*")]
    for card in (".lib", ".temp", ".subckt", ".options", ".option"):
        assert card not in cards, f"the deck holds {card}"
    text = "\n".join(lines).lower()
    assert "set num_threads=1" in text
    assert f"wrdata {load_figures().MOS_FILE}" in text
    for cell in load_figures().MOS_CELLS:
        assert re.search(rf"(?m)^x\S+ \S+ \S+ 0 0 {cell}$", text), f"{cell} is not instantiated with S and B at 0"


def kit_device(text, drain_source):
    """{parameter: value} of the sg13_lv_nmos whose drain the DC source drain_source holds."""
    drain = re.search(rf"(?m)^{drain_source} (\S+) 0 dc ", text).group(1)
    found = re.findall(rf"(?m)^x\S+ {drain} \S+ 0 0 sg13_lv_nmos((?: \w+=\S+)+)$", text)
    assert len(found) == 1, f"{len(found)} kit devices on {drain}"
    return dict(word.split("=") for word in found[0].split())


def um(value):
    assert value.endswith("u"), value
    return float(value[:-1])


def test_mos_deck_fingers_are_the_bare_device_split_as_the_extraction_writes_it():
    text = bench_decks.text("mos").lower()
    assert f"wrdata {load_figures().MOS_FILE} " in text
    written = re.search(rf"(?m)^wrdata {load_figures().MOS_FILE} (.*)$", text).group(1).split()
    for tag, _, _, drain_bare, gate_bare, drain_fingers, gate_fingers in load_figures().MOS_CELLS.values():
        assert f"i({drain_fingers})" in written and f"i({gate_fingers})" in written, tag
        bare, fingers = kit_device(text, drain_bare), kit_device(text, drain_fingers)
        assert fingers["ng"] == "1" and fingers["pre_layout"] == "0" and fingers["rfmode"] == bare["rfmode"] == "1"
        assert "pre_layout" not in bare, "the row's reference is the kit's default pre_layout=1"
        assert fingers["l"] == bare["l"]
        assert um(fingers["w"]) == pytest.approx(um(bare["w"]) / int(bare["ng"]))
        assert int(fingers["m"]) == int(bare["ng"]) * int(bare["m"])
        # the gate source is the one on that device's gate
        gate = re.search(rf"(?m)^x\S+ \S+ (\S+) 0 0 sg13_lv_nmos.* m={fingers['m']} ", text).group(1)
        assert re.search(rf"(?m)^{gate_fingers} {gate} 0 dc ", text), tag
