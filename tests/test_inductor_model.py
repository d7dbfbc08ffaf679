"""Lumped inductor2 model"""
import math
import re
from pathlib import Path

import pytest

from odeline import spice
from odeline import stack as kit_stack
from odeline.models import inductor
from odeline.models.inductor import Spiral, diameter_for
from odeline.tech import KitError

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "models" / "inductor2.lib"
CASES = Path(__file__).resolve().parent / "cases"
MU0 = 4e-7 * math.pi
W_UM, S_UM, D_UM, TURNS = 8.0, 2.1, 83.09, 2


def hand_wheeler_h(d_um, w_um, s_um, n):
    # Write out Mohan's modified Wheeler for an octagon: K1 = 2.25, K2 = 3.55
    d_out_um = d_um + 2 * n * w_um + 2 * (n - 1) * s_um
    d_avg_m = (d_um + d_out_um) / 2 * 1e-6
    fill = (d_out_um - d_um) / (d_out_um + d_um)
    return 2.25 * MU0 * n * n * d_avg_m / (1 + 3.55 * fill)


def trace_metal():
    conductors, _ = kit_stack.read_stack()
    return conductors["TopMetal2"]["t_um"], conductors["TopMetal2"]["rpsq_ohm"]


def test_wheeler_l_against_hand():
    spiral = Spiral(W_UM, S_UM, D_UM, TURNS)
    hand_h = hand_wheeler_h(D_UM, W_UM, S_UM, TURNS)
    print(f"hand {hand_h * 1e9:.4f} nH, wheeler_l_h {spiral.wheeler_l_h() * 1e9:.4f} nH")
    assert spiral.wheeler_l_h() == pytest.approx(hand_h, rel=1e-9)


def hand_series_r_ohm(f_hz):
    t_um, rpsq_ohm = trace_metal()
    # Sum octagon centre lines: across flats d + w + 2k (w + s), perimeter 8 tan(22.5 deg) times that
    length_um = sum(8 * math.tan(math.pi / 8) * (D_UM + W_UM + 2 * k * (W_UM + S_UM)) for k in range(TURNS))
    r_trace_ohm = rpsq_ohm * length_um / W_UM
    # Take skin on all four faces, each delta (1 - exp(-side / 2 delta)) deep
    delta_um = math.sqrt(rpsq_ohm * t_um * 1e-6 / (math.pi * f_hz * MU0)) * 1e6
    skin_w_um = delta_um * (1 - math.exp(-W_UM / (2 * delta_um)))
    skin_t_um = delta_um * (1 - math.exp(-t_um / (2 * delta_um)))
    carrying_um2 = W_UM * t_um - (W_UM - 2 * skin_w_um) * (t_um - 2 * skin_t_um)
    skin_ohm = r_trace_ohm * W_UM * t_um / carrying_um2
    # Add crowding on the inner turns: Kuhn's onset (f/fcrit)^2/10, held to one Rdc of them at most
    inner_um = sum(D_UM + W_UM + 2 * k * (W_UM + S_UM) for k in range(TURNS - 1))
    inner_ohm = r_trace_ohm * inner_um / sum(D_UM + W_UM + 2 * k * (W_UM + S_UM) for k in range(TURNS))
    f_crit_hz = 3.1 * (W_UM + S_UM) * 1e-6 * rpsq_ohm / (2 * math.pi * MU0 * (W_UM * 1e-6) ** 2)
    onset = (f_hz / f_crit_hz) ** 2 / 10
    crowding_ohm = inner_ohm * onset / (1 + onset)
    spiral = Spiral(W_UM, S_UM, D_UM, TURNS)
    return skin_ohm + crowding_ohm + spiral.dc_r_ohm() - spiral.trace_dc_r_ohm()


def test_series_r_at_10ghz_against_skin_depth_hand():
    spiral = Spiral(W_UM, S_UM, D_UM, TURNS)
    hand_ohm, model_ohm = hand_series_r_ohm(10e9), spiral.series_r_ohm(10e9)
    t_um, rpsq_ohm = trace_metal()
    delta_um = math.sqrt(rpsq_ohm * t_um * 1e-6 / (math.pi * 10e9 * MU0)) * 1e6
    print(f"skin depth {inductor.skin_depth_um(10e9):.4f} um (hand {delta_um:.4f}), "
          f"series R at 10 GHz {model_ohm:.3f} ohm, hand {hand_ohm:.3f} ohm, DC {spiral.dc_r_ohm():.3f} ohm")
    assert inductor.skin_depth_um(10e9) == pytest.approx(delta_um, rel=1e-9)
    assert model_ohm == pytest.approx(hand_ohm, rel=0.10)


