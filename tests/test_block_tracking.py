"""The analysis against the block's simulated S21"""
import math

import numpy as np
import pytest

from odeline.analysis import design, device, dfda
from odeline.analysis.tracking import TOLERANCE_DB, shape_deviation_db
from odeline.blocks import asdfda
from odeline.models import inductor
from odeline.spice import run
from odeline.tech import KIT_NAME
from odeline.wrdata import read_wrdata
from odeline import library

BAND_HZ = (3e9, 15e9)
REFERENCE_A = 286e-6  # each IBIAS pin's current, as the sp bench feeds it
TRACKING_MISS = pytest.mark.xfail(strict=True, reason="listed miss miss:analysis_block_tracking in signoff/pending")


def simulated_s21_db():
    def read(folder):
        freq_hz, vectors = read_wrdata(folder / "sp_sparams.txt", ["S_2_1"])
        return np.array(freq_hz), 20 * np.log10(np.abs(np.array(vectors["S_2_1"])))
    _, (freq_hz, s21_db) = run(asdfda.deck("sp", asdfda.netlist(), "typical"), kit=KIT_NAME, read=read)
    inside = (freq_hz >= BAND_HZ[0]) & (freq_hz <= BAND_HZ[1])
    return freq_hz[inside], s21_db[inside]


def schematic_lines():
    """The schematic's line values and each whole section's series R at 10 GHz, from the spiral model."""
    inductance_h, r_series = {}, {}
    for line, cells in asdfda.LINE_CELLS.items():
        spirals = [inductor.Spiral(*library.SPIRAL_CELLS[cell]) for cell in cells]
        inductance_h[line] = sum(spiral.wheeler_l_h() for spiral in spirals)
        r_series[line] = sum(spiral.series_r_ohm(10e9) for spiral in spirals)
    values = design.LineValues(lg_h=inductance_h["lg"], lint_h=inductance_h["lint"], ld_h=inductance_h["ld"],
                               cc_f=0.5e-12)
    return values, r_series


@TRACKING_MISS
def test_equations_track_the_schematic():
    freq_hz, simulated_db = simulated_s21_db()
    vgs_v = device.mirror_bias(REFERENCE_A, "as", 4, "tt").vgs_v
    devices = design.devices_from(device.device_figures("as", vgs_v), device.device_figures("df", vgs_v))
    values, r_series = schematic_lines()
    equation_db = design.s21_db(freq_hz, devices, values, r_series)
    deviation_db, at_hz = shape_deviation_db(freq_hz, equation_db, simulated_db)
    print(f"tracking: typical corner, S21 3-15 GHz, simulated {simulated_db.min():.2f} to {simulated_db.max():.2f} dB, "
          f"equations {equation_db.min():.2f} to {equation_db.max():.2f} dB; shape from 3 GHz off by "
          f"{deviation_db:+.2f} dB at {at_hz / 1e9:.1f} GHz (tolerance {TOLERANCE_DB} dB)")
    assert abs(deviation_db) <= TOLERANCE_DB


def test_shape_deviation_in_both_orders_and_past_the_tolerance():
    freq_hz = [3e9, 9e9, 15e9]
    assert shape_deviation_db(freq_hz, [10.0, 10.0, 10.0], [12.0, 12.0, 10.79]) == (pytest.approx(1.21), 15e9)
    assert shape_deviation_db(freq_hz, [12.0, 12.0, 10.79], [10.0, 10.0, 10.0]) == (pytest.approx(-1.21), 15e9)
    assert abs(shape_deviation_db(freq_hz, [10.0, 8.79, 10.0], [5.0, 5.0, 5.0])[0]) > TOLERANCE_DB
    assert abs(shape_deviation_db(freq_hz, [10.0, 8.81, 10.0], [5.0, 5.0, 5.0])[0]) < TOLERANCE_DB


@pytest.mark.parametrize("freq_hz, equation_db, simulated_db", [
    ([3e9, 15e9], [1.0, 2.0], [1.0]), ([3e9], [1.0], [1.0]), ([3e9, 15e9], [1.0, math.nan], [1.0, 2.0]),
])
def test_shape_deviation_refuses_bad_input(freq_hz, equation_db, simulated_db):
    with pytest.raises(dfda.AnalysisInputError):
        shape_deviation_db(freq_hz, equation_db, simulated_db)
