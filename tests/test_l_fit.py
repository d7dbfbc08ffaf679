"""Spiral L fit against the filament solve"""
import math

import pytest

from odeline import library
from odeline.extract.segments import SegmentError
from odeline.layout import geom
from odeline.models import filament, inductor, l_fit
from odeline.models.inductor import Spiral, diameter_for
from odeline.primitives.spiral import spiral_inductor

L_AGREEMENT = 0.05   # model series L against the filament solve, each drawn size and frequency
FRESH_AGREEMENT = 1e-5
RANGE_TEXT = "w 3 to 8 um, s 2.1 to 3 um, d 30 to 130 um, 2 to 5 turns"
# solve these again: two turns at the grid's least diameter and at w 8, three turns at w 3
FRESH_SIZES = [(4.0, 2.1, 30.0, 2), (8.0, 3.0, 55.0, 2), (3.0, 3.0, 80.0, 3)]
UNSOLVED_SIZE = (3.0, 2.1, 55.0, 3)


def model_l_h(spiral, f_hz):
    """Series L of the model with the shunt dropped: Im Z / omega."""
    return spiral.series_z_ohm(f_hz).imag / (2 * math.pi * f_hz)


def relative_difference(model, reference):
    return abs(model / reference - 1)


@pytest.mark.parametrize("size", FRESH_SIZES)
def test_table_holds_a_fresh_solve(size):
    table = l_fit.read_table()
    fresh_h = l_fit.solve(size)
    print(f"grid w {size[0]:g}, s {size[1]:g}, d {size[2]:g} um, {size[3]} turns: table "
          f"{', '.join(f'{value * 1e9:.5f}' for value in table[size])} nH, fresh "
          f"{', '.join(f'{value * 1e9:.5f}' for value in fresh_h)} nH")
    for stored, fresh in zip(table[size], fresh_h):
        assert stored == pytest.approx(fresh, rel=FRESH_AGREEMENT), "models/spiral_l_grid.csv is stale: run l_fit"


def test_table_row_without_l_is_one_the_walk_still_cannot_follow():
    assert l_fit.read_table()[UNSOLVED_SIZE] is None
    with pytest.raises(SegmentError, match="short of the end port") as error:
        l_fit.solve(UNSOLVED_SIZE)
    print(f"grid w {UNSOLVED_SIZE[0]:g}, s {UNSOLVED_SIZE[1]:g}, d {UNSOLVED_SIZE[2]:g} um, {UNSOLVED_SIZE[3]} turns: "
          f"still not solved, {error.value}")


def garbled_copy(tmp_path, change):
    lines = l_fit.TABLE.read_text().splitlines()
    path = tmp_path / "spiral_l_grid.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def first_row(lines):
    return next(index for index, line in enumerate(lines) if line.startswith("3,2.1,55,2,"))


def with_row(lines, text):
    index = first_row(lines)
    return lines[:index] + [text] + lines[index + 1:]


@pytest.mark.parametrize("label, change, message", [
    ("row missing", lambda lines: lines[:first_row(lines)] + lines[first_row(lines) + 1:],
     "has no row for 1 drawable grid sizes .w 3, s 2.1, d 55 um, 2 turns"),
    ("L not a number", lambda lines: with_row(lines, "3,2.1,55,2,0.43x,0.4374851,0.4339514,0.4285254,"),
     "l_1ghz_nh is '0.43x', not a number"),
    ("L not positive", lambda lines: with_row(lines, "3,2.1,55,2,-0.44,0.4374851,0.4339514,0.4285254,"),
     "not a positive number"),
    ("field missing", lambda lines: with_row(lines, "3,2.1,55,2,0.4395587,0.4374851,0.4339514,"),
     "holds 8 fields, not 9"),
    ("row twice", lambda lines: lines + [lines[first_row(lines)]], "is there twice"),
    ("size off the grid", lambda lines: with_row(lines, "3,2.1,56,2,0.4395587,0.4374851,0.4339514,0.4285254,"),
     "not a drawable size of the grid"),
    ("note beside L", lambda lines: with_row(lines, "3,2.1,55,2,0.4395587,0.4374851,0.4339514,0.4285254,x"),
     "carries the note 'x'"),
    ("first line", lambda lines: ["# a table"] + lines[1:], "does not begin with"),
    ("no header", lambda lines: [line for line in lines if not line.startswith("w_um")], "has no header row"),
])
def test_garbled_table_fails(tmp_path, label, change, message):
    path = garbled_copy(tmp_path, change)
    with pytest.raises(l_fit.GridError, match=message) as error:
        l_fit.read_table(path)
    # refuse the model's fit on it as well
    with pytest.raises(l_fit.GridError, match=message):
        inductor.l_fit_result(path)
    print(f"{label}: refused, {error.value}")


