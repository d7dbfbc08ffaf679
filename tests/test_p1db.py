"""p1db bench figures and its search"""
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
from bench_post import load_figures, printed

from odeline import bench_decks, spice
from odeline.blocks import asdfda
from odeline.rf import p1db
from odeline.rf.p1db import P1dbError, compression_point, p1db_figures
from odeline.rf.sparams import S_NAMES
from odeline.tech import KIT_NAME
from odeline.wrdata import read_wrdata, read_wrdata_real

ROOT = Path(__file__).resolve().parent.parent
BENCH = "p1db"
# p1db_steps_*.txt as the p1db deck writes p1db_steps.txt: at each frequency the -30 dBm reference
# and five halvings of -24 to +8 dBm, on a compression of 1 + 0.3 (Pin - Pin1dB) dB, at least 0, with
# small-signal gains of 14, 13 and 11 dB at 3, 9 and 15 GHz, and
#   p1db_steps_past.txt:      output 1-dB points 4.99, 6.0 and 5.5 dBm
#   p1db_steps_within.txt:    5.01, 6.0 and 5.5 dBm
#   p1db_steps_never.txt:     as within, with no compression at 9 GHz
#   p1db_steps_truncated.txt: as within, stopped after two steps at 15 GHz
# the others are p1db_steps_within.txt with one fault each
CASES = ROOT / "tests" / "cases"
# p1db_tanh.spice: 50 ohm ports, open-circuit output 2 tanh(2 V(IN)); p1db_linear.spice: 4 V(IN)
TANH = CASES / "p1db_tanh.spice"
LINEAR = CASES / "p1db_linear.spice"
TIGHT = 1e-6
OP1DB_MIN_DBM = 5
# hold the search's interpolated point to the exact one within 0.05 dB on the tanh curve: the
# point lies in a 1 dB bracket, and the transient's own error is under 0.01 dB
SEARCH_TOLERANCE_DB = 0.05
# hold the block's output 1-dB point at 9 GHz to the class-A hand calculation within 1.5 dB, which a
# factor of 2 in power (3 dB) either way leaves
HAND_TOLERANCE_DB = 1.5
HAND_HZ = 9e9
# hold the reference step's gain to |S21|^2 at the same frequency within 0.05 dB
GAIN_TOLERANCE_DB = 0.05
LOAD_OHM = 50


def case_folder(tmp_path, case):
    """A run folder holding the case file under the name that the deck writes."""
    if case is not None:
        shutil.copy(CASES / case, tmp_path / p1db.FILE)
    return tmp_path


def halving_steps(gain_db, op1db_dbm, slope=0.3):
    """(input powers, output powers) as the deck's search takes them on a compression of
    1 + slope (Pin - Pin1dB) dB, at least 0."""
    pin1db_dbm = op1db_dbm - gain_db + 1

    def pout(pin):
        return pin + gain_db - max(0.0, 1 + slope * (pin - pin1db_dbm))
    pins, pouts = [-30.0], [pout(-30.0)]
    low, high = -24.0, 8.0
    for _ in range(p1db.STEPS - 1):
        pin = (low + high) / 2
        pins.append(pin)
        pouts.append(pout(pin))
        if gain_db - (pouts[-1] - pin) >= 1:
            high = pin
        else:
            low = pin
    return pins, pouts


def three_frequencies(points):
    """(frequencies, input powers, output powers) of {frequency: (gain dB, output 1-dB point dBm)}."""
    freq, pins, pouts = [], [], []
    for nominal, (gain_db, op1db_dbm) in points.items():
        these_pins, these_pouts = halving_steps(gain_db, op1db_dbm)
        freq += [nominal] * len(these_pins)
        pins += these_pins
        pouts += these_pouts
    return freq, pins, pouts


# the interpolation within the bracket

def test_point_of_a_linear_compression_is_exact():
    pins, pouts = halving_steps(13.0, 4.3)
    pin_at, pout_at, gain_db = compression_point(pins, pouts)
    print(f"steps {list(zip(pins, pouts))}: 1 dB at {pin_at:.6f} dBm in, {pout_at:.6f} dBm out")
    assert gain_db == pytest.approx(13.0, abs=TIGHT)
    assert pout_at == pytest.approx(4.3, abs=TIGHT)
    assert pin_at == pytest.approx(4.3 - 12.0, abs=TIGHT)