@pytest.mark.parametrize("w_um, s_um, d_um, turns, message", [
    (8.0, 2.1, 83.09, 0, "turns"),
    (8.0, 2.1, 83.09, -1, "turns"),
    (8.0, 2.1, 83.09, 1.5, "turns"),
    (-8.0, 2.1, 83.09, 2, "width"),
    (8.0, -2.1, 83.09, 2, "spacing"),
    (8.0, 0.0, 83.09, 2, "spacing"),
    (8.0, 2.1, 40.0, 2, "cannot be drawn"),
    (8.0, 2.1, float("nan"), 2, "not a finite number"),
    (float("inf"), 2.1, 83.09, 2, "not a finite number"),
    ("8", 2.1, 83.09, 2, "not a finite number"),
])
def test_garbled_geometry_fails(w_um, s_um, d_um, turns, message):
    with pytest.raises(ValueError, match=message) as error:
        Spiral(w_um, s_um, d_um, turns)
    print(f"refused: {error.value}")


def test_module_shunt_elements_name_every_element():
    rows = inductor.shunt_elements(Spiral(W_UM, S_UM, D_UM, TURNS), "la", "lb", "sub!")
    print(f"{len(rows)} shunt elements: {', '.join(row[0] for row in rows)}")
    assert len({row[0] for row in rows}) == len(rows) == 7
    assert all(row[3] > 0 for row in rows)


def test_one_turn_lies_outside_the_model():
    # refuse one turn: the L fit's grid starts at two, so the model no longer takes it
    with pytest.raises(ValueError, match="turns"):
        Spiral(W_UM, S_UM, 60.0, 1)


def test_diameter_just_past_the_least_passes_and_just_below_fails():
    # the spiral cell draws w 8, s 2.1, 2 turns from d 47.92 um, on its 0.02 um grid of diameters
    Spiral(8.0, 2.1, 47.92, 2)
    with pytest.raises(ValueError, match="cannot be drawn"):
        Spiral(8.0, 2.1, 47.90, 2)


def test_diameter_for_solves_the_fitted_l_on_the_grid():
    for target_h, turns in ((0.70e-9, 2), (1.5e-9, 3), (3.5e-9, 4)):
        d_um = diameter_for(target_h, 6.0, S_UM, turns)
        spiral = Spiral(6.0, S_UM, d_um, turns)
        got_h = spiral.series_z_ohm(1e6).imag / (2 * math.pi * 1e6)
        print(f"{target_h * 1e9:.2f} nH, {turns} turns: d {d_um:.2f} um gives {got_h * 1e9:.4f} nH at 1 MHz "
              f"(fitted {spiral.series_l_h() * 1e9:.4f} nH, Wheeler {spiral.wheeler_l_h() * 1e9:.4f} nH)")
        assert round(d_um / 0.01) == pytest.approx(d_um / 0.01, abs=1e-6)
        assert got_h == pytest.approx(target_h, rel=1e-3)
    with pytest.raises(ValueError, match="cannot draw"):
        diameter_for(0.31e-9, W_UM, S_UM, 2)
    with pytest.raises(ValueError, match="not a positive number"):
        diameter_for(-1e-9, W_UM, S_UM, 2)
    for target_h, turns in ((0.31e-9, 1), (3.5e-9, 3), (10e-9, 2)):
        with pytest.raises(ValueError, match="outside the L fit's range") as error:
            diameter_for(target_h, 6.0, S_UM, turns)
        print(f"refused: {error.value}")


def test_bad_frequency_fails():
    with pytest.raises(ValueError, match="positive"):
        inductor.skin_depth_um(0.0)
    with pytest.raises(ValueError, match="positive"):
        inductor.skin_depth_um(float("nan"))


@pytest.mark.parametrize("case, message", [
    ("ind_stack_no_rpsq.itf", "TopMetal2 has no RPSQ"),
    ("ind_stack_garbled_er.itf", "oxTop has no ER"),
    ("ind_stack_absent.itf", "does not exist"),
])
def test_garbled_stack_fails(case, message):
    with pytest.raises(KitError, match=message) as error:
        kit_stack.read_stack(CASES / case)
    print(f"refused: {error.value}")


def test_library_is_what_the_generator_writes(tmp_path):
    written = tmp_path / "inductor2.lib"
    assert inductor.main([str(written)]) == 0
    first = LIBRARY.read_text().splitlines()[0]
    print(f"first line: {first}")
    assert "python3 -m odeline.models.inductor" in first and "do not edit" in first
    assert written.read_text() == LIBRARY.read_text(), "models/inductor2.lib is stale: run the generator"


def spice_values(deck, names, count):
    log, _ = spice.run(deck, kit="ihp-sg13g2")
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
        if len(found) != count:
            raise AssertionError(f"ngspice printed {len(found)} values of {name}, not {count}")
        values[name] = [float(value) for value in found]
    return values


def instance(w_um=W_UM, s_um=S_UM, d_um=D_UM, turns=TURNS):
    return f"w={w_um * 1e-6!r} s={s_um * 1e-6!r} d={d_um * 1e-6!r} nr_r={turns}"


