"""cmim arrays and the cmim bench"""
import math
import re
import shutil
import tomllib
from pathlib import Path

import klayout.db as db
import pytest
from bench_post import load_figures

from odeline import bench_decks, library, spice, tech
from odeline.layout import geom
from odeline.primitives.cmim import PORTS, bare_w_l_um, cmim_array, cmim_name, mim_area_um2
from odeline.rf import cmim
from odeline.rf.cmim import CapacitanceError, capacitance_f
from odeline.worst import FigureError, ratio_farthest_from_one

ROOT = Path(__file__).resolve().parent.parent
# cmim_ac_*.txt as the cmim deck writes cmim_ac.txt, from I = j omega C at 0.5, 1 and 2 GHz:
# cmim_ac_synthetic.txt holds drawn and bare 0.51 and 0.50 pF (cc), 4.85 and 5.0 pF (block),
# 10.1 and 10.0 pF (decap), bottom plate shunts 0.005, 0.03 and 0.06 pF; the others are it
# with one fault each
CASES = ROOT / "tests" / "cases"
BENCH = "cmim"
CONFIG = ROOT / "signoff" / "primitives.toml"
MODEL_FOLDER = Path("libs.tech") / "ngspice" / "models"
HAND_TOLERANCE = 0.02
HAND_RATIO_TOLERANCE = 1e-3


def case_folder(tmp_path, case):
    """A run folder holding the case file under the name that the deck writes."""
    shutil.copy(CASES / case, tmp_path / cmim.FILE)
    return tmp_path


def region(cell, name):
    layout = cell.layout()
    index = layout.find_layer(*tech.layer(name))
    return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()


def labels(cell):
    found = {}
    layout = cell.layout()
    for name in ("TopMetal1.text", "Metal5.text"):
        index = layout.find_layer(*tech.layer(name))
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            found[shape.text.string] = (name, shape.text.x, shape.text.y)
    return found


def bench_bare_w_l_um(tag):
    """w and l of the bare cap_cmim XB<tag> in the cmim deck."""
    # accept the m=1 that the kit's cap_cmim symbol always writes
    found = re.findall(rf"(?im)^XB{tag}\s+\S+\s+\S+\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u(?:\s+m=1)?\s*$",
                       bench_decks.text(BENCH))
    if len(found) != 1:
        pytest.fail(f"the cmim deck holds {len(found)} lines XB{tag} ... cap_cmim w=..u l=..u, not one")
    return float(found[0][0]), float(found[0][1])


# capacitance_f and ratio_farthest_from_one

def test_capacitance_from_current():
    assert capacitance_f(complex(1e-9, 2 * math.pi * 1e9 * 2e-12), 1e9) == pytest.approx(2e-12)


@pytest.mark.parametrize("current_a, freq_hz, words", [
    (complex(0, -1e-3), 1e9, "not a positive number"),
    (complex(1e-3, 0), 1e9, "not a positive number"),
    (complex(0, math.nan), 1e9, "not a positive number"),
    (complex(0, 1e-3), 0.0, "frequency"),
    (complex(0, 1e-3), math.nan, "frequency"),
])
def test_capacitance_refuses_what_it_cannot_judge(current_a, freq_hz, words):
    with pytest.raises(CapacitanceError, match=words):
        capacitance_f(current_a, freq_hz)


# each pair puts the worse cell first, then second; below 1 and above 1
@pytest.mark.parametrize("pairs, ratio, cell", [
    ({"a": (0.96, 1.0), "b": (1.02, 1.0)}, 0.96, "a"),
    ({"a": (1.02, 1.0), "b": (0.96, 1.0)}, 0.96, "b"),
    ({"a": (1.04, 1.0), "b": (0.98, 1.0)}, 1.04, "a"),
    ({"a": (0.98, 1.0), "b": (1.04, 1.0)}, 1.04, "b"),
    ({"a": (0.97, 1.0), "b": (0.99, 1.0)}, 0.97, "a"),
    ({"a": (1.01, 1.0), "b": (1.03, 1.0)}, 1.03, "b"),
], ids=["below_first", "below_second", "above_first", "above_second", "both_below", "both_above"])
def test_worst_ratio_in_both_orders(pairs, ratio, cell):
    assert ratio_farthest_from_one(pairs) == (pytest.approx(ratio), cell)


def test_worst_is_by_ratio_not_by_capacitance():
    # a has the larger shortfall in pF but the better ratio
    assert ratio_farthest_from_one({"a": (9.8, 10.0), "b": (0.48, 0.5)})[1] == "b"


def test_tie_takes_the_first_cell():
    assert ratio_farthest_from_one({"a": (1.03, 1.0), "b": (0.97, 1.0)})[1] == "a"


