"""rppd cells, the rterm bench and its figures."""
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from bench_post import load_figures

import klayout.db as db
import pytest

from odeline import bench_decks, library, spice, tech
from odeline.primitives import rppd
from odeline.layout import geom
from odeline.rf import rterm
from odeline.worst import FigureError
from odeline.wrdata import Garbled

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = "rterm"
FIGURES = ROOT / "benches" / "figures.py"
MODEL_CASE = CASES / "rterm_model_good.lib"
CORNER_CASE = CASES / "rterm_corner_good.lib"
# plain squares l/w leave out the model's width offset of 12 nm: 0.6% at w 2 um
HAND_TOLERANCE = 0.02
MODELS = ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ"
RESISTOR_LAYERS = ("PolyRes", "SalBlock", "pSD", "EXTBlock", "HeatRes", "GatPoly", "Cont", "Metal1")


def row_limits():
    """(min, max) of the row rterm_r_ratio, from the locked limits file."""
    rows = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())["spec"]
    row = next(row for row in rows if row["name"] == "rterm_r_ratio")
    return row["min"], row["max"]


def case_folder(tmp_path, case):
    """A run folder holding the case file under the name that the deck writes."""
    shutil.copy(CASES / case, tmp_path / rterm.RTERM_FILE)
    return tmp_path


def write_case(folder, ohms):
    """rterm_dc.txt as the deck writes it, at -10 and +10 mV. ohms: {tag: (drawn, bare)} in CELLS' order."""
    names, columns = ["v(f)"], []
    for tag, drawn_source, bare_source in rterm.CELLS.values():
        names += [f"i({drawn_source})", f"i({bare_source})"]
        columns += list(ohms[tag])
    lines = [" v-sweep" + "".join(f"{name:>18}" for name in names)]
    for volts in (-0.01, 0.01):
        lines.append(f"{volts: .10e} {volts: .10e}" + "".join(f" {volts / ohm: .10e}" for ohm in columns))
    (Path(folder) / rterm.RTERM_FILE).write_text("\n".join(lines) + "\n")
    return folder


def run_post(folder):
    return subprocess.run([sys.executable, str(FIGURES), "rterm"], cwd=ROOT,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True, timeout=60)


# figures from the bench's file

def test_post_reads_the_good_case(tmp_path):
    figures, note = rterm.figures(case_folder(tmp_path, "rterm_dc_good.txt"))
    values = dict(figures)
    assert values["r_w12_drawn_ohm"] == pytest.approx(50.3)
    assert values["r_w12_bare_ohm"] == pytest.approx(50.0)
    assert values["r_w12_ratio"] == pytest.approx(1.006)
    assert values["r_w6_ratio"] == pytest.approx(0.99)
    assert values["r_w2_drawn_ohm"] == pytest.approx(5010.0)
    assert values["r_w2_ratio"] == pytest.approx(1.002)
    assert values["r_ratio"] == pytest.approx(0.99)
    assert "from rppd_w6_l2p275" in note


def test_write_case_gives_the_good_case(tmp_path):
    written = dict(rterm.figures(write_case(tmp_path, {"w12": (50.3, 50.0), "w6": (108.9, 110.0),
                                                       "w2": (5010.0, 5000.0), "w6l3p2": (150.3, 150.0)}))[0])
    committed = dict(rterm.figures(case_folder(tmp_path, "rterm_dc_good.txt"))[0])
    assert list(written) == list(committed)
    assert written == pytest.approx(committed, rel=1e-9)


