"""Filament R and L"""
import ast
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import jv

from odeline import tech
from odeline.models import filament

CASES = Path(__file__).parent / "cases"
MU0_H_PER_M = 4e-7 * math.pi
COPPER_RPSQ_OHM = 0.011
COPPER_T_UM = 3.0
# Allow for the staircase edge of a round wire cut from square filaments
ROUND_WIRE_TOLERANCE = 0.05
ROUND_WIRE_ACROSS = 24
MODEL_MODULES = ("odeline.models.inductor", "odeline.models.l_fit")


def round_wire_filaments(radius_um, length_um, across):
    """Square filaments of an across x across grid whose centres fall inside the circle."""
    square = filament.split_bar((0.0, 0.0), (length_um, 0.0), 0.0, 2 * radius_um, 2 * radius_um,
                                COPPER_RPSQ_OHM, across, across)
    sideways = square.start[:, 1]
    upward = square.start[:, 2]
    return square.subset(np.hypot(sideways, upward) < radius_um)


def round_wire_r_ohm(radius_um, length_um, resistivity_ohm_um, f_hz):
    """Internal resistance of a round wire: (k rho / (2 pi a)) J0(ka) / J1(ka), k = (1 - j) / delta."""
    delta_um = math.sqrt(resistivity_ohm_um * 1e-6 / (math.pi * f_hz * MU0_H_PER_M)) * 1e6
    k = (1 - 1j) / delta_um
    per_um = k * resistivity_ohm_um / (2 * math.pi * radius_um) * jv(0, k * radius_um) / jv(1, k * radius_um)
    return (per_um * length_um).real, delta_um


@pytest.mark.parametrize("f_hz", [1e6, 20e9])
def test_round_wire_skin_resistance(f_hz):
    radius_um, length_um = 3.0, 200.0
    resistivity_ohm_um = COPPER_RPSQ_OHM * 2 * radius_um
    wire = round_wire_filaments(radius_um, length_um, ROUND_WIRE_ACROSS)
    expected_ohm, delta_um = round_wire_r_ohm(radius_um, length_um, resistivity_ohm_um, f_hz)
    r_ohm, _ = filament.series_r_l(wire, [f_hz])
    # Compare with the filaments' own DC value so the staircase area drops out of the ratio
    dc_ohm = 1 / np.sum(1 / wire.r_ohm)
    round_dc_ohm = resistivity_ohm_um * length_um / (math.pi * radius_um ** 2)
    print(f"round wire: {len(wire)} filaments, a/delta {radius_um / delta_um:.2f}, "
          f"R/Rdc {r_ohm[0] / dc_ohm:.4f} against {expected_ohm / round_dc_ohm:.4f}")
    assert r_ohm[0] / dc_ohm == pytest.approx(expected_ohm / round_dc_ohm, rel=ROUND_WIRE_TOLERANCE)


def test_round_wire_well_past_the_skin_depth():
    radius_um, length_um, f_hz = 3.0, 200.0, 20e9
    resistivity_ohm_um = COPPER_RPSQ_OHM * 2 * radius_um
    _, delta_um = round_wire_r_ohm(radius_um, length_um, resistivity_ohm_um, f_hz)
    assert radius_um / delta_um > 3
    wire = round_wire_filaments(radius_um, length_um, ROUND_WIRE_ACROSS)
    r_ohm, _ = filament.series_r_l(wire, [f_hz])
    dc_ohm = 1 / np.sum(1 / wire.r_ohm)
    # Take R/Rdc = a / (2 delta) + 1/4, the thick-wire limit
    thick_limit = radius_um / (2 * delta_um) + 0.25
    print(f"round wire: {len(wire)} filaments, R/Rdc {r_ohm[0] / dc_ohm:.4f}, thick-wire limit {thick_limit:.4f}")
    assert r_ohm[0] / dc_ohm == pytest.approx(thick_limit, rel=ROUND_WIRE_TOLERANCE)


def test_bar_at_low_frequency_is_its_dc_resistance():
    length_um, width_um = 150.0, 8.0
    r_ohm, l_h = filament.bar_r_l(length_um, width_um, COPPER_T_UM, COPPER_RPSQ_OHM, [1e3])
    dc_ohm = COPPER_RPSQ_OHM * length_um / width_um
    print(f"bar: {filament.ACROSS_WIDTH * filament.ACROSS_THICKNESS} filaments, R {r_ohm[0]:.6f} ohm, "
          f"DC {dc_ohm:.6f} ohm, L {l_h[0] * 1e9:.4f} nH")
    assert abs(r_ohm[0] / dc_ohm - 1) < 1e-3


