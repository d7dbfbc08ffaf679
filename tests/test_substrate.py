"""Lossy field solve and the substrate network table"""
import math
import re

import numpy as np
import pytest

from odeline import library, spice
from odeline.models import field_c, inductor, substrate
from odeline.models.field_c import FieldError, Section, Substrate, solve, solve_lossy
from odeline.models.inductor import TableError
from odeline.models.substrate import FitError, Network

EPS0 = 8.8541878128e-12
CELLS = 120
PLATE_TOLERANCE = 0.03  # fringe and spreading of a 200:1 plate add about 2 %
LIMIT_TOLERANCE = 0.01  # lossy solve against the electrostatic solve at either end of the sweep
WIDER_BOX_MOVE = 0.01   # the lossy solve's box sides at twice the distance
WIDTH_UM = 6.0
BAND_AGREEMENT = 0.01   # the turns as one band against the turns solved side by side


def report(label, result):
    print(f"{label}: mesh {result.cells} x {result.cells} intervals, {result.nodes} nodes, {result.seconds:.2f} s, "
          f"{len(result.f_hz)} frequencies, C {result.c_f_per_m[0] * 1e12:.3f} to "
          f"{result.c_f_per_m[-1] * 1e12:.3f} pF/m")


def plate_hand_s_per_m(f_hz, w_um, h_um, er_oxide, depth_um, sigma, er_silicon):
    """Parallel-plate admittance per length: oxide C in series with the silicon's G || C."""
    omega = 2 * math.pi * np.asarray(f_hz)
    oxide = 1j * omega * EPS0 * er_oxide / (h_um * 1e-6)
    silicon = (sigma + 1j * omega * EPS0 * er_silicon) / (depth_um * 1e-6)
    return w_um * 1e-6 * oxide * silicon / (oxide + silicon)


# Take the corner of oxide and silicon, 4.5 GHz, where both parts of Y move with sigma and er
PLATE_F_HZ = np.array([1e9, 4.5e9, 20e9])
PLATE = dict(w_um=200.0, h_um=1.0, er_oxide=4.0, depth_um=2.0, sigma=2.0, er_silicon=11.9)


def plate_within(solved, hand):
    real, imag = solved.real / hand.real, solved.imag / hand.imag
    return bool(np.all((real >= 1) & (real <= 1 + PLATE_TOLERANCE) & (imag >= 1) & (imag <= 1 + PLATE_TOLERANCE)))


@pytest.fixture(scope="module")
def plate():
    section = Section(PLATE["h_um"], 0.1, ((0.0, 50.0, PLATE["er_oxide"]),))
    layer = Substrate(((PLATE["depth_um"], PLATE["sigma"], PLATE["er_silicon"]),))
    result = solve_lossy(section, layer, PLATE["w_um"], PLATE_F_HZ, cells=CELLS)
    report("plate", result)
    return result.admittance_s_per_m


def test_lossy_plate_against_parallel_plate(plate):
    hand = plate_hand_s_per_m(PLATE_F_HZ, **PLATE)
    print(f"plate over lossy silicon, solved / hand: Re {np.round(plate.real / hand.real, 4)}, "
          f"Im {np.round(plate.imag / hand.imag, 4)}")
    assert plate_within(plate, hand)


@pytest.mark.parametrize("change", [dict(sigma=4.0), dict(sigma=1.0), dict(er_oxide=8.0), dict(er_silicon=23.8)])
def test_plate_catches_a_factor_of_two(plate, change):
    hand = plate_hand_s_per_m(PLATE_F_HZ, **{**PLATE, **change})
    print(f"hand with {change}: solved / hand Re {np.round(plate.real / hand.real, 3)}, "
          f"Im {np.round(plate.imag / hand.imag, 3)}")
    assert not plate_within(plate, hand)


def shifted_all_dielectric(section, layers):
    """The section over its silicon taken as a lossless dielectric, the back side at z = 0."""
    depth_um = layers.depth_um
    silicon = tuple((lo + depth_um, hi + depth_um, er) for lo, hi, _, er in reversed(layers.bounds_um()))
    above = tuple((lo + depth_um, hi + depth_um, er) for lo, hi, er in section.dielectrics)
    return Section(section.z_um + depth_um, section.t_um, silicon + above)