# each pair of cases swaps which cell is worst, below 1 and above 1
@pytest.mark.parametrize("ohms, ratio, cell", [
    ({"w12": (96.0, 100.0), "w6": (103.0, 100.0), "w2": (1000.0, 1000.0), "w6l3p2": (150.0, 150.0)}, 0.96, "rppd_w12_l2p04"),
    ({"w12": (103.0, 100.0), "w6": (96.0, 100.0), "w2": (1000.0, 1000.0), "w6l3p2": (150.0, 150.0)}, 0.96, "rppd_w6_l2p275"),
    ({"w12": (104.0, 100.0), "w6": (97.0, 100.0), "w2": (1000.0, 1000.0), "w6l3p2": (150.0, 150.0)}, 1.04, "rppd_w12_l2p04"),
    ({"w12": (97.0, 100.0), "w6": (104.0, 100.0), "w2": (1000.0, 1000.0), "w6l3p2": (150.0, 150.0)}, 1.04, "rppd_w6_l2p275"),
    ({"w12": (100.0, 100.0), "w6": (101.0, 100.0), "w2": (1020.0, 1000.0), "w6l3p2": (150.0, 150.0)}, 1.02, "rppd_w2_l38p42"),
], ids=["below_first", "below_second", "above_first", "above_second", "last"])
def test_post_takes_the_ratio_farthest_from_one(tmp_path, ohms, ratio, cell):
    figures, note = rterm.figures(write_case(tmp_path, ohms))
    assert dict(figures)["r_ratio"] == pytest.approx(ratio)
    assert f"from {cell}" in note


def test_farthest_in_both_orders():
    assert rterm.ratio_farthest_from_one({"a": (95.5, 100.0), "b": (104.0, 100.0)}) == (pytest.approx(0.955), "a")
    assert rterm.ratio_farthest_from_one({"b": (104.0, 100.0), "a": (95.5, 100.0)}) == (pytest.approx(0.955), "a")
    assert rterm.ratio_farthest_from_one({"a": (96.5, 100.0), "b": (104.0, 100.0)}) == (pytest.approx(1.04), "b")
    assert rterm.ratio_farthest_from_one({"b": (104.0, 100.0), "a": (96.5, 100.0)}) == (pytest.approx(1.04), "b")


def test_farthest_is_by_ratio_not_by_ohm():
    # a is off by the more ohms but by the smaller ratio
    assert rterm.ratio_farthest_from_one({"a": (5100.0, 5000.0), "b": (48.0, 50.0)})[1] == "b"


# each case stands just past or just inside one limit of the row; the figure must land there
@pytest.mark.parametrize("ohms, ratio, inside", [
    ({"w12": (94.9, 100.0), "w6": (104.0, 100.0), "w2": (1000.0, 1000.0), "w6l3p2": (150.0, 150.0)}, 0.949, False),
    ({"w12": (95.1, 100.0), "w6": (104.0, 100.0), "w2": (1000.0, 1000.0), "w6l3p2": (150.0, 150.0)}, 0.951, True),
    ({"w12": (96.0, 100.0), "w6": (105.1, 100.0), "w2": (1000.0, 1000.0), "w6l3p2": (150.0, 150.0)}, 1.051, False),
    ({"w12": (96.0, 100.0), "w6": (104.9, 100.0), "w2": (1000.0, 1000.0), "w6l3p2": (150.0, 150.0)}, 1.049, True),
], ids=["just_under_min", "just_over_min", "just_over_max", "just_under_max"])
def test_ratio_just_past_each_limit(tmp_path, ohms, ratio, inside):
    low, high = row_limits()
    printed = dict(rterm.figures(write_case(tmp_path, ohms))[0])["r_ratio"]
    assert printed == pytest.approx(ratio)
    assert (low <= printed <= high) is inside


@pytest.mark.parametrize("pairs, words", [
    ({}, "no cells"),
    ({"a": (0.0, 50.0)}, "drawn"),
    ({"a": (50.0, -50.0)}, "bare"),
    ({"a": (50.0, math.nan)}, "bare"),
    ({"a": (50.0,)}, "expected"),
])
def test_ratio_refuses_what_it_cannot_judge(pairs, words):
    with pytest.raises(FigureError, match=words):
        rterm.ratio_farthest_from_one(pairs)