def test_bar_resistance_rises_and_inductance_falls_with_frequency():
    r_ohm, l_h = filament.bar_r_l(150.0, 8.0, COPPER_T_UM, COPPER_RPSQ_OHM, [1e8, 20e9])
    print(f"bar: R {r_ohm[0]:.4f} to {r_ohm[1]:.4f} ohm, L {l_h[0] * 1e9:.4f} to {l_h[1] * 1e9:.4f} nH")
    assert r_ohm[1] > r_ohm[0]
    assert l_h[1] < l_h[0]


def test_bar_low_frequency_inductance_near_the_bar_formula():
    from odeline.extract.greenhouse import bar_self_h
    _, l_h = filament.bar_r_l(150.0, 8.0, COPPER_T_UM, COPPER_RPSQ_OHM, [1e3])
    print(f"bar: L {l_h[0] * 1e9:.4f} nH against {bar_self_h(150.0, 8.0, COPPER_T_UM) * 1e9:.4f} nH")
    assert l_h[0] == pytest.approx(bar_self_h(150.0, 8.0, COPPER_T_UM), rel=0.02)


@pytest.mark.parametrize("across_width, across_thickness", [(0, 2), (6, 0), (-1, 2), (2.5, 2)])
def test_bad_filament_count_fails(across_width, across_thickness):
    with pytest.raises(ValueError, match="filament count"):
        filament.bar_r_l(100.0, 8.0, COPPER_T_UM, COPPER_RPSQ_OHM, [1e9], across_width, across_thickness)


@pytest.mark.parametrize("width_um, thickness_um", [(-8.0, 3.0), (0.0, 3.0), (8.0, -3.0), (float("nan"), 3.0)])
def test_bad_cross_section_fails(width_um, thickness_um):
    with pytest.raises(ValueError, match="not a positive number"):
        filament.bar_r_l(100.0, width_um, thickness_um, COPPER_RPSQ_OHM, [1e9])


@pytest.mark.parametrize("f_hz", [[], [0.0], [-1e9], [float("nan")]])
def test_bad_frequency_fails(f_hz):
    with pytest.raises(ValueError, match="frequencies"):
        filament.bar_r_l(100.0, 8.0, COPPER_T_UM, COPPER_RPSQ_OHM, f_hz)


def test_stack_without_rpsq_fails():
    with pytest.raises(tech.KitError, match="TopMetal2 has no RPSQ"):
        filament.conductor_values("TopMetal2", CASES / "ind_stack_no_rpsq.itf")


def test_spiral_with_stack_without_rpsq_fails():
    from odeline import library
    name = next(iter(library.SPIRAL_CELLS))
    _, top = library.build_spiral(name)
    with pytest.raises(tech.KitError, match="RPSQ"):
        filament.spiral_r_l(top, [1e9], stack_path=CASES / "ind_stack_no_rpsq.itf")


def test_spiral_dc_resistance_is_its_segments_in_series():
    from odeline import library
    from odeline.extract.segments import spiral_segments
    name = next(iter(library.SPIRAL_CELLS))
    _, top = library.build_spiral(name)
    dc_ohm = sum(filament.conductor_values(segment.layer)[2] * segment.length_um / segment.width_um
                 for segment in spiral_segments(top))
    r_ohm, l_h = filament.spiral_r_l(top, [1e3, 10e9])
    print(f"{name}: R {r_ohm[0]:.4f} ohm at 1 kHz against segments {dc_ohm:.4f} ohm, "
          f"{r_ohm[1]:.4f} ohm and {l_h[1] * 1e9:.4f} nH at 10 GHz")
    assert abs(r_ohm[0] / dc_ohm - 1) < 1e-3
    assert r_ohm[1] > r_ohm[0]


def test_solver_loads_no_model():
    # import in a fresh interpreter: this session has loaded the model already
    code = ("import sys, odeline.models.filament; "
            f"print(' '.join(name for name in {MODEL_MODULES!r} if name in sys.modules))")
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    loaded = done.stdout.split()
    print(f"importing odeline.models.filament loads {', '.join(loaded) or 'no model module'}")
    assert loaded == []


def test_solver_source_names_no_model():
    # read every import, those inside functions too
    tree = ast.parse(Path(filament.__file__).read_text())
    named = {node.module for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)}
    named |= {f"{node.module}.{alias.name}" for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)
              for alias in node.names}
    named |= {alias.name for node in ast.walk(tree) if isinstance(node, ast.Import) for alias in node.names}
    print(f"filament.py imports {len(named)} names")
    assert not named & set(MODEL_MODULES)