@pytest.fixture(scope="module")
def sweep():
    f_hz = np.logspace(6, 14, 17)
    result = solve_lossy(field_c.kit_section(), field_c.vendor_substrate(), WIDTH_UM, f_hz)
    report(f"kit section, w {WIDTH_UM} um", result)
    return result


def test_low_frequency_tends_to_the_grounded_top_c(sweep):
    grounded = solve(field_c.kit_section(), WIDTH_UM).ground_f_per_m[0]
    low = sweep.c_f_per_m[0]
    print(f"at {sweep.f_hz[0]:g} Hz: {low * 1e12:.3f} pF/m, grounded top {grounded * 1e12:.3f} pF/m")
    assert low == pytest.approx(grounded, rel=LIMIT_TOLERANCE)
    assert sweep.admittance_s_per_m[0].real < 1e-3 * sweep.admittance_s_per_m[0].imag


def test_high_frequency_tends_to_the_all_dielectric_c(sweep):
    layers = field_c.vendor_substrate()
    dielectric = solve(shifted_all_dielectric(field_c.kit_section(), layers), WIDTH_UM).ground_f_per_m[0]
    high = sweep.c_f_per_m[-1]
    print(f"at {sweep.f_hz[-1]:g} Hz: {high * 1e12:.3f} pF/m, all-dielectric {dielectric * 1e12:.3f} pF/m")
    assert high == pytest.approx(dielectric, rel=LIMIT_TOLERANCE)


def test_c_falls_between_the_bounds_and_the_loss_is_positive(sweep):
    assert np.all(np.diff(sweep.c_f_per_m) < 0)
    assert np.all(sweep.admittance_s_per_m.real > 0)


def test_wider_box_moves_the_admittance_little():
    f_hz = [1e9, 5e9, 40e9]
    section, layers = field_c.kit_section(), field_c.vendor_substrate()
    side_um = field_c.LOSSY_SIDE_DEPTHS * layers.depth_um
    results = {scale: solve_lossy(section, layers, WIDTH_UM, f_hz, side_um=scale * side_um)
               for scale in (0.25, 1.0, 2.0)}
    moves = {scale: float(np.max(np.abs(results[scale].admittance_s_per_m / results[1.0].admittance_s_per_m - 1)))
             for scale in (0.25, 2.0)}
    print(f"box sides {side_um:.0f} um from the trace; at a quarter of that Y moves {100 * moves[0.25]:.2f} %, "
          f"at twice {100 * moves[2.0]:.4f} %")
    assert moves[2.0] <= WIDER_BOX_MOVE
    # a box a quarter as wide moves it past the limit: the check can fail
    assert moves[0.25] > WIDER_BOX_MOVE


@pytest.mark.parametrize("layers", [(), ((0.0, 2.0, 11.9),), ((3.0, -1.0, 11.9),), ((3.0, 2.0, 0.0),),
                                    ((3.0, float("nan"), 11.9),), ((3.0, 2.0),), ((True, 2.0, 11.9),)])
def test_bad_substrate_fails(layers):
    with pytest.raises(FieldError):
        Substrate(layers)


@pytest.mark.parametrize("arguments, message", [
    (dict(f_hz=[0.0]), "frequencies"), (dict(f_hz=[]), "frequencies"), (dict(f_hz=[float("nan")]), "frequencies"),
    (dict(turns=0), "trace count"), (dict(turns=2.0), "trace count"), (dict(turns=2, s_um=None), "spacing"),
    (dict(w_um=-1.0), "width"), (dict(cells=0), "mesh count"), (dict(side_um=0.0), "side"),
])
def test_bad_lossy_input_fails(arguments, message):
    section = Section(10.0, 3.0, ((0.0, 50.0, 4.0),))
    values = dict(w_um=6.0, f_hz=[1e9], turns=1, s_um=None, cells=40, side_um=None) | arguments
    with pytest.raises(FieldError, match=message):
        solve_lossy(section, Substrate(((20.0, 2.0, 11.9),)), **values)


def test_fit_recovers_a_known_network():
    known = Network(80e-12, 0.46, 113e-12)
    f_hz = substrate.band_hz()
    found, error, real_error = substrate.fit_network(f_hz, known.admittance_s_per_m(f_hz))
    print(f"fitted {found}, worst error {error:.2e}, on Re Y {real_error:.2e}")
    for got, want in zip((found.oxide_f_per_m, found.substrate_ohm_m, found.substrate_f_per_m),
                         (known.oxide_f_per_m, known.substrate_ohm_m, known.substrate_f_per_m)):
        assert got == pytest.approx(want, rel=1e-6)
    assert max(error, real_error) < 1e-8