def test_missing_table_fails(tmp_path):
    with pytest.raises(l_fit.GridError, match="does not exist: write it with python3 -m odeline.models.l_fit"):
        l_fit.read_table(tmp_path / "absent.csv")


def test_fit_covers_the_grid():
    fit = inductor.l_fit_result()
    drawn, refused = l_fit.grid_sizes()
    named = ", ".join(f"{name} {c:.5f}" for (name, _, _), c in zip(inductor.L_FIT_TERMS, fit.coefficients))
    print(f"L fit: coefficients {named}; "
          f"{fit.solved_sizes} sizes solved, {fit.unsolved_sizes} not, {len(refused)} refused by the cell; worst "
          f"residual {100 * fit.worst_residual:+.2f} % at w {fit.worst_size[0]:g}, s {fit.worst_size[1]:g}, "
          f"d {fit.worst_size[2]:g} um, {fit.worst_size[3]} turns, {fit.worst_f_hz / 1e9:g} GHz")
    assert fit.solved_sizes + fit.unsolved_sizes == len(drawn)
    assert l_fit.range_text() == RANGE_TEXT
    # find the worst residual again from the model's own series L
    residuals = [(model_l_h(Spiral(*size), f_hz) / l_h - 1, size, f_hz)
                 for size, solved in l_fit.read_table().items() if solved
                 for f_hz, l_h in zip(l_fit.FREQUENCIES_HZ, solved)]
    worst = max(residuals, key=lambda row: abs(row[0]))
    assert worst[0] == pytest.approx(fit.worst_residual, rel=1e-6)
    assert (worst[1], worst[2]) == (fit.worst_size, fit.worst_f_hz)
    # keep the core L positive wherever the fit holds
    for size, solved in l_fit.read_table().items():
        assert Spiral(*size).core_l_h() > 0


@pytest.mark.parametrize("name", list(library.SPIRAL_CELLS))
def test_series_l_against_the_filament_solve(name):
    spiral = Spiral(*library.SPIRAL_CELLS[name])
    layout, top = library.build_spiral(name)
    _, solved_h = filament.spiral_r_l(top, l_fit.FREQUENCIES_HZ, l_fit.ACROSS_WIDTH, l_fit.ACROSS_THICKNESS)
    differences = []
    for f_hz, l_h in zip(l_fit.FREQUENCIES_HZ, solved_h):
        model_h = model_l_h(spiral, f_hz)
        differences.append(relative_difference(model_h, l_h))
        print(f"{name} at {f_hz / 1e9:g} GHz: filament {l_h * 1e9:.4f} nH, model {model_h * 1e9:.4f} nH, "
              f"ratio {l_h / model_h:.3f}")
    assert max(differences) <= L_AGREEMENT


# the ladder's own L falls 5.5 to 8.6 % from 1 to 20 GHz where the filament L falls 1.2 to 4.5 %,
# so the least-squares core leaves the model over the filament at low frequency
LOW_FREQUENCY_MISS = pytest.mark.xfail(strict=True, raises=AssertionError,
                                       reason="listed miss miss:model_low_frequency_l in signoff/pending")
LOW_FREQUENCY_HZ = 1e6
# allow the coarse filament count its own error at low frequency
LOW_FREQUENCY_ALLOWANCE = 0.005


@pytest.mark.parametrize("name", [pytest.param(name, marks=LOW_FREQUENCY_MISS) for name in library.SPIRAL_CELLS])
def test_low_frequency_l_not_over_the_filament_solve(name):
    spiral = Spiral(*library.SPIRAL_CELLS[name])
    layout, top = library.build_spiral(name)
    _, solved_h = filament.spiral_r_l(top, [LOW_FREQUENCY_HZ], l_fit.ACROSS_WIDTH, l_fit.ACROSS_THICKNESS)
    model_h = model_l_h(spiral, LOW_FREQUENCY_HZ)
    print(f"{name} at 1 MHz: filament {solved_h[0] * 1e9:.4f} nH, model {model_h * 1e9:.4f} nH, "
          f"{100 * (model_h / solved_h[0] - 1):+.1f} %")
    assert model_h <= solved_h[0] * (1 + LOW_FREQUENCY_ALLOWANCE)


