"""The block's supply chokes above the band"""
import math
from pathlib import Path

import numpy as np
import pytest

from odeline import library
from odeline.models import inductor

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "asdfda.spice"
# each choke from VDD: its spirals in the order the supply passes them
CHOKES = {"left idle end": ("xlcl2", "xlcl"), "right idle end": ("xlcr2", "xlcr"), "output": ("xlcd2", "xlcd")}
BAND_TOP_HZ = 15e9
# keep each choke inductive to 1.5 times the band's top
WANTED_HZ = 1.5 * BAND_TOP_HZ
SRF_MISS = pytest.mark.xfail(strict=True, reason="listed miss miss:choke_srf_under_22p5_ghz in signoff/pending")


def abcd(spiral, f_hz, sub_short):
    y = spiral.y_matrix(f_hz, sub_short=sub_short)
    y11, y12, y21, y22 = y[0, 0], y[0, 1], y[1, 0], y[1, 1]
    return np.array([[-y22 / y21, -1 / y21], [-(y11 * y22 - y12 * y21) / y21, -y11 / y21]])


def input_z_ohm(spirals, f_hz, sub_short):
    """Impedance into the first spiral of a chain whose far end is at AC ground."""
    chain = np.eye(2, dtype=complex)
    for spiral in spirals:
        chain = chain @ abcd(spiral, f_hz, sub_short)
    return chain[0, 1] / chain[1, 1]


def self_resonance_hz(spirals, sub_short, low_hz=1e9, high_hz=100e9, points=600):
    """Lowest frequency where the chain's input reactance turns capacitive; inf when it stays inductive."""
    grid = np.logspace(math.log10(low_hz), math.log10(high_hz), points)
    reactance = [input_z_ohm(spirals, f_hz, sub_short).imag for f_hz in grid]
    for k in range(1, len(grid)):
        if reactance[k - 1] > 0 >= reactance[k]:
            return float(grid[k])
    return math.inf


def block_chokes():
    """{choke: [Spiral]} from the block's netlist."""
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing: run make netlists")
    cells = {}
    for line in NETLIST.read_text().split(".subckt asdfda ")[1].split(".ends")[0].splitlines():
        words = line.split()
        if words and words[0].startswith("x"):
            cells[words[0]] = words[-1]
    found = {}
    for choke, instances in CHOKES.items():
        missing = [name for name in instances if name not in cells]
        if missing:
            pytest.fail(f"the block has no {', '.join(missing)}")
        found[choke] = [inductor.Spiral(*library.SPIRAL_CELLS[cells[name]]) for name in instances]
    return found


def test_one_spiral_against_its_model():
    """A chain of one spiral resonates where the model's own self-resonance lies."""
    spiral = inductor.Spiral(*library.SPIRAL_CELLS["ind_w4_s2p1_d94_n4"])
    for sub_short in (False, True):
        assert self_resonance_hz([spiral], sub_short) == pytest.approx(spiral.srf_hz(sub_short=sub_short),
                                                                       rel=0.01)


def test_two_in_series_resonate_under_one():
    """The node between two spirals loads the chain: two in series resonate under either alone."""
    spiral = inductor.Spiral(*library.SPIRAL_CELLS["ind_w3_s2p5_d80p54_n3"])
    assert self_resonance_hz([spiral, spiral], False) < self_resonance_hz([spiral], False)


@pytest.mark.parametrize("sub_short", [pytest.param(False, id="derived", marks=SRF_MISS),
                                       pytest.param(True, id="shorted", marks=SRF_MISS)])
def test_chokes_stay_inductive_past_the_band(sub_short):
    for choke, spirals in block_chokes().items():
        srf_hz = self_resonance_hz(spirals, sub_short)
        l_nh = sum(spiral.series_l_h() for spiral in spirals) * 1e9
        print(f"chokes: {choke}, {len(spirals)} spirals, {l_nh:.2f} nH, self-resonance {srf_hz / 1e9:.1f} GHz "
              f"with the substrate {'top at ground' if sub_short else 'as derived'}")
        assert srf_hz >= WANTED_HZ, f"{choke} resonates at {srf_hz / 1e9:.1f} GHz"