@pytest.mark.parametrize("pairs, words", [
    ({}, "no cells"),
    ({"a": (0.0, 1e-12)}, "drawn"),
    ({"a": (1e-12, -1e-12)}, "bare"),
    ({"a": (1e-12, math.nan)}, "bare"),
    ({"a": (1e-12,)}, "expected"),
])
def test_ratio_refuses_what_it_cannot_judge(pairs, words):
    with pytest.raises(FigureError, match=words):
        ratio_farthest_from_one(pairs)


# the figure code on case files

def test_figures_of_the_synthetic_case(tmp_path):
    figures, note = cmim.figures(case_folder(tmp_path, "cmim_ac_synthetic.txt"))
    values = dict(figures)
    assert values["c_cc_drawn_pf"] == pytest.approx(0.51)
    assert values["c_cc_bare_pf"] == pytest.approx(0.50)
    assert values["c_cc_ratio"] == pytest.approx(1.02)
    assert values["c_block_ratio"] == pytest.approx(0.97)
    assert values["c_decap_drawn_pf"] == pytest.approx(10.1)
    assert values["c_decap_ratio"] == pytest.approx(1.01)
    assert values["c_cc_bottom_shunt_pf"] == pytest.approx(0.005)
    assert values["c_block_bottom_shunt_pf"] == pytest.approx(0.03)
    assert values["c_decap_bottom_shunt_pf"] == pytest.approx(0.06)
    assert values["c_ratio"] == pytest.approx(0.97)
    assert values["c_ratio_min"] == pytest.approx(0.97)
    assert values["c_ratio_max"] == pytest.approx(1.02)
    assert "from cmim_w28p8_l28p8_r2_c2" in note


@pytest.mark.parametrize("case, words", [
    ("cmim_ac_garbled.txt", "not all numbers"),
    ("cmim_ac_nan.txt", "NaN"),
    ("cmim_ac_missing_column.txt", r"no column for i\(vpbdecap\)"),
    ("cmim_ac_no_1ghz.txt", "no point at 1e"),
    ("cmim_ac_reversed.txt", "cmim_w28p8_l28p8_r2_c2: capacitance .* not a positive number"),
])
def test_figures_refuse_garbled_files(tmp_path, case, words):
    with pytest.raises(ValueError, match=words):
        cmim.figures(case_folder(tmp_path, case))


def test_figures_refuse_a_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        cmim.figures(tmp_path)


def test_post_script_exits_non_zero_on_a_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert load_figures().main(["figures.py", "cmim"]) == 1
    captured = capsys.readouterr()
    assert "no such file" in captured.err
    assert "c_ratio" not in captured.out


def test_post_script_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(case_folder(tmp_path, "cmim_ac_synthetic.txt")))
    assert load_figures().main(["figures.py", "cmim"]) == 0
    assert re.search(r"(?m)^c_ratio = 0\.97$", capsys.readouterr().out)


# layout

def test_name_states_the_sizes():
    assert cmim_name(7.5, 7.5, 2, 2) == "cmim_w7p5_l7p5_r2_c2"
    assert cmim_name(18.2, 12.25, 1, 3) == "cmim_w18p2_l12p25_r1_c3"


def test_cells_are_listed_alike():
    with CONFIG.open("rb") as f:
        config = tomllib.load(f)
    deck = bench_decks.text(BENCH)
    assert list(cmim.CELLS) == list(library.CMIM_CELLS)
    for name, tag in cmim.CELLS.items():
        assert name in config["library"]["cells"]
        entries = [cell for cell in config["cell"] if cell["name"] == name]
        assert len(entries) == 1 and entries[0]["ports"] == " ".join(PORTS)
        assert re.search(rf"(?im)^X{tag}\s+\S+\s+\S+\s+{name}\s*$", deck), f"the cmim deck has no X{tag} of {name}"


@pytest.mark.parametrize("name", list(library.CMIM_CELLS))
def test_plates_are_one_shape_each(name):
    _, top = library.build_cmim(name)
    assert top.name == name
    assert region(top, "Metal5").count() == 1
    assert region(top, "TopMetal1").count() == 1
    assert (region(top, "MIM") - region(top, "Metal5")).is_empty()


@pytest.mark.parametrize("name", list(library.CMIM_CELLS))
def test_unit_count_and_size(name):
    unit_w_um, unit_l_um, rows, columns = library.CMIM_CELLS[name]
    _, top = library.build_cmim(name)
    units = list(region(top, "MIM").each())
    assert len(units) == rows * columns
    for unit in units:
        assert unit.is_box()
        assert unit.bbox().width() * tech.DBU_UM == pytest.approx(unit_w_um)
        assert unit.bbox().height() * tech.DBU_UM == pytest.approx(unit_l_um)


