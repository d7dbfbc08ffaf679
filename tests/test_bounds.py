"""The block's figures at both substrate bounds"""
import shutil
from pathlib import Path

import pytest

from odeline.blocks import bounds
from odeline.blocks.bounds import BoundsError
from odeline.extract import lines

LIMITS = """
[[spec]]
name = "s21_min_db"
figure = "sp.s21_min_db"
min = 8

[[spec]]
name = "s22_max_db"
figure = "sp.s22_max_db"
max = -6

[[spec]]
name = "s21_min_db_mc"
figure = "sp.s21_min_db"
min = 8
samples = 40

[[spec]]
name = "nf_max_db"
figure = "noise.nf_max_db"
max = 7

[[spec]]
name = "s21_min_22g_db"
figure = "sp.s21_min_22g_db"
min = 10
stretch = true
"""
ROWS = bounds.binding_rows(LIMITS)


def figures(s21_shorted=(9.0, 8.5), s22_shorted=(-7.0, -6.5)):
    """{(bound, corner, bench): figures} at two corners, the derived bound 1 dB better than the shorted."""
    table = {}
    for bound in bounds.BOUNDS:
        for index, corner in enumerate(("typical", "slow")):
            offset = 1.0 if bound == "derived" else 0.0
            table[(bound, corner, "sp")] = {"s21_min_db": s21_shorted[index] + offset,
                                            "s22_max_db": s22_shorted[index] - offset}
            table[(bound, corner, "split")] = {"amp_imbalance_db": 0.0}
    return table


def test_binding_rows_are_the_corner_rows_of_sp_and_split():
    print(f"binding rows: {ROWS}")
    assert ROWS == {"s21_min_db": ("sp", "s21_min_db", 8, None), "s22_max_db": ("sp", "s22_max_db", None, -6)}


@pytest.mark.parametrize("text, message", [
    ("[[spec]\nname = 1", "limits"),
    ('[[spec]]\nname = "x"\nfigure = "sp.x"\n', "neither min nor max"),
    ('[[spec]]\nname = "x"\nfigure = "noise.x"\nmax = 1\n', "no binding row"),
])
def test_garbled_or_empty_limits_fail(text, message):
    with pytest.raises(BoundsError, match=message):
        bounds.binding_rows(text)


@pytest.mark.parametrize("values", [{"a": 8.2, "b": 8.9}, {"b": 8.9, "a": 8.2}])
def test_worst_of_a_least_row_is_the_least_in_either_order(values):
    assert bounds.worst(values, 8, None) == (8.2, "a")


@pytest.mark.parametrize("values", [{"a": -6.4, "b": -7.1}, {"b": -7.1, "a": -6.4}])
def test_worst_of_a_greatest_row_is_the_greatest_in_either_order(values):
    assert bounds.worst(values, None, -6) == (-6.4, "a")


def test_worst_of_nothing_fails():
    with pytest.raises(BoundsError):
        bounds.worst({}, 8, None)


def test_limit_just_past():
    assert bounds.met(8.0, 8, None) and not bounds.met(7.999, 8, None)
    assert bounds.met(-6.0, None, -6) and not bounds.met(-5.999, None, -6)


def test_all_met_and_nothing_listed_passes():
    judged, errors = bounds.judge(ROWS, figures(), set())
    print("\n".join(str(line) for line in judged))
    assert errors == []
    assert ("s21_min_db", "shorted", 8.5, "slow", "met") in judged


def test_shorted_miss_not_listed_fails():
    _, errors = bounds.judge(ROWS, figures(s21_shorted=(9.0, 7.9)), set())
    assert len(errors) == 1 and "miss:bound_s21_min_db" in errors[0]


def test_shorted_miss_listed_passes():
    judged, errors = bounds.judge(ROWS, figures(s22_shorted=(-5.9, -6.5)), {"s22_max_db"})
    assert errors == []
    assert ("s22_max_db", "shorted", -5.9, "typical", "missed, listed") in judged


def test_listed_row_that_is_met_fails():
    _, errors = bounds.judge(ROWS, figures(), {"s21_min_db"})
    assert len(errors) == 1 and "remove the row" in errors[0]


def test_derived_miss_is_printed_for_signoff_to_judge():
    judged, errors = bounds.judge(ROWS, figures(s21_shorted=(6.5, 8.5)), {"s21_min_db"})
    assert ("s21_min_db", "derived", 7.5, "typical", "missed (signoff judges it)") in judged
    assert errors == []