@pytest.mark.parametrize("volts, amps, words", [
    ([0.01, 0.01], [1e-4, 2e-4], "does not move"),
    ([-0.01, 0.01], [1e-4, 1e-4], "open"),
    ([-0.01, 0.01], [1e-4, -1e-4], "not a positive"),
    ([0.01], [1e-4], "a chord needs 2"),
])
def test_chord_refuses_what_it_cannot_judge(volts, amps, words):
    with pytest.raises(rterm.RtermError, match=words):
        rterm.chord_ohm(volts, amps)


@pytest.mark.parametrize("case, words", [
    ("rterm_dc_missing_column.txt", r"no column for i\(vbw6\)"),
    ("rterm_dc_garbled.txt", "not all numbers"),
    ("rterm_dc_nan.txt", "NaN"),
    ("rterm_dc_one_row.txt", "1 voltage"),
    ("rterm_dc_open.txt", "rppd_w2_l38p42 drawn: no current change"),
])
def test_post_refuses_garbled_files(tmp_path, case, words):
    with pytest.raises(ValueError, match=words):
        rterm.figures(case_folder(tmp_path, case))


def test_post_refuses_a_missing_file(tmp_path):
    with pytest.raises(Garbled, match="no such file"):
        rterm.figures(tmp_path)


def test_post_refuses_a_header_of_another_analysis(tmp_path):
    text = (CASES / "rterm_dc_good.txt").read_text().replace("v-sweep", "frequency", 1)
    (tmp_path / rterm.RTERM_FILE).write_text(text)
    with pytest.raises(Garbled, match="v-sweep"):
        rterm.figures(tmp_path)