def test_steps_in_any_order_give_the_same_point():
    pins, pouts = halving_steps(13.0, 4.3)
    assert compression_point(pins[::-1], pouts[::-1]) == pytest.approx(compression_point(pins, pouts), abs=TIGHT)


def test_a_curve_that_never_compresses_fails():
    pins = [-30.0, -8.0, 0.0, 4.0, 6.0, 7.0]
    pouts = [pin + 10.0 - 0.02 * (pin + 30) for pin in pins]
    with pytest.raises(P1dbError, match=r"never compresses by 1 dB in range: 0.74 dB at the greatest input, 7 dBm"):
        compression_point(pins, pouts)


def test_a_point_under_the_lowest_step_fails():
    # every halving at or past 1 dB: the bracket runs from the reference at -30 dBm to -23 dBm
    pins = [-30.0, -8.0, -16.0, -20.0, -22.0, -23.0]
    pouts = [-20.0] + [pin + 10.0 - 2.0 for pin in pins[1:]]
    with pytest.raises(P1dbError, match="between -30 and -23 dBm, wider than 1 dB"):
        compression_point(pins, pouts)


def test_a_curve_that_falls_back_under_1_db_fails():
    # a halving search never leaves a step under 1 dB above one at or past it: such steps came from
    # elsewhere, or the curve is not monotonic
    pins = [-30.0, -8.0, -16.0, -12.0, -10.0, -9.0]
    compression = {-8.0: 0.95, -16.0: 0.3, -12.0: 0.5, -10.0: 0.8, -9.0: 1.05}
    pouts = [-20.0] + [pin + 10.0 - compression[pin] for pin in pins[1:]]
    with pytest.raises(P1dbError, match=r"compression 0.95 dB at -8 dBm falls back under 1 dB above -9 dBm"):
        compression_point(pins, pouts)


def test_an_input_written_twice_fails():
    with pytest.raises(P1dbError, match="input power -8 dBm is written twice"):
        compression_point([-30.0, -8.0, -8.0], [-20.0, 1.0, 1.0])


# least pick over the frequencies, in both orders

@pytest.mark.parametrize("low_ghz, op1db_3g, op1db_15g", [
    (3, 4.2, 4.6),
    (15, 4.6, 4.2),
], ids=["least_at_3_ghz", "least_at_15_ghz"])
def test_least_over_the_frequencies(low_ghz, op1db_3g, op1db_15g):
    figures, note = p1db_figures(*three_frequencies({3e9: (14.0, op1db_3g), 9e9: (13.0, 6.0),
                                                      15e9: (11.0, op1db_15g)}))
    values = dict(figures)
    print(figures, note)
    assert values["op1db_min_dbm"] == pytest.approx(4.2, abs=TIGHT)
    assert note == f"least output 1-dB point at {low_ghz} GHz"


def test_a_tie_takes_the_lowest_frequency():
    figures, note = p1db_figures(*three_frequencies({3e9: (14.0, 6.0), 9e9: (13.0, 4.5), 15e9: (11.0, 4.5)}))
    assert note == "least output 1-dB point at 9 GHz"


# case files: the figure just past and just within its limit

def test_figure_just_past_its_limit(tmp_path):
    values = dict(p1db.figures(case_folder(tmp_path, "p1db_steps_past.txt"))[0])
    print(values)
    assert values["op1db_min_dbm"] == pytest.approx(4.99, abs=TIGHT)
    assert values["op1db_min_dbm"] < OP1DB_MIN_DBM
    assert values["op1db_9g_dbm"] == pytest.approx(6.0, abs=TIGHT)
    assert values["gain_15g_db"] == pytest.approx(11.0, abs=TIGHT)


def test_figure_just_within_its_limit(tmp_path):
    values = dict(p1db.figures(case_folder(tmp_path, "p1db_steps_within.txt"))[0])
    print(values)
    assert values["op1db_min_dbm"] == pytest.approx(5.01, abs=TIGHT)
    assert values["op1db_min_dbm"] >= OP1DB_MIN_DBM


