"""Bench decks netlisted from the xschem testbenches"""
import importlib.util
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

import odeline.wrdata

REPO = Path(__file__).resolve().parents[1]
CONFIGS = [REPO / "signoff" / "primitives.toml", REPO / "signoff" / "asdfda.toml"]
CASES = REPO / "tests" / "cases"

# cells that each bench must instantiate by name
BENCH_CELLS = {
    "mos": {"nmos_f10_w1p25_l0p13_m3", "nmos_f14_w1p25_l0p13_m3"},
    "pair": {"pair_nmos_f10_w1p25_l0p13_m3"},
    "mirror": {"mirror_2to120_w1p25_l0p13", "mirror_2to84_w1p25_l0p13"},
    "cmim": {"cmim_w18p2_l18p2_r1_c1", "cmim_w28p8_l28p8_r2_c2", "cmim_w40p8_l40p8_r2_c2"},
    "rterm": {"rppd_w12_l2p04", "rppd_w6_l2p275", "rppd_w2_l38p42", "rppd_w6_l3p2"},
    "ind": {"ind_w6_s2p1_d43p7_n2", "ind_w8_s2p1_d72p08_n2", "ind_w8_s2p1_d86p56_n2", "ind_w4_s2p1_d94_n4",
            "ind_w4_s2p1_d36p34_n2", "ind_w6_s2p1_d49p04_n2", "ind_w3_s2p5_d80p54_n3"},
    "sp": {"asdfda"}, "split": {"asdfda"}, "noise": {"asdfda"}, "p1db": {"asdfda"},
}


def _benches():
    benches = []
    for config in CONFIGS:
        with config.open("rb") as file:
            for bench in tomllib.load(file)["bench"]:
                benches.append(pytest.param(config, bench, id=bench["name"]))
    return benches


BENCHES = _benches()


def _deck(bench):
    """The deck a bench runs: its own, or the one the line step takes for a command bench."""
    if "deck" in bench:
        return bench["deck"]
    if bench.get("command") != f"python3 benches/line_step.py {bench['name']}":
        pytest.fail(f"bench {bench['name']} has neither a deck nor the line step as its command")
    return f"build/benches/{bench['name']}.sp"


# fail on a missing or stale deck: `make benches` writes them, none is committed
def _deck_lines(bench):
    deck = REPO / _deck(bench)
    testbench = REPO / "benches" / f"tb_{bench['name']}.sch"
    if not deck.is_file():
        pytest.fail(f"{_deck(bench)} is missing: run `make benches`")
    if deck.stat().st_mtime < testbench.stat().st_mtime:
        pytest.fail(f"{_deck(bench)} is older than {testbench.relative_to(REPO)}: run `make benches`")
    return deck.read_text().splitlines()


# take the top level only: xschem appends the cells' subcircuits, which signoff drops
def _top_level(lines):
    top, depth = [], 0
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0:
            top.append(line)
    return top


def _control(lines):
    words = [line.strip() for line in lines]
    if ".control" not in words or ".endc" not in words:
        raise ValueError("the deck has no .control ... .endc section")
    start, end = words.index(".control"), words.index(".endc")
    return [line for line in words[start + 1:end] if line and not line.startswith("*")]


def written_vectors(lines):
    """{file name: (scale or None, {vector names})} that the deck's control section writes."""
    written = {}
    for line in _control(lines):
        words = line.split()
        if words[0] == "wrdata":
            if len(words) < 3:
                raise ValueError(f"wrdata with no vector: {line}")
            written[words[1]] = (None, {word.lower() for word in words[2:]})
        elif words[0] == "echo" and len(words) > 2 and words[-2] == ">":
            header = [word.lower() for word in words[1:-2]]
            written[words[-1]] = (header[0], set(header[1:]))
    return written


# pick plausible values: a sweep that no figure refuses, one point where a dc run has one
def _synthetic(names, values_per_vector, least_rows):
    columns = {name.lower(): 1 + values_per_vector * index for index, name in enumerate(names)}
    count = 1 if least_rows == 1 else 401
    rows = []
    for point in range(count):
        row = [1e8 + point * 1e8]
        for _ in names:
            row += [0.3, 0.01] if values_per_vector == 2 else [1e-3]
        rows.append(row)
    return columns, rows