def test_post_script_on_a_missing_file_exits_non_zero(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert f"{rterm.RTERM_FILE}: no such file" in done.stderr
    assert "r_ratio" not in done.stdout


def test_post_script_on_a_garbled_file_exits_non_zero(tmp_path):
    done = run_post(case_folder(tmp_path, "rterm_dc_nan.txt"))
    assert done.returncode != 0 and "NaN" in done.stderr
    assert "=" not in done.stdout


def test_post_script_prints_name_equals_number(tmp_path):
    done = run_post(case_folder(tmp_path, "rterm_dc_good.txt"))
    assert done.returncode == 0, done.stderr
    assert "r_ratio = 0.99\n" in done.stdout
    assert "r_w12_drawn_ohm = 50.3\n" in done.stdout
    assert "r_w2_bare_ohm = 5000\n" in done.stdout


def test_post_script_has_the_bench():
    assert load_figures().BENCHES["rterm"] is rterm.figures


# the kit's rppd model, as read

def test_model_reader_takes_the_case_at_each_corner():
    for corner, sheet_ohm in (("typ", 300.0), ("wcs", 330.0), ("bcs", 270.0)):
        model = rppd.read_rppd_model(MODEL_CASE, CORNER_CASE, corner)
        assert model.sheet_ohm == pytest.approx(sheet_ohm)
        assert model.head_ohm_um == pytest.approx(40.0)
        assert model.width_offset_um == pytest.approx(0.015)  # 0.010 um from weff, 0.005 um from xw
    assert model.ohm(2.0, 4.0) == pytest.approx(270.0 * 4.0 / 2.015 + 2 * 40.0 / 2.0)


@pytest.mark.parametrize("old, new, words", [
    (".subckt rppd 1 2 bn", ".subckt rppx 1 2 bn", "0 subckt rppd"),
    ("+rzspec=40e-6", "+rzspec=40x-6", "rzspec = '40x-6' is not a number"),
    ("+rzspec=40e-6", "+rzspex=40e-6", "no parameter rzspec"),
    ("+weff=w+0.010e-6", "+weff=w*1.01", "is not 'w\\+<offset>'"),
    ("+rsh=rsh_rppd", "+rsh=rsh_rppd\n+rsh=rsh_rppd", "rsh 2 times"),
    ("+xw=0.005", "+xw=0.005\n+xl=0.01", "sets xl"),
])
def test_model_reader_refuses_a_garbled_model(tmp_path, old, new, words):
    text = MODEL_CASE.read_text()
    assert old in text
    path = tmp_path / "model.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(rppd.RppdModelError, match=words):
        rppd.read_rppd_model(path, CORNER_CASE)


@pytest.mark.parametrize("old, new, words", [
    (".LIB res_wcs", ".LIB res_wcx", "0 sections res_wcs"),
    ("  .param rsh_rppd  = 330.0", "  .param rsh_rppx  = 330.0", "no parameter rsh_rppd"),
    ("  .param rsh_rppd  = 330.0", "  .param rsh_rppd  = nan", "not finite"),
])
def test_model_reader_refuses_a_garbled_corner(tmp_path, old, new, words):
    path = tmp_path / "corner.lib"
    path.write_text(CORNER_CASE.read_text().replace(old, new))
    with pytest.raises(rppd.RppdModelError, match=words):
        rppd.read_rppd_model(MODEL_CASE, path, "wcs")


def test_model_reader_refuses_missing_files_and_corners(tmp_path):
    with pytest.raises(rppd.RppdModelError, match="cannot be read"):
        rppd.read_rppd_model(tmp_path / "none.lib", CORNER_CASE)
    with pytest.raises(rppd.RppdModelError, match="unknown res corner"):
        rppd.read_rppd_model(MODEL_CASE, CORNER_CASE, "nokit")


# the drawn cells

def _region(cell, name):
    layout = cell.layout()
    index = layout.find_layer(*tech.layer(name))
    return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()


def _labels(cell):
    found = []
    for name in ("Metal1.text", "Metal2.text", "TEXT"):
        index = cell.layout().find_layer(*tech.layer(name))
        if index is not None:
            found += [(shape.text.string, name, shape.text.x, shape.text.y)
                      for shape in cell.shapes(index).each(db.Shapes.STexts)]
    return found


def _um(value_dbu):
    return value_dbu * tech.DBU_UM


@pytest.mark.parametrize("name", list(library.RPPD_CELLS))
def test_cell_name_states_the_sizes(name):
    w_um, l_um, _ = library.RPPD_CELLS[name]
    _, top = library.build_rppd(name)
    assert top.name == name == rppd.rppd_name(w_um, l_um)


@pytest.mark.parametrize("name", list(library.RPPD_CELLS))
def test_body_is_drawn_at_w_and_l(name):
    w_um, l_um, _ = library.RPPD_CELLS[name]
    _, top = library.build_rppd(name)
    # the kit's resistor recognition: PolyRes under EXTBlock, SalBlock and pSD
    body = _region(top, "PolyRes") & _region(top, "EXTBlock") & _region(top, "SalBlock") & _region(top, "pSD")
    assert body.count() == 1 and body.is_box()
    box = body.bbox()
    assert _um(box.width()) == pytest.approx(l_um) and _um(box.height()) == pytest.approx(w_um)
    assert (body ^ _region(top, "PolyRes")).is_empty() and (body ^ _region(top, "HeatRes")).is_empty()
    # the heads are the only poly outside the body, one each end, as wide as the body
    heads = _region(top, "GatPoly") - body
    assert heads.count() == 2
    for head in heads.each():
        assert _um(head.bbox().height()) == pytest.approx(w_um)
        assert head.bbox().left == box.right or head.bbox().right == box.left


@pytest.mark.parametrize("name", list(library.RPPD_CELLS))
def test_all_resistor_layers_are_present(name):
    _, top = library.build_rppd(name)
    for layer in RESISTOR_LAYERS:
        assert not _region(top, layer).is_empty(), f"{name} has no {layer}"


@pytest.mark.parametrize("name", list(library.RPPD_CELLS))
def test_contacts_are_square_at_the_salblock_distance(name):
    _, top = library.build_rppd(name)
    cnt_dbu = geom.to_dbu(tech.rule_um("Cnt.a"))
    space_dbu = geom.to_dbu(tech.rule_um("Rppd.c"))
    salblock = _region(top, "SalBlock").bbox()
    contacts = list(_region(top, "Cont").each())
    assert contacts
    for contact in contacts:
        b = contact.bbox()
        assert b.width() == cnt_dbu and b.height() == cnt_dbu  # no contact bars
        assert min(abs(b.left - salblock.right), abs(salblock.left - b.right)) == space_dbu
    assert (_region(top, "Cont") - _region(top, "Metal1")).is_empty()


@pytest.mark.parametrize("name", list(library.RPPD_CELLS))
def test_two_labels_on_metal1_in_the_top_cell(name):
    _, top = library.build_rppd(name)
    labels = _labels(top)
    assert sorted(text for text, _, _, _ in labels) == ["MINUS", "PLUS"]
    metal = _region(top, "Metal1")
    pieces = set()
    for text, layer, x, y in labels:
        assert layer == "Metal1.text"
        touched = [k for k, piece in enumerate(metal.each()) if piece.inside(db.Point(x, y))]
        assert len(touched) == 1, f"{text} does not stand on one Metal1 piece"
        pieces.add(touched[0])
    assert len(pieces) == 2
    assert not any(inst for inst in top.each_inst())


@pytest.mark.parametrize("name", list(library.RPPD_CELLS))
def test_length_gives_the_target_at_typical(name):
    w_um, l_um, target_ohm = library.RPPD_CELLS[name]
    assert rppd.length_for_ohm(target_ohm, w_um) == pytest.approx(l_um)
    assert rppd.kit_rppd_model("typ").ohm(w_um, l_um) == pytest.approx(target_ohm, rel=0.002)


@pytest.mark.parametrize("name", list(library.RPPD_CELLS))
def test_schematic_holds_the_drawn_sizes(name):
    w_um, l_um, _ = library.RPPD_CELLS[name]
    text = (ROOT / "schematics" / f"{name}.sch").read_text()
    assert "{sg13g2_pr/rppd.sym}" in text
    assert float(re.search(r"(?m)^w=(\S+)$", text).group(1)) == pytest.approx(w_um * 1e-6)
    assert float(re.search(r"(?m)^l=(\S+)$", text).group(1)) == pytest.approx(l_um * 1e-6)
    assert re.search(r"(?m)^b=0$", text)


@pytest.mark.parametrize("w_um, l_um, plate_um, words", [
    (0.495, 2.0, 1.0, "Rppd.a"),
    (2.0, 0.495, 1.0, "Rppd.e"),
    (2.002, 2.0, 1.0, "grid"),
    (2.0, 2.0, 0.2, "M1.c1"),
])
def test_garbled_sizes_fail(w_um, l_um, plate_um, words):
    with pytest.raises(ValueError, match=words):
        rppd.rppd_termination(geom.new_layout(), w_um, l_um, plate_um)


def test_length_refuses_a_target_under_the_heads():
    with pytest.raises(ValueError, match="heads"):
        rppd.length_for_ohm(5.0, 12.0)
    with pytest.raises(ValueError, match="Rppd.e"):
        rppd.length_for_ohm(50.0, 3.0)


# the deck itself

def test_deck_leaves_models_temperature_and_cells_to_signoff():
    lines = bench_decks.text(BENCH).splitlines()
    assert lines[0].strip() and not lines[0].startswith("."), "the first line must be a title"
    cards = [line.split()[0].lower() for line in lines[1:] if line.strip() and not line.startswith("*")]
    for card in (".lib", ".temp", ".subckt", ".options", ".option", ".include"):
        assert card not in cards, f"the deck holds {card}"
    text = "\n".join(lines).lower()
    assert "set num_threads=1" in text
    assert f"wrdata {rterm.RTERM_FILE}" in text


@pytest.mark.parametrize("name", list(library.RPPD_CELLS))
def test_deck_pairs_each_cell_with_its_bare_rppd(name):
    w_um, l_um, _ = library.RPPD_CELLS[name]
    _, drawn_source, bare_source = rterm.CELLS[name]
    text = bench_decks.text(BENCH).lower()
    drawn_node = re.search(rf"(?m)^{drawn_source} f (\S+) dc 0$", text).group(1)
    bare_node = re.search(rf"(?m)^{bare_source} f (\S+) dc 0$", text).group(1)
    assert re.search(rf"(?m)^x\S+ {drawn_node} 0 {name}$", text)
    # accept the m=1 that the kit's rppd symbol always writes
    bare = re.search(rf"(?m)^x\S+ {bare_node} 0 0 rppd w=(\S+)u l=(\S+)u (?:m=1 )?b=0$", text)
    assert bare and float(bare.group(1)) == pytest.approx(w_um) and float(bare.group(2)) == pytest.approx(l_um)


def test_bench_cells_are_the_library_cells():
    assert list(rterm.CELLS) == list(library.RPPD_CELLS)


# hand calculation against the bench

def drawn_cells(folder):
    """A cells file in which each cell is the kit rppd at the w and l of its drawn body."""
    lines = []
    for name in library.RPPD_CELLS:
        _, top = library.build_rppd(name)
        box = _region(top, "PolyRes").bbox()
        lines += [f".subckt {name} PLUS MINUS",
                  f"XR1 PLUS MINUS 0 rppd w={_um(box.height()):g}u l={_um(box.width()):g}u b=0", ".ends"]
    path = Path(folder) / "drawn_cells.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def bench_deck(cells):
    """the rterm deck with the models, temperature and cells (a file) that signoff would give it."""
    lines = bench_decks.text(BENCH).splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([f"* {BENCH} with its cells from {cells.name}", MODELS, ".temp 27",
                      f'.include "{cells}"', *body, ".end", ""])


@pytest.fixture(scope="module")
def bench_figures(tmp_path_factory):
    cells = drawn_cells(tmp_path_factory.mktemp("rterm_cells"))
    try:
        _, (figures, _) = spice.run(bench_deck(cells), kit="ihp-sg13g2", read=rterm.figures, timeout_s=120)
    except spice.SpiceError as error:
        pytest.fail(str(error))
    return dict(figures)


@pytest.mark.parametrize("name", list(library.RPPD_CELLS))
def test_hand_calculation_against_the_bench(bench_figures, name):
    # sheet times squares plus two heads, from the kit's model files; w and l of the drawn body
    w_um, l_um, _ = library.RPPD_CELLS[name]
    tag = rterm.CELLS[name][0]
    model = rppd.kit_rppd_model("typ")
    squares = l_um / w_um
    heads_ohm = 2 * model.head_ohm_um / w_um
    hand_ohm = model.sheet_ohm * squares + heads_ohm
    bare_ohm = bench_figures[f"r_{tag}_bare_ohm"]
    drawn_ohm = bench_figures[f"r_{tag}_drawn_ohm"]
    print(f"{name}: sheet {model.sheet_ohm:g} ohm x {squares:.5g} squares + heads {heads_ohm:.5g} ohm "
          f"= {hand_ohm:.5g} ohm; bench bare {bare_ohm:.5g} ohm, drawn body {drawn_ohm:.5g} ohm")
    assert abs(bare_ohm / hand_ohm - 1) <= HAND_TOLERANCE
    assert abs(drawn_ohm / hand_ohm - 1) <= HAND_TOLERANCE
    # the drawn and bare columns are paired the right way round
    assert bench_figures[f"r_{tag}_ratio"] == pytest.approx(1, abs=1e-6)