@pytest.mark.parametrize("case, words", [
    ("p1db_steps_empty.txt", "empty"),
    ("p1db_steps_garbled.txt", "line 9: not all numbers"),
    ("p1db_steps_missing_column.txt", "no column for pout_dbm"),
    ("p1db_steps_never.txt", "9 GHz: the gain never compresses by 1 dB"),
    ("p1db_steps_truncated.txt", "2 steps at 15 GHz where the deck writes 6"),
    (None, "no such file"),
])
def test_figures_refuse_bad_files_naming_them(tmp_path, case, words):
    folder = case_folder(tmp_path, case)
    with pytest.raises(ValueError, match=words) as caught:
        p1db.figures(folder)
    print(caught.value)
    assert str(folder / p1db.FILE) in str(caught.value)


def test_a_frequency_the_deck_does_not_search_fails():
    freq, pins, pouts = three_frequencies({3e9: (14.0, 5.0), 9e9: (13.0, 5.0), 15e9: (11.0, 5.0)})
    freq[0] = 4e9
    with pytest.raises(P1dbError, match="a step at 4 GHz, which the deck does not search"):
        p1db_figures(freq, pins, pouts)


def test_post_script_exits_non_zero_on_a_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert load_figures().main(["figures.py", "p1db"]) == 1
    captured = capsys.readouterr()
    assert "p1db_steps.txt: no such file" in captured.err
    assert "=" not in captured.out


def test_post_script_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(case_folder(tmp_path, "p1db_steps_past.txt")))
    assert load_figures().main(["figures.py", "p1db"]) == 0
    out = capsys.readouterr().out
    print(out)
    for name in ("op1db_3g_dbm", "op1db_9g_dbm", "op1db_15g_dbm", "gain_3g_db", "op1db_min_dbm"):
        assert re.search(rf"(?m)^{name} = -?[\d.]+$", out), name
    assert re.search(r"(?m)^op1db_min_dbm = 4\.99$", out)


# the deck and the figure code agree

def deck_value(name):
    found = re.findall(rf"(?m)^\s*let\s+{name}\s*=\s*(\S+)\s*$", bench_decks.text(BENCH))
    assert len(found) == 1, f"the p1db deck sets {name} {len(found)} times"
    return float(found[0])


def test_deck_search_matches_the_figure_code():
    low, high, halvings = deck_value("search_low_dbm"), deck_value("search_high_dbm"), deck_value("halvings")
    reference = deck_value("reference_dbm")
    bracket_db = (high - low) / 2 ** halvings
    print(f"reference {reference:g} dBm, search {low:g} to {high:g} dBm, {halvings:g} halvings: {bracket_db:g} dB")
    assert halvings + 1 == p1db.STEPS
    assert bracket_db <= p1db.BRACKET_MAX_DB
    assert reference < low
    deck = bench_decks.text(BENCH).lower()
    frequencies = re.findall(r"(?m)^compose\s+frequencies_hz\s+values\s+(.*)$", deck)
    assert len(frequencies) == 1
    assert [float(value) for value in frequencies[0].split()] == list(p1db.FREQUENCIES_HZ)
    assert re.search(rf"(?m)^echo\s+freq_hz\s+pin_dbm\s+pout_dbm\s+>\s+{re.escape(p1db.FILE)}\s*$", deck)


def test_deck_saves_the_output_port_alone():
    deck = bench_decks.text(BENCH).lower()
    assert re.findall(r"(?m)^save\s+(.*)$", deck) == ["v(out)"]
    assert re.search(r"(?m)^xdut\s+in\s+out\s+vdd\s+0\s+ibias_as\s+ibias_df\s+asdfda\s*$", deck)
    assert re.search(rf"(?m)^rout\s+out\s+0\s+{LOAD_OHM}\s*$", deck)


# the deck's own search on fixtures of known compression

def fixture_deck(cells, bench_text=None):
    """the p1db deck with a fixture in place of the block, as signoff would give it its cells."""
    title, body = (bench_text or bench_decks.text(BENCH)).split("\n", 1)
    return "\n".join([title, f'.include "{cells}"', body])


def run_fixture(cells):
    try:
        return spice.run(fixture_deck(cells), read=lambda folder: (folder / p1db.FILE).read_text())[1]
    except spice.SpiceError as error:
        pytest.fail(str(error))


def tanh_gain_db(pin_dbm):
    """Transducer gain of the tanh fixture, from the fundamental of 2 tanh(2 x sin) on a fine grid."""
    theta = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    in_v = math.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10)) / 2
    out_v = 2 * np.mean(2 * np.tanh(2 * in_v * np.sin(theta)) * np.sin(theta)) / 2
    return 10 * math.log10(out_v ** 2 / (2 * LOAD_OHM) / 1e-3) - pin_dbm