def impedance_deck(title, parameters, frequencies_hz, printed):
    """A deck driving p of one inductor2 instance, m and sub grounded, printing z = 1/Y11 at each frequency."""
    return "\n".join([
        f"* {title}", f".include {LIBRARY}",
        f"x1 p 0 0 inductor2 {parameters}", "v1 p 0 dc 0 ac 1",
        ".control", "set num_threads=1",
        f"foreach f {' '.join(repr(f) for f in frequencies_hz)}", "ac lin 1 $f $f",
        "let z = -1/i(v1)", f"print {printed}", "end", ".endc", ".end", ""])


def test_ngspice_l_and_q_match_python():
    frequencies_hz = (1e9, 10e9)
    deck = impedance_deck("inductor2 input impedance", instance(), frequencies_hz, "real(z) imag(z)")
    values = spice_values(deck, ("real(z)", "imag(z)"), len(frequencies_hz))
    spiral = Spiral(W_UM, S_UM, D_UM, TURNS)
    for index, f_hz in enumerate(frequencies_hz):
        real, imag = values["real(z)"][index], values["imag(z)"][index]
        spice_q, spice_l_h = imag / real, imag / (2 * math.pi * f_hz)
        python_q, python_l_h = spiral.q_and_l(f_hz)
        print(f"{f_hz / 1e9:g} GHz: ngspice L {spice_l_h * 1e9:.4f} nH Q {spice_q:.3f}, "
              f"python L {python_l_h * 1e9:.4f} nH Q {python_q:.3f}")
        assert spice_l_h == pytest.approx(python_l_h, rel=0.01)
        assert spice_q == pytest.approx(python_q, rel=0.01)


@pytest.mark.parametrize("size", [(W_UM, S_UM, D_UM, TURNS), (4.0, 2.1, 103.68, 4)])
def test_ngspice_series_l_is_the_fitted_l_at_low_frequency(size):
    # drop the shunt: the series branch alone, the fitted L at low frequency with the ladder's L in it
    frequencies_hz = (1e6, 10e9)
    deck = impedance_deck("inductor2 series branch", f"{instance(*size)} shunt=0", frequencies_hz, "imag(z)")
    values = spice_values(deck, ("imag(z)",), len(frequencies_hz))
    spiral = Spiral(*size)
    for index, f_hz in enumerate(frequencies_hz):
        spice_l_h = values["imag(z)"][index] / (2 * math.pi * f_hz)
        python_l_h = spiral.series_z_ohm(f_hz).imag / (2 * math.pi * f_hz)
        print(f"w {size[0]:g}, d {size[2]:g} um, {size[3]} turns at {f_hz / 1e9:g} GHz: "
              f"ngspice {spice_l_h * 1e9:.4f} nH, python {python_l_h * 1e9:.4f} nH, "
              f"fitted {spiral.series_l_h() * 1e9:.4f} nH")
        assert spice_l_h == pytest.approx(python_l_h, rel=1e-3)
    assert values["imag(z)"][0] / (2 * math.pi * 1e6) == pytest.approx(spiral.series_l_h(), rel=1e-3)


def test_shunt_off_plus_shunt_elements_matches_shunt_on():
    frequencies_hz = (1e9, 2e9, 5e9, 10e9, 20e9)
    elements = Spiral(W_UM, S_UM, D_UM, TURNS).shunt_elements()
    deck = "\n".join([
        "* shunt=1 beside shunt=0 with the shunt elements", f".include {LIBRARY}",
        f"xon pon mon 0 inductor2 {instance()} shunt=1",
        "von1 pon 0 dc 0 ac 1", "von2 mon 0 dc 0",
        f"xoff poff moff 0 inductor2 {instance()} shunt=0",
        *elements.netlist("poff", "moff", "0"),
        "voff1 poff 0 dc 0 ac 1", "voff2 moff 0 dc 0",
        ".control", "set num_threads=1",
        f"foreach f {' '.join(repr(f) for f in frequencies_hz)}", "ac lin 1 $f $f",
        "let yon11 = -i(von1)", "let yon21 = -i(von2)", "let yoff11 = -i(voff1)", "let yoff21 = -i(voff2)",
        "print real(yon11) imag(yon11) real(yon21) imag(yon21)",
        "print real(yoff11) imag(yoff11) real(yoff21) imag(yoff21)",
        "end", ".endc", ".end", ""])
    names = [f"{part}({kind}{term})" for kind in ("yon", "yoff") for term in ("11", "21")
             for part in ("real", "imag")]
    values = spice_values(deck, names, len(frequencies_hz))
    for index, f_hz in enumerate(frequencies_hz):
        for term in ("11", "21"):
            on = complex(values[f"real(yon{term})"][index], values[f"imag(yon{term})"][index])
            off = complex(values[f"real(yoff{term})"][index], values[f"imag(yoff{term})"][index])
            print(f"{f_hz / 1e9:g} GHz Y{term}: shunt=1 {on:.5g}, shunt=0 plus elements {off:.5g}")
            assert abs(off - on) <= 1e-3 * abs(on)