def test_fit_error_takes_the_worst_point_in_either_order():
    known = Network(80e-12, 0.46, 113e-12)
    f_hz = substrate.band_hz()[:2]
    exact = known.admittance_s_per_m(f_hz)
    for scales in ((1.031, 1.01), (1.01, 1.031)):
        error, real_error = substrate.fit_errors(known, f_hz, exact * np.array(scales))
        print(f"admittance scaled by {scales}: worst error {error:.4f}, on Re Y {real_error:.4f}")
        assert error == pytest.approx(0.031 / 1.031, rel=1e-9)
        assert real_error == pytest.approx(0.031 / 1.031, rel=1e-9)


def test_fit_just_past_the_limit_fails(monkeypatch):
    # Bend the solved admittance with a second silicon pole that one R || C cannot follow
    f_hz = substrate.band_hz()
    first, second = Network(80e-12, 0.46, 113e-12), Network(1e-9, 20.0, 5e-12)
    bent = 1 / (1 / first.admittance_s_per_m(f_hz) + 1 / second.admittance_s_per_m(f_hz))
    monkeypatch.setattr(substrate, "FIT_ERROR_MAX", 1.0)
    _, error, real_error = substrate.fit_network(f_hz, bent)
    worst = max(error, real_error)
    print(f"two-pole admittance: one R || C fits it to {100 * worst:.2f} %")
    assert worst > 1e-3
    monkeypatch.setattr(substrate, "FIT_ERROR_MAX", worst * 1.001)
    substrate.fit_network(f_hz, bent)
    monkeypatch.setattr(substrate, "FIT_ERROR_MAX", worst * 0.999)
    with pytest.raises(FitError, match="past"):
        substrate.fit_network(f_hz, bent)


@pytest.mark.parametrize("solved, message", [
    (np.array([1j, 2j, 3j]) * 1e-3, "lossy"),
    (np.array([1 + 1j, 1 + 2j, 1 + 3j]) * 1e-3, "does not fall"),
    (np.array([1 + 1j, 1 + 2j]) * 1e-3, "three or more"),
])
def test_fit_refuses_an_admittance_it_cannot_take(solved, message):
    f_hz = np.array([1e9, 2e9, 3e9])[:len(solved)]
    with pytest.raises(FitError, match=message):
        substrate.fit_network(f_hz, solved)


def test_table_row_is_what_the_generator_solves():
    network, error, real_error, seconds = substrate.solve_width(WIDTH_UM)
    tabled = dict(inductor.substrate_table())[WIDTH_UM]
    print(f"w {WIDTH_UM} um solved in {seconds:.1f} s: {network}, table {tabled}")
    assert (network.oxide_f_per_m, network.substrate_ohm_m, network.substrate_f_per_m) == pytest.approx(tabled,
                                                                                                         rel=1e-6)


def test_table_holds_the_library_widths_and_fits_within_the_limit():
    text = inductor.SUBSTRATE_TABLE.read_text().splitlines()
    assert text[0] == inductor.SUBSTRATE_FIRST_LINE
    rows = [line.split(",") for line in text[3:]]
    worst = max(max(float(row[4]), float(row[5])) for row in rows)
    print(f"table: {len(rows)} widths, worst fit error {100 * worst:.2f} %")
    assert worst <= substrate.FIT_ERROR_MAX
    widths = [width_um for width_um, _ in inductor.substrate_table()]
    for size in library.SPIRAL_CELLS.values():
        assert widths[0] <= inductor.Spiral(*size).band_um() <= widths[-1]


GOOD_ROWS = ["2,6.4e-11,4.6e-01,1.13e-10,3.6e-03,1.7e-02", "4,7.2e-11,4.6e-01,1.13e-10,4.0e-03,1.7e-02"]
HEADER = ",".join(inductor.SUBSTRATE_COLUMNS)