def tanh_op1db_dbm():
    small_db = tanh_gain_db(-60)
    low, high = -20.0, 20.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (low, middle) if small_db - tanh_gain_db(middle) >= 1 else (middle, high)
    return low + small_db - 1


def test_deck_search_finds_the_tanh_point(tmp_path):
    (tmp_path / p1db.FILE).write_text(run_fixture(TANH))
    exact_dbm = tanh_op1db_dbm()
    values = dict(p1db.figures(tmp_path)[0])
    freq_hz, columns = read_wrdata_real(tmp_path / p1db.FILE, p1db.SCALE, [p1db.PIN, p1db.POUT])
    print(f"exact output 1-dB point {exact_dbm:.4f} dBm; bench {values}")
    for nominal in p1db.FREQUENCIES_HZ:
        tag = f"{nominal / 1e9:g}g"
        pins = [pin for f, pin in zip(freq_hz, columns[p1db.PIN]) if abs(f - nominal) < 1e3]
        assert len(pins) == p1db.STEPS
        assert values[f"op1db_{tag}_dbm"] == pytest.approx(exact_dbm, abs=SEARCH_TOLERANCE_DB)
        assert values[f"gain_{tag}_db"] == pytest.approx(20 * math.log10(2), abs=0.02)


def test_deck_search_on_a_block_that_never_compresses_fails(tmp_path):
    (tmp_path / p1db.FILE).write_text(run_fixture(LINEAR))
    with pytest.raises(P1dbError, match="3 GHz: the gain never compresses by 1 dB in range") as caught:
        p1db.figures(tmp_path)
    print(caught.value)


# the block at 9 GHz against a class-A hand calculation, typical corner

HAND_OP_LINES = """* the centre resistor's cell alone, 0.1 V across, about the drop it carries in the block
XRC rc_top 0 rppd_w6_l3p2
VRC rc_top 0 DC 0.1
.control
set num_threads=1
op
let ids_left_a = @n.xdut.xm5.xm1.nsg13_lv_nmos[ids]
let ids_right_a = @n.xdut.xm6.xm1.nsg13_lv_nmos[ids]
let vds_left_v = @n.xdut.xm5.xm1.nsg13_lv_nmos[vds]
let vds_right_v = @n.xdut.xm6.xm1.nsg13_lv_nmos[vds]
let vdss_left_v = @n.xdut.xm5.xm1.nsg13_lv_nmos[vdss]
let vdss_right_v = @n.xdut.xm6.xm1.nsg13_lv_nmos[vdss]
let gds_left_s = @n.xdut.xm5.xm1.nsg13_lv_nmos[gds]
let gds_right_s = @n.xdut.xm6.xm1.nsg13_lv_nmos[gds]
let centre_ohm = 0.1 / abs(i(vrc))
print ids_left_a ids_right_a vds_left_v vds_right_v vdss_left_v vdss_right_v gds_left_s gds_right_s centre_ohm
.endc"""


def operating_point(deck):
    """The p1db deck's circuit with an op of the dual-feed devices and the centre resistor in place of its search."""
    deck, count = re.subn(r"(?ms)^\.control$.*?^\.endc$", lambda _: HAND_OP_LINES, deck)
    assert count == 1, "the p1db deck holds no single .control section"
    return deck


def run_block(bench, read=None, change=lambda deck: deck):
    """(log, what read took) of a bench on the block at the typical corner (27 C, ngspice's default)."""
    try:
        deck = change(asdfda.deck(bench, asdfda.netlist(), "typical"))
        return spice.run(deck, kit=KIT_NAME, read=read, timeout_s=600)
    except (asdfda.DeckError, spice.SpiceError) as error:
        pytest.fail(str(error))


def one_frequency(deck, freq_hz=HAND_HZ):
    """The p1db deck searching one frequency alone."""
    text, count = re.subn(r"(?m)^compose frequencies_hz values .*$",
                          f"compose frequencies_hz values {freq_hz:g} {freq_hz:g}", deck)
    text, loops = re.subn(r"(?m)^while index < length\(frequencies_hz\)$", "while index < 1", text)
    assert count == 1 and loops == 1, "the p1db deck no longer holds its frequency list and loop as expected"
    return text