def test_agreement_just_past_five_percent():
    assert relative_difference(1.051, 1.0) > L_AGREEMENT and relative_difference(0.949, 1.0) > L_AGREEMENT
    assert relative_difference(1.049, 1.0) <= L_AGREEMENT and relative_difference(0.951, 1.0) <= L_AGREEMENT


@pytest.mark.parametrize("name", list(library.SPIRAL_CELLS))
def test_low_frequency_l_is_the_fitted_l(name):
    spiral = Spiral(*library.SPIRAL_CELLS[name])
    fit = inductor.l_fit_result()
    # write the fit out: Wheeler times c0 + c1 fill + c2 ln fill
    fill = spiral.w_um * spiral.turns + spiral.s_um * (spiral.turns - 1)
    fill /= spiral.d_um + fill
    hand_h = spiral.wheeler_l_h() * (fit.coefficients[0] + fit.coefficients[1] * fill
                                     + fit.coefficients[2] * math.log(fill))
    ladder_h = sum(l_h for _, l_h in spiral.ladder())
    print(f"{name}: Wheeler {spiral.wheeler_l_h() * 1e9:.4f} nH, fitted {spiral.series_l_h() * 1e9:.4f} nH "
          f"(hand {hand_h * 1e9:.4f}), core {spiral.core_l_h() * 1e9:.4f} nH, ladder {ladder_h * 1e9:.4f} nH, "
          f"series L at 1 MHz {model_l_h(spiral, 1e6) * 1e9:.4f} nH")
    assert spiral.series_l_h() == pytest.approx(hand_h, rel=1e-9)
    assert model_l_h(spiral, 1e6) == pytest.approx(spiral.series_l_h(), rel=1e-4)
    assert spiral.core_l_h() + ladder_h == pytest.approx(spiral.series_l_h(), rel=1e-12)


@pytest.mark.parametrize("inside, outside, what", [
    ((3.0, 2.1, 80.0, 2), (2.98, 2.1, 80.0, 2), "w 2.98 um"),
    ((8.0, 2.1, 80.0, 2), (8.02, 2.1, 80.0, 2), "w 8.02 um"),
    ((4.0, 2.1, 80.0, 2), (4.0, 2.08, 80.0, 2), "s 2.08 um"),
    ((4.0, 3.0, 80.0, 2), (4.0, 3.02, 80.0, 2), "s 3.02 um"),
    ((3.0, 3.0, 30.0, 2), (3.0, 3.0, 29.98, 2), "d 29.98 um"),
    ((4.0, 2.1, 130.0, 2), (4.0, 2.1, 130.02, 2), "d 130.02 um"),
    ((4.0, 2.1, 80.0, 2), (4.0, 2.1, 80.0, 1), "turns 1"),
    ((4.0, 2.1, 80.0, 5), (4.0, 2.1, 80.0, 6), "turns 6"),
])
def test_size_just_outside_the_fit_is_refused(inside, outside, what):
    Spiral(*inside)
    with pytest.raises(ValueError, match=f"{what} lies outside the L fit's range, {RANGE_TEXT}") as error:
        Spiral(*outside)
    print(f"accepted {inside}, refused {outside}: {error.value}")


def test_diameter_for_a_drawn_lint_holds_it_by_model_and_filament():
    d_um = diameter_for(0.52e-9, 8.0, 2.1, 2)
    spiral = Spiral(8.0, 2.1, d_um, 2)
    layout = geom.new_layout()
    top = spiral_inductor(layout, 8.0, 2.1, d_um, 2)
    _, solved_h = filament.spiral_r_l(top, [1e9], l_fit.ACROSS_WIDTH, l_fit.ACROSS_THICKNESS)
    print(f"0.52 nH at w 8, s 2.1 um, 2 turns: d {d_um:.2f} um, model {model_l_h(spiral, 1e6) * 1e9:.4f} nH at 1 MHz, "
          f"filament {solved_h[0] * 1e9:.4f} nH at 1 GHz")
    assert model_l_h(spiral, 1e6) == pytest.approx(0.52e-9, rel=1e-3)
    assert solved_h[0] == pytest.approx(0.52e-9, rel=L_AGREEMENT)