@pytest.mark.parametrize("lines, message", [
    ([HEADER, *GOOD_ROWS], "generator's line"),
    ([inductor.SUBSTRATE_FIRST_LINE, "w_um,oxide", *GOOD_ROWS], "header"),
    ([inductor.SUBSTRATE_FIRST_LINE, HEADER, GOOD_ROWS[0]], "two or more"),
    ([inductor.SUBSTRATE_FIRST_LINE, HEADER, GOOD_ROWS[1], GOOD_ROWS[0]], "does not rise"),
    ([inductor.SUBSTRATE_FIRST_LINE, HEADER, GOOD_ROWS[0], "4,7.2e-11,nokit,1.13e-10,4.0e-03,1.7e-02"], "not a number"),
    ([inductor.SUBSTRATE_FIRST_LINE, HEADER, GOOD_ROWS[0], "4,7.2e-11,-4.6e-01,1.13e-10,4.0e-03,1.7e-02"],
     "not a positive"),
    ([inductor.SUBSTRATE_FIRST_LINE, HEADER, GOOD_ROWS[0], "4,7.2e-11,4.6e-01"], "fields"),
    ([], "generator's line"),
])
def test_garbled_table_fails(tmp_path, lines, message):
    path = tmp_path / "garbled.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match=message) as error:
        inductor.substrate_table(path)
    print(f"refused: {error.value}")


def test_good_table_reads_and_interpolates(tmp_path):
    path = tmp_path / "good.csv"
    path.write_text("\n".join([inductor.SUBSTRATE_FIRST_LINE, "# comment", HEADER, *GOOD_ROWS]) + "\n")
    oxide, resistance, capacitance = inductor.substrate_per_m(3.0, path)
    assert oxide == pytest.approx(6.8e-11) and resistance == pytest.approx(0.46)
    with pytest.raises(ValueError, match="outside"):
        inductor.substrate_per_m(4.5, path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="does not exist"):
        inductor.substrate_table(tmp_path / "no_such_table.csv")


def test_model_fails_on_a_missing_table(tmp_path, monkeypatch):
    monkeypatch.setattr(inductor, "SUBSTRATE_TABLE", tmp_path / "no_such_table.csv")
    inductor.substrate_table.cache_clear()
    try:
        with pytest.raises(TableError, match="does not exist"):
            inductor.Spiral(8.0, 2.1, 83.1, 2).shunt_elements()
        assert inductor.main([str(tmp_path / "inductor2.lib")]) == 1
    finally:
        inductor.substrate_table.cache_clear()