@pytest.mark.parametrize("name", list(library.CMIM_CELLS))
def test_every_unit_reaches_the_top_plate(name):
    _, top = library.build_cmim(name)
    mim, vias = region(top, "MIM"), region(top, "Vmim")
    assert (vias - mim).is_empty()
    assert (vias - region(top, "TopMetal1")).is_empty()
    assert mim.interacting(vias).count() == mim.count()


@pytest.mark.parametrize("name", list(library.CMIM_CELLS))
def test_ports_labelled_on_their_plates(name):
    _, top = library.build_cmim(name)
    found = labels(top)
    assert set(found) == set(PORTS)
    layer_plus, *plus_xy = found["PLUS"]
    layer_minus, *minus_xy = found["MINUS"]
    assert layer_plus == "TopMetal1.text" and layer_minus == "Metal5.text"
    assert region(top, "TopMetal1").interacting(db.Region(db.Box(*plus_xy, plus_xy[0] + 1, plus_xy[1] + 1))).count() == 1
    # MINUS stands on the bottom plate's margin, clear of the MIM and the top plate
    point = db.Region(db.Box(*minus_xy, minus_xy[0] + 1, minus_xy[1] + 1))
    assert not (point & region(top, "Metal5")).is_empty()
    assert (point & (region(top, "MIM") + region(top, "TopMetal1"))).is_empty()


@pytest.mark.parametrize("name", list(library.CMIM_CELLS))
def test_area_equals_the_bench_bare_device(name):
    unit_w_um, unit_l_um, rows, columns = library.CMIM_CELLS[name]
    _, top = library.build_cmim(name)
    drawn_um2 = region(top, "MIM").area() * tech.DBU_UM ** 2
    bare_w_um, bare_l_um = bench_bare_w_l_um(cmim.CELLS[name])
    assert (bare_w_um, bare_l_um) == pytest.approx(bare_w_l_um(unit_w_um, unit_l_um, rows, columns))
    assert drawn_um2 == pytest.approx(bare_w_um * bare_l_um, abs=1e-6)
    assert drawn_um2 == pytest.approx(mim_area_um2(unit_w_um, unit_l_um, rows, columns), abs=1e-6)


def test_largest_unit_that_the_kit_allows():
    side_um = math.sqrt(tech.rule_um("Mim.g"))
    cmim_array(geom.new_layout(), side_um, side_um, 1, 1)
    with pytest.raises(ValueError, match="MIM.g"):
        cmim_array(geom.new_layout(), side_um + 0.001, side_um, 1, 1)


def test_smallest_unit_that_holds_a_via():
    room_um = tech.rule_um("TV1.a") + 2 * max(tech.rule_um("Mim.d"), tech.rule_um("TV1.d"))
    cmim_array(geom.new_layout(), room_um, room_um, 1, 1)
    with pytest.raises(ValueError, match="holds no Vmim"):
        cmim_array(geom.new_layout(), room_um - 0.001, room_um, 1, 1)
    with pytest.raises(ValueError, match="MIM.a"):
        cmim_array(geom.new_layout(), tech.rule_um("Mim.a") - 0.001, room_um, 1, 1)


@pytest.mark.parametrize("sizes, words", [
    ((10.0, 10.0, 0, 2), "rows and columns"),
    ((10.0, 10.0, 2, 1.5), "rows and columns"),
    ((10.0005, 10.0, 1, 1), "grid"),
])
def test_garbled_sizes_fail(sizes, words):
    with pytest.raises(ValueError, match=words):
        cmim_array(geom.new_layout(), *sizes)


# hand calculation: C = CJ x area + CJSW x edge, CJ and CJSW of the kit's cmim_core read from its
# model files, against the bench at typical with the cells as their schematics (make netlists)

def model_coefficients(model_path, corner_path, section):
    """(CJ in F/um2, CJSW in F/um) of cmim_core; a parameter name is looked up in the corner section.

    The kit's cap_cmim passes w and l to cmim_core in um (w/sf with sf = 1e-6), so CJ and CJSW
    hold per um2 and per um.
    """
    text = Path(model_path).read_text()
    model = re.search(r"(?im)^\.model\s+cmim_core\s+C\s*\((.*?)\)", text)
    if model is None:
        raise ValueError(f"{model_path}: no .model cmim_core C (...)")
    values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", model.group(1)))
    coefficients = []
    for key in ("CJ", "CJSW"):
        if key not in values:
            raise ValueError(f"{model_path}: cmim_core has no {key}")
        word = values[key]
        try:
            coefficients.append(float(word))
            continue
        except ValueError:
            pass
        corner = Path(corner_path).read_text()
        block = re.search(rf"(?ims)^\.LIB\s+{section}\s*$(.*?)^\.ENDL\s+{section}\s*$", corner)
        if block is None:
            raise ValueError(f"{corner_path}: no section {section}")
        found = re.findall(rf"(?im)^\.param\s+{re.escape(word)}\s*=\s*(\S+)\s*$", block.group(1))
        if len(found) != 1:
            raise ValueError(f"{corner_path}: section {section} sets {word} {len(found)} times, not once")
        coefficients.append(float(found[0]))
    return tuple(coefficients)


