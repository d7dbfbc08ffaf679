"""fT hand calculation against the mos bench"""
import math
from pathlib import Path

from bench_post import load_figures, printed

import pytest

from odeline import bench_decks, spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = "mos"
# run the bench with the cells as their bare devices (the hand value's twin), then finger by
# finger, where the wiring ratios must be 1: the columns are paired the right way round
CELLS_AS_BARE = ROOT / "tests" / "cases" / "mos_cells_bare.spice"
CELLS_AS_FINGERS = ROOT / "tests" / "cases" / "mos_cells_fingers.spice"
# hold gm / (2 pi Cgg) of the bare active-split device, Cgg = cgg + cgsol + cgdol (PSP reports the
# overlaps apart; its own fug is gm over 2 pi times that sum), to the bench's h21 crossing
# within 25 %: with rfmode 1 the model is non-quasi-static (swnqs = 5), so the AC gate charge
# exceeds the op's (about 61 fF at 1 GHz against 47.5 fF), and Cgd feedback and the gate
# resistance lower the crossing further, about 13 % under at typical; a factor of 2 stays far out
HAND_TOLERANCE = 0.25
MODELS = ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"

OP_DECK = f"""* hand calculation: op of the bare active-split device
{MODELS}
.temp 27
XB10 db10 gb10 0 0 sg13_lv_nmos w=12.5u l=0.13u ng=10 m=3 rfmode=1
VDb10 db10 0 DC 1.2
VGb10 gb10 0 DC 0.8
.control
set num_threads=1
op
let gm_s = @n.xb10.nsg13_lv_nmos[gm]
let cgg_f = @n.xb10.nsg13_lv_nmos[cgg]
let cgsol_f = @n.xb10.nsg13_lv_nmos[cgsol]
let cgdol_f = @n.xb10.nsg13_lv_nmos[cgdol]
let fug_hz = @n.xb10.nsg13_lv_nmos[fug]
print gm_s cgg_f cgsol_f cgdol_f fug_hz
.endc
.end
"""


def run_ngspice(deck, read=None):
    """(log, what read took from the run folder); a run that fails fails the test."""
    try:
        return spice.run(deck, kit="ihp-sg13g2", read=read, timeout_s=300)
    except spice.SpiceError as error:
        pytest.fail(str(error))


def bench_deck(cells):
    """the mos deck with the models, temperature and cells (a file) that signoff would give it."""
    lines = bench_decks.text(BENCH).splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([f"* {BENCH} with its cells from {cells.name}", MODELS, ".temp 27",
                      f'.include "{cells}"', *body, ".end", ""])


def run_bench(cells):
    _, (figures, _) = run_ngspice(bench_deck(cells), read=load_figures().mos)
    return dict(figures)


@pytest.fixture(scope="module")
def bench_figures():
    return run_bench(CELLS_AS_BARE)


def test_bench_ft_against_gm_over_2pi_cgg(bench_figures):
    log, _ = run_ngspice(OP_DECK)
    gm_s = printed(log, "gm_s")
    cgg_total_f = printed(log, "cgg_f") + printed(log, "cgsol_f") + printed(log, "cgdol_f")
    ft_hand_hz = gm_s / (2 * math.pi * cgg_total_f)
    ft_bench_hz = bench_figures["ft_f10_bare_ghz"] * 1e9
    print(f"gm_s = {gm_s:.6g}\ncgg_total_f = {cgg_total_f:.6g}\nft_hand_ghz = {ft_hand_hz / 1e9:.6g}\n"
          f"ft_bench_ghz = {ft_bench_hz / 1e9:.6g}\nft_bench_over_hand = {ft_bench_hz / ft_hand_hz:.4f}")
    # the sum is the capacitance that the model itself divides gm by
    assert ft_hand_hz == pytest.approx(printed(log, "fug_hz"), rel=0.01)
    assert abs(ft_bench_hz / ft_hand_hz - 1) <= HAND_TOLERANCE


def test_bench_gives_ratio_one_when_the_cells_are_their_bare_devices(bench_figures):
    # the drawn and bare columns of the deck are paired the right way round, and nothing else loads them
    assert bench_figures["ft_f10_ratio"] == pytest.approx(1, abs=1e-6)
    assert bench_figures["ft_f14_ratio"] == pytest.approx(1, abs=1e-6)
    assert bench_figures["ft_ratio_min"] == pytest.approx(1, abs=1e-6)
    assert bench_figures["ft_f14_bare_ghz"] != pytest.approx(bench_figures["ft_f10_bare_ghz"], rel=1e-6)
    # the finger-by-finger device is another model form, not the bare device once more
    assert bench_figures["ft_f10_fingers_ghz"] != pytest.approx(bench_figures["ft_f10_bare_ghz"], rel=1e-3)


def test_bench_gives_wiring_ratio_one_when_the_cells_are_their_fingers():
    figures = run_bench(CELLS_AS_FINGERS)
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    assert figures["ft_f10_wiring_ratio"] == pytest.approx(1, abs=1e-6)
    assert figures["ft_f14_wiring_ratio"] == pytest.approx(1, abs=1e-6)
    assert figures["ft_wiring_ratio_min"] == pytest.approx(1, abs=1e-6)
    # and the row's ratio is then the kit's per-finger over its multi-finger form, not 1
    assert figures["ft_ratio_min"] != pytest.approx(1, abs=1e-3)