def test_generator_unknown_option_fails(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        substrate.main(["--nokit", str(tmp_path / "table.csv")])
    assert stop.value.code == 2
    assert substrate.main(["--cells", "0", str(tmp_path / "table.csv")]) == 1
    assert "mesh count" in capsys.readouterr().err
    assert not (tmp_path / "table.csv").exists()


@pytest.mark.parametrize("bound", ["yes", 1, None])
def test_model_bound_must_be_true_or_false(bound):
    spiral = inductor.Spiral(8.0, 2.1, 83.1, 2)
    with pytest.raises(ValueError, match="sub_short"):
        spiral.shunt_elements(bound)
    with pytest.raises(ValueError, match="sub_short"):
        spiral.y_matrix(10e9, sub_short=bound)


def test_model_network_is_the_band_along_half_the_mean_turn():
    spiral = inductor.Spiral(8.0, 2.1, 83.1, 2)
    oxide, resistance, capacitance = inductor.substrate_per_m(2 * 8.0 + 2.1)
    half_m = spiral.trace_length_um() * 1e-6 / 4
    elements = spiral.shunt_elements()
    assert elements.c_oxide_each_f == pytest.approx(oxide * half_m, rel=1e-12)
    assert elements.r_substrate_each_ohm == pytest.approx(resistance / half_m, rel=1e-12)
    assert elements.c_substrate_each_f == pytest.approx(capacitance * half_m, rel=1e-12)
    shorted = spiral.shunt_elements(True)
    f_hz = 10e9
    assert shorted.side_y(f_hz) == pytest.approx(2j * math.pi * f_hz * oxide * half_m, rel=1e-12)
    assert [row[0] for row in shorted.elements("p", "m", "sub")] == ["Cpm_p_m", "Cox_p", "Cox_m"]


def test_turns_as_one_band_against_the_turns_side_by_side_and_a_trace_alone(monkeypatch):
    # Solve the choke's four turns at their pitch together, divided by four, against the model's band
    # and against one trace alone
    name = "ind_w4_s2p1_d94_n4"
    w_um, s_um, d_um, turns = library.SPIRAL_CELLS[name]
    spiral = inductor.Spiral(w_um, s_um, d_um, turns)
    together, error, real_error, seconds = substrate.solve_width(w_um, turns=turns, s_um=s_um)
    oxide, resistance, capacitance = inductor.substrate_per_m(spiral.band_um())
    band = Network(oxide / turns, resistance * turns, capacitance / turns)
    alone = Network(*inductor.substrate_per_m(w_um))
    half_m = spiral.trace_length_um() * 1e-6 / 2
    srf_band_hz = spiral.srf_hz()
    between_f = spiral.shunt_elements().c_between_f
    shared = inductor.ShuntElements(alone.oxide_f_per_m * half_m, alone.substrate_ohm_m / half_m,
                                    alone.substrate_f_per_m * half_m, between_f)
    monkeypatch.setattr(inductor.Spiral, "shunt_elements", lambda self, sub_short=False: shared)
    srf_alone_hz = spiral.srf_hz()
    rows = {"side by side": together, "band": band, "alone": alone}
    for label, network in rows.items():
        print(f"{name} per length of trace, {label}: oxide {network.oxide_f_per_m * 1e12:.2f} pF/m, "
              f"substrate {network.substrate_ohm_m:.4f} ohm m || {network.substrate_f_per_m * 1e12:.2f} pF/m")
    print(f"side by side solved and fitted in {seconds:.1f} s, within {100 * error:.2f} %; model self-resonance "
          f"with the band {srf_band_hz / 1e9:.1f} GHz, with a trace alone {srf_alone_hz / 1e9:.1f} GHz")
    for field in ("oxide_f_per_m", "substrate_ohm_m", "substrate_f_per_m"):
        assert getattr(band, field) == pytest.approx(getattr(together, field), rel=BAND_AGREEMENT)
        assert getattr(alone, field) != pytest.approx(getattr(together, field), rel=0.5)
    assert srf_band_hz > srf_alone_hz


def test_library_matches_python_at_both_bounds():
    # Drive p with m and sub grounded on two sizes, each bound, and hold ngspice's Y11 and Y21 to Python's
    sizes = [library.SPIRAL_CELLS["ind_w4_s2p1_d94_n4"], library.SPIRAL_CELLS["ind_w8_s2p1_d86p56_n2"]]
    f_hz = (1e9, 10e9, 30e9)
    cases = [(size, bound) for size in sizes for bound in (False, True)]
    lines = []
    for index, ((w_um, s_um, d_um, turns), bound) in enumerate(cases):
        lines += [f"x{index} p{index} m{index} 0 inductor2 w={w_um * 1e-6!r} s={s_um * 1e-6!r} d={d_um * 1e-6!r} "
                  f"nr_r={turns} sub_short={int(bound)}", f"vp{index} p{index} 0 dc 0 ac 1",
                  f"vm{index} m{index} 0 dc 0"]
    names = [f"{part}(y{term}_{index})" for index in range(len(cases)) for term in ("11", "21")
             for part in ("real", "imag")]
    deck = "\n".join([
        "* inductor2 at both bounds", f".include {inductor.SUBSTRATE_TABLE.parent / 'inductor2.lib'}", *lines,
        ".control", "set num_threads=1", f"foreach f {' '.join(repr(f) for f in f_hz)}", "ac lin 1 $f $f",
        *[f"let y11_{index} = -i(vp{index})" for index in range(len(cases))],
        *[f"let y21_{index} = -i(vm{index})" for index in range(len(cases))],
        *[f"print {' '.join(names[k:k + 4])}" for k in range(0, len(names), 4)], "end", ".endc", ".end", ""])
    log, _ = spice.run(deck, kit="ihp-sg13g2")
    for index, (size, bound) in enumerate(cases):
        spiral = inductor.Spiral(*size)
        for point, f in enumerate(f_hz):
            python = spiral.y_matrix(f, sub_short=bound)
            for term, (row, column) in (("11", (0, 0)), ("21", (1, 0))):
                parts = [float(re.findall(rf"^{re.escape(f'{part}(y{term}_{index})')}\s*=\s*(\S+)", log, re.M)[point])
                         for part in ("real", "imag")]
                found = complex(*parts)
                print(f"{size} sub_short={bound} {f / 1e9:g} GHz Y{term}: ngspice {found:.5g}, python "
                      f"{python[row, column]:.5g}")
                assert abs(found - python[row, column]) <= 1e-4 * abs(python[row, column])