def kit_coefficients():
    folder = tech.kit_root() / MODEL_FOLDER
    return model_coefficients(folder / "capacitors_mod.lib", folder / "cornerCAP.lib", "cap_typ")


@pytest.mark.parametrize("case, words", [
    ("cmim_model_no_cj.lib", "has no CJ"),
    ("cmim_model_unknown_param.lib", "sets cap_nokit 0 times"),
])
def test_model_reader_refuses_garbled_models(case, words):
    corner = tech.kit_root() / MODEL_FOLDER / "cornerCAP.lib"
    with pytest.raises(ValueError, match=words):
        model_coefficients(CASES / case, corner, "cap_typ")


def test_model_reader_reads_the_kit():
    cj_f_per_um2, cjsw_f_per_um = kit_coefficients()
    # an area term some hundred times the edge term per um: a swap of the two shows
    assert 0 < cjsw_f_per_um < cj_f_per_um2 / 10


def bench_deck():
    """the cmim deck with the typical models, temperature and cells that signoff would give it."""
    cells = []
    for name in library.CMIM_CELLS:
        path = ROOT / "build" / "netlist" / f"{name}.spice"
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: run `make netlists`")
        cells.append(f'.include "{path}"')
    lines = bench_decks.text(BENCH).splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    models = f".lib {tech.kit_root() / MODEL_FOLDER / 'cornerCAP.lib'} cap_typ"
    return "\n".join(["* cmim.sp with its cells as their schematics", models, ".temp 27", *cells, *body,
                      ".end", ""])


@pytest.fixture(scope="module")
def bench_figures():
    try:
        _, (figures, _) = spice.run(bench_deck(), kit="ihp-sg13g2", read=cmim.figures, timeout_s=300)
    except spice.SpiceError as error:
        pytest.fail(str(error))
    return dict(figures)


@pytest.mark.parametrize("name", list(library.CMIM_CELLS))
def test_bench_against_area_times_capacitance_per_area(name, bench_figures):
    cj_f_per_um2, cjsw_f_per_um = kit_coefficients()
    unit_w_um, unit_l_um, rows, columns = library.CMIM_CELLS[name]
    _, top = library.build_cmim(name)
    mim = region(top, "MIM")
    area_um2 = mim.area() * tech.DBU_UM ** 2
    edge_um = mim.perimeter() * tech.DBU_UM
    bare_w_um, bare_l_um = bare_w_l_um(unit_w_um, unit_l_um, rows, columns)
    hand_pf = cj_f_per_um2 * area_um2 * 1e12
    hand_drawn_pf = hand_pf + cjsw_f_per_um * edge_um * 1e12
    hand_bare_pf = hand_pf + cjsw_f_per_um * 2 * (bare_w_um + bare_l_um) * 1e12
    tag = cmim.CELLS[name]
    bare_pf, drawn_pf = bench_figures[f"c_{tag}_bare_pf"], bench_figures[f"c_{tag}_drawn_pf"]
    print(f"{name}: area_um2 = {area_um2:.6g}, cj_f_per_um2 = {cj_f_per_um2:.6g}, hand_pf = {hand_pf:.6g}, "
          f"bench_bare_pf = {bare_pf:.6g}, bench_drawn_pf = {drawn_pf:.6g}, "
          f"hand_ratio = {hand_drawn_pf / hand_bare_pf:.6g}, bench_ratio = {bench_figures[f'c_{tag}_ratio']:.6g}")
    # the area term alone: the edge term adds under 0.7% at these sizes
    assert abs(bare_pf / hand_pf - 1) <= HAND_TOLERANCE
    assert abs(drawn_pf / hand_pf - 1) <= HAND_TOLERANCE
    # with the edges as well, drawn and bare columns are paired the right way round
    assert bench_figures[f"c_{tag}_ratio"] == pytest.approx(hand_drawn_pf / hand_bare_pf, abs=HAND_RATIO_TOLERANCE)