def read_by_post(bench_name, monkeypatch):
    """{file name: (scale, {vector names})} that the post script asks for, from files of made-up values."""
    spec = importlib.util.spec_from_file_location("bench_figures", REPO / "benches" / "figures.py")
    figures = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(figures)
    asked = {}

    def recording_rows(path, scale_name, values_per_vector, names, least_rows):
        scale, vectors = asked.setdefault(Path(path).name, (scale_name, set()))
        vectors.update(name.lower() for name in names)
        return _synthetic(names, values_per_vector, least_rows)

    monkeypatch.setattr(odeline.wrdata, "_rows", recording_rows)
    try:
        figures.BENCHES[bench_name]("/nonexistent")
    except (ValueError, ArithmeticError):
        pass  # made-up values may fail a figure; only the reads matter here
    return asked


def test_every_bench_is_netlisted_from_its_testbench():
    assert BENCHES, "no bench in the signoff configurations"
    for parameter in BENCHES:
        _, bench = parameter.values
        assert _deck(bench) == f"build/benches/{bench['name']}.sp"
        assert (REPO / "benches" / f"tb_{bench['name']}.sch").is_file()
    print(f"{len(BENCHES)} benches, each from benches/tb_NAME.sch")


@pytest.mark.parametrize("config, bench", BENCHES)
def test_deck_has_the_testbench_as_its_title(config, bench):
    lines = _deck_lines(bench)
    assert lines[0].startswith("** sch_path: ")
    assert lines[0].endswith(f"benches/tb_{bench['name']}.sch")


@pytest.mark.parametrize("config, bench", BENCHES)
def test_deck_instantiates_its_cells_by_name(config, bench):
    top = _top_level(_deck_lines(bench))
    instantiated = {line.split()[-1] for line in top if line[:1].lower() == "x"}
    missing = BENCH_CELLS[bench["name"]] - instantiated
    print(f"{bench['name']}: {len(top)} top-level lines, cells {sorted(instantiated & BENCH_CELLS[bench['name']])}")
    assert not missing, f"{_deck(bench)} does not instantiate {sorted(missing)}"


@pytest.mark.parametrize("config, bench", BENCHES)
def test_deck_runs_ngspice_on_one_thread(config, bench):
    control = _control(_deck_lines(bench))
    assert "set num_threads=1" in control


@pytest.mark.parametrize("config, bench", BENCHES)
def test_deck_writes_only_what_its_post_script_reads(config, bench, monkeypatch):
    written = written_vectors(_deck_lines(bench))
    asked = read_by_post(bench["name"], monkeypatch)
    print(f"{bench['name']}: writes {sorted(written)}, the post script reads {sorted(asked)}")
    assert written, f"{_deck(bench)} writes no file"
    assert set(written) == set(asked), f"files written {sorted(written)}, read {sorted(asked)}"
    for name, (scale, vectors) in written.items():
        asked_scale, asked_vectors = asked[name]
        assert vectors == asked_vectors, f"{name}: written {sorted(vectors)}, read {sorted(asked_vectors)}"
        if scale is not None:
            assert scale == asked_scale, f"{name}: scale {scale}, read as {asked_scale}"


# hold the deck parser to a deck that writes an unread vector or none at all
def test_written_vectors_of_a_deck():
    lines = [".control", "wrdata a.txt v(x) I(Y)", "echo freq_hz p > b.txt", "echo $&freq >> b.txt", ".endc"]
    assert written_vectors(lines) == {"a.txt": (None, {"v(x)", "i(y)"}), "b.txt": ("freq_hz", {"p"})}
    with pytest.raises(ValueError):
        written_vectors([".control", "wrdata a.txt", ".endc"])
    with pytest.raises(ValueError):
        written_vectors(["wrdata a.txt v(x)"])


# build a scratch clone with one testbench of tests/cases in place of the project's
def _make_benches_with(tmp_path, case):
    clone = tmp_path / "clone"
    clone.mkdir()
    shutil.copy2(REPO / "Makefile", clone / "Makefile")
    shutil.copytree(REPO / "schematics", clone / "schematics")
    (clone / "benches").mkdir()
    shutil.copy2(CASES / case, clone / "benches" / "tb_broken.sch")
    env = dict(os.environ, HOME=str(tmp_path / "home"))
    env.pop("MAKEFLAGS", None)
    print(f"make benches with {case}")
    return subprocess.run(["make", "--no-print-directory", "benches"], cwd=clone, env=env,
                          capture_output=True, text=True, timeout=300), clone


@pytest.mark.parametrize("case", ["tb_undriven_node.sch", "tb_garbled.sch"])
def test_testbench_that_xschem_refuses_stops_make(tmp_path, case):
    result, clone = _make_benches_with(tmp_path, case)
    output = result.stdout + result.stderr
    assert result.returncode != 0, output[-2000:]
    assert re.search(r"testbench benches/tb_broken\.sch", output), output[-2000:]
    assert not (clone / "build" / "benches" / "broken.sp").exists()
