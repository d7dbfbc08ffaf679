"""noise bench figures"""
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
from bench_post import load_figures

from odeline import bench_decks, spice
from odeline.blocks import asdfda
from odeline.rf import noise
from odeline.rf.noise import NoiseError, nf_db, nf_figures, source_noise_v2_per_hz
from odeline.tech import KIT_NAME
from odeline.wrdata import read_wrdata_real

ROOT = Path(__file__).resolve().parent.parent
BENCH = "noise"
# noise_spectrum_*.txt as the noise deck writes noise_spectrum.txt, 3 to 15 GHz in 1 GHz steps,
# the input noise at 6 dB of noise figure (onoise four times inoise), and
#   noise_spectrum_past.txt:   7.01 dB at 9 GHz
#   noise_spectrum_within.txt: 6.99 dB at 9 GHz
#   noise_spectrum_zero.txt:   no input noise at 12 GHz; noise_spectrum_short_band.txt ends at 12 GHz
# the others are noise_spectrum_within.txt with one fault each
CASES = ROOT / "tests" / "cases"
TIGHT = 1e-6
NF_MAX_DB = 7
# compare the bench with ngspice's own .sp noise at 9 GHz, the middle of the band
COMPARE_HZ = 9e9
COMPARE_TOLERANCE_DB = 0.3
TEMP_C = 27


def case_folder(tmp_path, case):
    """A run folder holding the case file under the name that the deck writes."""
    if case is not None:
        shutil.copy(CASES / case, tmp_path / noise.FILE)
    return tmp_path


def density_for(nf_db_value):
    """Input noise in V per root Hz that gives the noise figure nf_db_value."""
    return math.sqrt((10 ** (nf_db_value / 10) - 1) * source_noise_v2_per_hz())


# the figure against its definition

def test_source_noise_is_4kt0r_at_290_k():
    # 4 x 1.380649e-23 J/K x 290 K x 50 ohm
    assert source_noise_v2_per_hz() == pytest.approx(8.0077642e-19, rel=1e-7)


def test_noise_equal_to_the_source_is_3_db():
    freq = np.array([3e9, 15e9])
    density = np.full(2, math.sqrt(source_noise_v2_per_hz()))
    print(f"en = {density[0]:.6g} V/rtHz gives {nf_db(freq, density)[0]:.6f} dB")
    assert nf_db(freq, density) == pytest.approx(10 * math.log10(2), abs=TIGHT)


# greatest pick at either edge, in both orders

@pytest.mark.parametrize("lower_db, upper_db, value, at_hz", [
    (6.5, 6.4, 6.5, 3e9),
    (6.4, 6.5, 6.5, 15e9),
], ids=["lower_edge_greater", "upper_edge_greater"])
def test_greatest_at_either_edge(lower_db, upper_db, value, at_hz):
    freq = np.arange(2, 17) * 1e9
    values = np.full(len(freq), 5.0)
    values[1], values[13] = lower_db, upper_db
    figures, note = nf_figures(freq, [density_for(v) for v in values])
    print(figures, note)
    assert dict(figures)["nf_max_db"] == pytest.approx(value, abs=TIGHT)
    assert note.startswith(f"greatest noise figure at {at_hz / 1e9:g} GHz")


def test_points_outside_the_band_do_not_count():
    freq = np.arange(2, 17) * 1e9
    values = np.full(len(freq), 5.0)
    values[0], values[-1] = 9.0, 8.0
    figures = dict(nf_figures(freq, [density_for(v) for v in values])[0])
    assert figures["nf_max_db"] == pytest.approx(5.0, abs=TIGHT)


def test_an_edge_between_sweep_points_is_interpolated():
    # points at 2.5, 3.5, ... GHz: 3 GHz lies halfway between 10 dB outside and 6 dB inside
    freq = (np.arange(0, 14) + 2.5) * 1e9
    values = np.full(len(freq), 6.0)
    values[0] = 10.0
    figures, note = nf_figures(freq, [density_for(v) for v in values])
    print(figures, note)
    assert dict(figures)["nf_max_db"] == pytest.approx(8.0, abs=TIGHT)
    assert note.startswith("greatest noise figure at 3 GHz")


# case files: the figure just past and just within its limit

def test_figure_just_past_its_limit(tmp_path):
    values = dict(noise.figures(case_folder(tmp_path, "noise_spectrum_past.txt"))[0])
    print(values)
    assert values["nf_max_db"] == pytest.approx(7.01, abs=TIGHT)
    assert values["nf_max_db"] > NF_MAX_DB
    assert values["nf_min_db"] == pytest.approx(6.0, abs=TIGHT)


def test_figure_just_within_its_limit(tmp_path):
    values = dict(noise.figures(case_folder(tmp_path, "noise_spectrum_within.txt"))[0])
    print(values)
    assert values["nf_max_db"] == pytest.approx(6.99, abs=TIGHT)
    assert values["nf_max_db"] <= NF_MAX_DB


@pytest.mark.parametrize("case, words", [
    ("noise_spectrum_empty.txt", "empty"),
    ("noise_spectrum_garbled.txt", "line 6: not all numbers"),
    ("noise_spectrum_missing_column.txt", "no column for inoise_spectrum"),
    ("noise_spectrum_zero.txt", "is 0 at 12 GHz, not a positive number"),
    ("noise_spectrum_short_band.txt", "ends at 12 GHz, short of"),
    (None, "no such file"),
])
def test_figures_refuse_bad_files_naming_them(tmp_path, case, words):
    folder = case_folder(tmp_path, case)
    with pytest.raises(ValueError, match=words) as caught:
        noise.figures(folder)
    print(caught.value)
    assert str(folder / noise.FILE) in str(caught.value)