def test_missing_figure_fails():
    table = figures()
    del table[("shorted", "slow", "sp")]["s22_max_db"]
    with pytest.raises(BoundsError, match="no figure s22_max_db"):
        bounds.judge(ROWS, table, set())


def test_missing_run_fails():
    table = figures()
    del table[("derived", "typical", "sp")]
    with pytest.raises(BoundsError, match="typical, derived"):
        bounds.judge(ROWS, table, set())


def test_listed_misses_read_from_pending():
    text = "# comment\nmiss:bound_s22_max_db  S22 -5.9 dB at the shorted bound\nmiss:other  x\nasdfda:spec:x  y\n"
    assert bounds.listed_bound_misses(text) == {"s22_max_db"}


def test_table_holds_every_figure_and_verdict():
    table = figures()
    judged, _ = bounds.judge(ROWS, table, set())
    text = bounds.table_text(ROWS, table, judged)
    print(text)
    assert "| shorted | slow | 8.5 | -6.5 |" in text
    assert "| s21_min_db | at least 8 | shorted | 8.5 | slow | met |" in text


def test_shorted_model_sets_the_bound_by_default(tmp_path):
    path = bounds.model_for("shorted", tmp_path)
    text = path.read_text()
    assert "sub_short=1\n" in text.split(".subckt inductor2", 1)[1].split("\n", 1)[0] + "\n"
    assert bounds.model_for("derived", tmp_path) == bounds.asdfda.MODEL


@pytest.mark.parametrize("bound", [1, "1", None])
def test_model_bound_must_be_true_or_false(bound):
    with pytest.raises(ValueError):
        bounds.inductor.library_text(sub_short=bound)


@pytest.mark.parametrize("order", [("typical", "slow"), ("slow", "typical")])
def test_stretch_table_takes_the_worst_in_either_order(order):
    figures = {}
    for bound in bounds.BOUNDS:
        for corner in order:
            low = corner == "slow"
            for bench, figure, temp, _ in bounds.STRETCH.values():
                figures.setdefault((bound, corner, bench, temp), {})[figure] = 1.0 if low else 2.0
    text = bounds.stretch_text(figures, list(order))
    print(text)
    assert "| nf_max_db | shorted | 2 | typical |" in text
    assert "| op1db_min_dbm | derived | 1 | slow |" in text
    assert "| s21_min_db at 125 C | shorted | 1 | slow |" in text


def test_stretch_table_without_a_run_fails():
    with pytest.raises(KeyError):
        bounds.stretch_text({}, ["typical"])


# the two own extractions through the line step
CASES = Path(__file__).parent / "cases" / "bounds"
DIGEST = 123456789012345


def extraction(tmp_path, case, digest_value=DIGEST, name="small"):
    """A copy of a case netlist and its lines file, both R listed, in a folder of its own."""
    folder = tmp_path / case
    folder.mkdir()
    path = folder / "small.spice"
    shutil.copy(CASES / f"{case}.spice", path)
    lines.write_lines(folder / f"{name}.lines.csv", digest_value, [("R0", 2e-12), ("R1", 1e-12)],
                      "test lines: generated by tests/test_bounds.py")
    return path


@pytest.mark.parametrize("bound, case", [("derived", "extracted"), ("shorted", "extracted_shorted")])
def test_each_bound_takes_its_extraction_with_the_lines(tmp_path, bound, case):
    text = bounds.extracted_netlist(bound, {bound: extraction(tmp_path, case)})
    print(f"bounds: {bound} extraction through the line step, {text.count('LR')} L")
    assert "LR0 R0_line n1 2e-12" in text and "LR1 R1_line B 1e-12" in text


def test_stale_lines_file_fails(tmp_path):
    path = extraction(tmp_path, "extracted", digest_value=DIGEST + 1)
    with pytest.raises(BoundsError, match="derived bound: lines file .* is stale"):
        bounds.extracted_netlist("derived", {"derived": path})


@pytest.mark.parametrize("bound, case", [("derived", "extracted_shorted"), ("shorted", "extracted")])
def test_extraction_of_the_other_bound_fails(tmp_path, bound, case):
    with pytest.raises(BoundsError, match="extraction of the other bound"):
        bounds.extracted_netlist(bound, {bound: extraction(tmp_path, case)})


def test_schematic_or_missing_extraction_fails(tmp_path):
    with pytest.raises(BoundsError, match="no extract_digest card"):
        bounds.extracted_netlist("derived", {"derived": extraction(tmp_path, "schematic")})
    with pytest.raises(BoundsError, match="is missing: run `make extract`"):
        bounds.extracted_netlist("derived", {"derived": tmp_path / "asdfda.spice"})