def class_a_ratio_at_1db():
    """Fundamental at 1 dB compression over the DC current, for a drain current clipped at zero.

    A sine of amplitude A about I_dc, clipped where it would go under zero, keeps a fundamental of
    A (1/2 + (asin x + x sqrt(1 - x^2)) / pi), x = I_dc / A; the 1 dB point is where that is
    10^(-1/20) A.
    """
    target = 10 ** (-1 / 20)
    low, high = 1e-9, 1.0
    for _ in range(80):
        x = (low + high) / 2
        kept = 0.5 + (math.asin(x) + x * math.sqrt(1 - x * x)) / math.pi
        low, high = (x, high) if kept < target else (low, x)
    return target / low


def test_class_a_ratio_against_a_sampled_clipped_sine():
    ratio = class_a_ratio_at_1db()
    theta = np.linspace(0, 2 * np.pi, 200000, endpoint=False)
    amplitude = ratio / 10 ** (-1 / 20)
    current = np.maximum(1 + amplitude * np.sin(theta), 0)
    kept = 2 * np.mean(current * np.sin(theta)) / amplitude
    print(f"fundamental at 1 dB: {ratio:.5f} I_dc; sampled compression {-20 * math.log10(kept):.5f} dB")
    assert -20 * math.log10(kept) == pytest.approx(1.0, abs=1e-4)


def read_steps(folder):
    _, columns = read_wrdata_real(folder / p1db.FILE, p1db.SCALE, [p1db.PIN, p1db.POUT])
    return columns[p1db.PIN], columns[p1db.POUT]


def read_s21_db(folder):
    freq_hz, vectors = read_wrdata(folder / "sp_sparams.txt", list(S_NAMES))
    index = int(np.argmin(np.abs(np.asarray(freq_hz) - HAND_HZ)))
    assert abs(freq_hz[index] - HAND_HZ) < 1e3
    return 20 * math.log10(abs(vectors["S_2_1"][index]))


def test_block_op1db_at_9_ghz_against_class_a_hand_calculation():
    log, _ = run_block(BENCH, change=operating_point)
    names = ("ids_left_a", "ids_right_a", "vds_left_v", "vds_right_v", "vdss_left_v", "vdss_right_v",
             "gds_left_s", "gds_right_s", "centre_ohm")
    op = {name: printed(log, name) for name in names}
    print("\n".join(f"{name} = {value:.6g}" for name, value in op.items()))
    # take the output current's share into the load: 50 ohm beside the centre resistor and both
    # devices' output conductance, the lines and the choke short at this hand's level
    load_s = 1 / LOAD_OHM
    share = load_s / (load_s + 1 / op["centre_ohm"] + op["gds_left_s"] + op["gds_right_s"])
    dc_a = op["ids_left_a"] + op["ids_right_a"]
    current_w = 0.5 * (class_a_ratio_at_1db() * dc_a * share) ** 2 * LOAD_OHM
    # take the drain's swing down to saturation, the load's voltage with the lines short
    swing_v = min(op["vds_left_v"] - op["vdss_left_v"], op["vds_right_v"] - op["vdss_right_v"])
    voltage_w = swing_v ** 2 / (2 * LOAD_OHM)
    hand_dbm = 10 * math.log10(min(current_w, voltage_w) / 1e-3)
    print(f"share into the load {share:.4f}; current-limited {10 * math.log10(current_w / 1e-3):.3f} dBm, "
          f"voltage-limited {10 * math.log10(voltage_w / 1e-3):.3f} dBm; hand {hand_dbm:.3f} dBm")
    _, (pins, pouts) = run_block(BENCH, read_steps, one_frequency)
    _, op1db_dbm, gain_db = compression_point(pins, pouts, "9 GHz")
    _, s21_db = run_block("sp", read_s21_db)
    print(f"bench at 9 GHz: output 1-dB point {op1db_dbm:.3f} dBm, {op1db_dbm - hand_dbm:+.3f} dB from the hand; "
          f"small-signal gain {gain_db:.4f} dB against |S21| {s21_db:.4f} dB")
    assert gain_db == pytest.approx(s21_db, abs=GAIN_TOLERANCE_DB)
    assert abs(op1db_dbm - hand_dbm) <= HAND_TOLERANCE_DB