def test_nan_noise_fails():
    with pytest.raises(NoiseError, match="nan at 4 GHz"):
        nf_db([3e9, 4e9], [1e-9, math.nan])


def test_post_script_exits_non_zero_on_a_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert load_figures().main(["figures.py", "noise"]) == 1
    captured = capsys.readouterr()
    assert "noise_spectrum.txt: no such file" in captured.err
    assert "=" not in captured.out


def test_post_script_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(case_folder(tmp_path, "noise_spectrum_past.txt")))
    assert load_figures().main(["figures.py", "noise"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert re.search(r"(?m)^nf_max_db = 7\.01$", out)
    assert re.search(r"(?m)^nf_min_db = 6$", out)


# the deck and the figure code agree

def test_deck_writes_what_the_figure_code_reads():
    deck = bench_decks.text(BENCH).lower()
    line = re.search(rf"(?m)^wrdata\s+{re.escape(noise.FILE)}\s+(.*)$", deck)
    assert line and noise.INPUT_NOISE in line.group(1).split()
    assert re.search(r"(?m)^setplot\s+noise1\s*$", deck)
    assert re.search(r"(?m)^xdut\s+in\s+out\s+vdd\s+0\s+ibias_as\s+ibias_df\s+asdfda\s*$", deck)
    assert re.search(r"(?m)^\.param\s+ibias_as_a=286u\s+ibias_df_a=286u\s*$", deck)


def test_deck_source_and_load_are_noiseless_50_ohm():
    deck = bench_decks.text(BENCH).lower()
    assert re.search(rf"(?m)^rin\s+source\s+in\s+{noise.SOURCE_OHM}\s+noisy=0\s*$", deck)
    assert re.search(r"(?m)^rout\s+out\s+0\s+50\s+noisy=0\s*$", deck)
    assert re.search(r"(?m)^vin\s+source\s+0\s+dc\s+0\s+ac\s+1\s*$", deck)


def test_deck_sweep_holds_the_band_edges():
    found = re.findall(r"(?im)^noise\s+v\(out\)\s+vin\s+lin\s+(\d+)\s+([\d.]+)g\s+([\d.]+)g\s*$", bench_decks.text(BENCH))
    assert len(found) == 1, "the noise deck holds no single 'noise v(out) VIN lin N Fg Fg' line"
    count, start_ghz, stop_ghz = int(found[0][0]), float(found[0][1]), float(found[0][2])
    print(f"{count} points from {start_ghz} to {stop_ghz} GHz")
    assert (start_ghz, stop_ghz) == (3.0, 15.0)
    steps = (COMPARE_HZ / 1e9 - start_ghz) / ((stop_ghz - start_ghz) / (count - 1))
    assert steps == pytest.approx(round(steps), abs=1e-9)


# the bench against ngspice's .sp noise on the block at the typical corner

def sp_noise(deck):
    """The sp bench's deck with noise on, over the noise bench's sweep, writing NF and NFmin."""
    deck, sweeps = re.subn(r"(?m)^sp lin .*$", "sp lin 121 3g 15g 1", deck)
    deck, writes = re.subn(r"(?m)^wrdata sp_sparams.txt .*$", "wrdata sp_noise.txt NF NFmin", deck)
    # drop the KLU card: ngspice's KLU solver computes no noise and its .sp noise comes out wrong
    deck, solvers = re.subn(r"(?m)^\.option klu$", "", deck)
    assert sweeps == 1 and writes == 1 and solvers == 1, (
        "benches/sp.sp no longer holds one sp sweep, one wrdata of it and one KLU card")
    return deck


def run_block(bench, read, change=lambda deck: deck):
    """What read takes from a run of a bench on the block at the typical corner (27 C, ngspice's default)."""
    try:
        deck = change(asdfda.deck(bench, asdfda.netlist(), "typical"))
        return spice.run(deck, kit=KIT_NAME, read=read, timeout_s=300)[1]
    except (asdfda.DeckError, spice.SpiceError) as error:
        pytest.fail(str(error))


def read_sp_nf(folder):
    path = folder / "sp_noise.txt"
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    # NF and NFmin are written as complex pairs with a zero imaginary part
    return {float(words[0]): float(words[1]) for words in lines[1:]}


def read_bench_nf(folder):
    path = folder / noise.FILE
    freq_hz, vectors = read_wrdata_real(path, "frequency", [noise.INPUT_NOISE])
    return dict(zip(freq_hz, nf_db(freq_hz, vectors[noise.INPUT_NOISE])))


def at(values, freq_hz):
    return next(value for f, value in values.items() if abs(f - freq_hz) < 1e3)


def test_bench_against_sp_noise_at_9_ghz():
    bench_nf = run_block(BENCH, read_bench_nf)
    sp_nf = run_block("sp", read_sp_nf, sp_noise)
    # ngspice's .sp noise divides the block's noise by 4 k T at the circuit's temperature: refer
    # its F - 1 to 290 K as the bench does
    temp_k = TEMP_C + 273.15
    sp_290 = {f: 10 * math.log10(1 + (10 ** (value / 10) - 1) * temp_k / noise.T0_K) for f, value in sp_nf.items()}
    for ghz in (3, 9, 15):
        print(f"{ghz} GHz: bench {at(bench_nf, ghz * 1e9):.4f} dB, .sp {at(sp_290, ghz * 1e9):.4f} dB at 290 K "
              f"({at(sp_nf, ghz * 1e9):.4f} dB at {temp_k:g} K)")
    assert abs(at(bench_nf, COMPARE_HZ) - at(sp_290, COMPARE_HZ)) <= COMPARE_TOLERANCE_DB
