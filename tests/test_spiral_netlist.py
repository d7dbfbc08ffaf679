"""Own extraction of the spiral cells"""
import math
import re
from pathlib import Path

import numpy as np
import pytest

from odeline import library, spice, stack
from odeline.extract import spiral_netlist
from odeline.extract.spiral_netlist import ExtractError, extract, leads, measure
from odeline.layout import geom
from odeline.models import inductor
from odeline.primitives import spiral

EPS0_F_PER_UM = 8.8541878128e-18


@pytest.mark.parametrize("name", list(library.SPIRAL_CELLS))
def test_measure_reads_the_drawn_size(name):
    layout, top = library.build_spiral(name)
    found = measure(top)
    print(f"extract: {name} measured {found}")
    assert (found.w_um, found.s_um, found.d_um, found.turns) == pytest.approx(library.SPIRAL_CELLS[name], abs=1e-3)


def test_extraction_writes_what_is_drawn(tmp_path):
    # draw the choke with one turn more: the netlist says 5 turns, and LVS, not the extractor, refuses it
    layout = geom.new_layout()
    cell = spiral.spiral_inductor(layout, 4.0, 2.1, 103.68, 5)
    path = tmp_path / "wrong.gds"
    cell.write(str(path))
    text = extract(path, tmp_path).read_text()
    assert "nr_r=5 shunt=0" in text


def test_lead_against_a_hand_calculation():
    w_um, s_um, d_um, turns = library.SPIRAL_CELLS["ind_w8_s2p1_d72p08_n2"]
    layout, top = library.build_spiral("ind_w8_s2p1_d72p08_n2")
    lead_a, lead_b = leads(top)
    plan = spiral.plan_spiral(w_um, s_um, d_um, turns)
    # run the lead from its pin end to the centre line of the inner turn's bottom flat
    length_um = (plan.center_y * 0.001 - d_um / 2 - w_um / 2) + spiral.PIN_HALF_UM
    conductors, dielectrics = stack.read_stack()
    height_um, er = stack.gap(conductors, dielectrics, None, "TopMetal1")
    hand_r_ohm = conductors["TopMetal1"]["rpsq_ohm"] * length_um / w_um
    hand_c_f = EPS0_F_PER_UM * er * length_um * w_um / height_um
    print(f"extract: lead {length_um:.2f} um of {w_um} um TopMetal1: R {lead_a.r_ohm:.4f} ohm (hand {hand_r_ohm:.4f}), "
          f"C {lead_a.c_f * 1e15:.3f} fF (hand {hand_c_f * 1e15:.3f})")
    for lead in (lead_a, lead_b):
        assert lead.layer == "TopMetal1"
        assert lead.r_ohm == pytest.approx(hand_r_ohm, rel=0.02)
        assert lead.c_f == pytest.approx(hand_c_f, rel=0.02)


def test_netlist_drops_the_model_shunt_and_carries_it_as_elements(tmp_path):
    name = "ind_w4_s2p1_d94_n4"
    layout, top = library.build_spiral(name)
    path = tmp_path / f"{name}.gds"
    top.write(str(path))
    text = extract(path, tmp_path).read_text()
    assert text.splitlines()[1] == f".subckt {name} LA LB SUB"
    assert "inductor2 w=4e-6 s=2.1e-6 d=94e-6 nr_r=4 shunt=0" in text
    for element, node_a, node_b, value in inductor.shunt_elements(measure(top), "la", "lb", spiral_netlist.SUBSTRATE):
        assert f"{element} {node_a} {node_b} {value:.6g}" in text


def test_cell_without_marker_or_file_fails(tmp_path):
    layout = geom.new_layout()
    cell = layout.create_cell("no_marker")
    geom.box(cell, "TopMetal2", 0, 0, 10, 10)
    with pytest.raises(ExtractError, match="IND marker"):
        measure(cell)
    with pytest.raises(ValueError):
        extract(tmp_path / "missing.gds", tmp_path)


SPLIT_SIZES = ["ind_w4_s2p1_d94_n4", "ind_w8_s2p1_d86p56_n2"]
SPLIT_F_HZ = (1e9, 5e9, 10e9, 20e9, 40e9)
SPLIT_AGREEMENT = 1e-4  # the written values carry six digits
SHUNT_PREFIXES = ("Cpm_", "Cox_", "Rsub_", "Csub_")


def written(tmp_path, name, sub_short):
    layout, top = library.build_spiral(name)
    path = tmp_path / f"{name}.gds"
    top.write(str(path))
    return extract(path, tmp_path / ("shorted" if sub_short else "derived"), sub_short=sub_short).read_text()


def instance_spiral(tokens):
    """inductor.Spiral and shunt flag of an inductor2 instance line's tokens."""
    values = dict(token.split("=") for token in tokens if "=" in token)
    size = (float(values["w"]) * 1e6, float(values["s"]) * 1e6, float(values["d"]) * 1e6, int(values["nr_r"]))
    return inductor.Spiral(*size), values.get("shunt", "1") != "0"


def port_y(text, f_hz, full_model_bound=None):
    """2x2 Y at LA, LB of the written subcircuit, substrate grounded, by nodal analysis of its lines.

    With full_model_bound, drop the written shunt elements and stamp the instance as the full model
    at that bound instead.
    """
    stamps, nodes = [], {"LA": 0, "LB": 1}
    omega = 2 * math.pi * f_hz
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith(("*", ".")):
            continue
        name = tokens[0]
        if full_model_bound is not None and name.startswith(SHUNT_PREFIXES):
            continue
        for node in tokens[1:3]:
            if node != spiral_netlist.SUBSTRATE:
                nodes.setdefault(node, len(nodes))
        if name.upper().startswith("X"):
            spiral, shunt = instance_spiral(tokens[5:])
            if full_model_bound is not None:
                shunt_y = spiral.y_matrix(f_hz, shunt=True, sub_short=full_model_bound)
            else:
                assert not shunt, "the written instance keeps its shunt"
                shunt_y = spiral.y_matrix(f_hz, shunt=False)
            stamps.append((tokens[1], tokens[2], shunt_y))
            continue
        value = float(tokens[3])
        y = 1 / value if name.upper().startswith("R") else 1j * omega * value
        stamps.append((tokens[1], tokens[2], np.array([[y, -y], [-y, y]])))
    matrix = np.zeros((len(nodes), len(nodes)), dtype=complex)
    for a, b, y in stamps:
        for row, node_row in enumerate((a, b)):
            for column, node_column in enumerate((a, b)):
                if spiral_netlist.SUBSTRATE not in (node_row, node_column):
                    matrix[nodes[node_row], nodes[node_column]] += y[row, column]
    # Fold the inner nodes into the two ports
    outer, inner = matrix[:2, :2], matrix[2:, 2:]
    return outer - matrix[:2, 2:] @ np.linalg.solve(inner, matrix[2:, :2])


def worst_split_difference(text, bound):
    worst = 0.0
    for f_hz in SPLIT_F_HZ:
        split, full = port_y(text, f_hz), port_y(text, f_hz, full_model_bound=bound)
        for term in ((0, 0), (1, 0)):
            worst = max(worst, abs(split[term] - full[term]) / abs(full[term]))
    return worst


@pytest.mark.parametrize("sub_short", [False, True])
@pytest.mark.parametrize("name", SPLIT_SIZES)
def test_split_form_equals_the_full_model_in_python(tmp_path, name, sub_short):
    text = written(tmp_path, name, sub_short)
    worst = worst_split_difference(text, sub_short)
    other = worst_split_difference(text, not sub_short)
    print(f"extract: {name} sub_short={sub_short}: split against full model, Y11 and Y21 at "
          f"{', '.join(f'{f / 1e9:g}' for f in SPLIT_F_HZ)} GHz, worst {worst:.2e}; "
          f"against the other bound {other:.2e}")
    assert worst <= SPLIT_AGREEMENT
    # the same comparison tells the two bounds apart
    assert other > 100 * SPLIT_AGREEMENT


def test_split_form_equals_the_full_model_in_ngspice(tmp_path):
    blocks, probes, cases = [], [], []
    for name in SPLIT_SIZES:
        for sub_short in (False, True):
            text = written(tmp_path, name, sub_short)
            tag = f"{name}_{int(sub_short)}"
            split = text.replace(f".subckt {name} LA LB SUB", f".subckt {tag}_split LA LB SUB")
            model_lines = []
            for line in text.replace(f".subckt {name} LA LB SUB", f".subckt {tag}_full LA LB SUB").splitlines():
                if line.startswith(SHUNT_PREFIXES):
                    continue
                model_lines.append(line.replace(" shunt=0", f" shunt=1 sub_short={int(sub_short)}"))
            blocks += [split, "\n".join(model_lines)]
            for form in ("split", "full"):
                index = len(cases)
                cases.append((tag, form))
                probes += [f"x{index} a{index} b{index} 0 {tag}_{form}", f"va{index} a{index} 0 dc 0 ac 1",
                           f"vb{index} b{index} 0 dc 0"]
    lets, names = [], []
    for index in range(len(cases)):
        lets += [f"let y11_{index} = -i(va{index})", f"let y21_{index} = -i(vb{index})"]
        names += [f"{part}(y{term}_{index})" for term in ("11", "21") for part in ("real", "imag")]
    deck = "\n".join([
        "* written spiral netlists against the full model", f".include {inductor_library()}", *blocks, *probes,
        ".control", "set num_threads=1",
        f"foreach f {' '.join(repr(f) for f in SPLIT_F_HZ)}", "ac lin 1 $f $f", *lets,
        *[f"print {' '.join(names[k:k + 4])}" for k in range(0, len(names), 4)],
        "end", ".endc", ".end", ""])
    log, _ = spice.run(deck, kit="ihp-sg13g2")
    values = {}
    for found in names:
        numbers = re.findall(rf"^{re.escape(found)}\s*=\s*(\S+)", log, re.M)
        assert len(numbers) == len(SPLIT_F_HZ), f"ngspice printed {len(numbers)} values of {found}"
        values[found] = [float(number) for number in numbers]
    worst = {}
    for index, (tag, form) in enumerate(cases):
        if form != "split":
            continue
        for point in range(len(SPLIT_F_HZ)):
            for term in ("11", "21"):
                split = complex(values[f"real(y{term}_{index})"][point], values[f"imag(y{term}_{index})"][point])
                full = complex(values[f"real(y{term}_{index + 1})"][point], values[f"imag(y{term}_{index + 1})"][point])
                worst[tag] = max(worst.get(tag, 0.0), abs(split - full) / abs(full))
    for tag, difference in worst.items():
        print(f"extract: ngspice, {tag} (name, sub_short): split against full model, worst {difference:.2e}")
    assert len(worst) == 2 * len(SPLIT_SIZES)
    assert max(worst.values()) <= SPLIT_AGREEMENT


def inductor_library():
    return Path(__file__).resolve().parents[1] / "models" / "inductor2.lib"


def test_shorted_bound_writes_the_oxide_c_onto_the_substrate(tmp_path):
    name = "ind_w8_s2p1_d86p56_n2"
    layout, top = library.build_spiral(name)
    gds = tmp_path / f"{name}.gds"
    top.write(str(gds))
    assert spiral_netlist.main(["spiral_netlist", "--sub-short", str(tmp_path / "out"), str(gds)]) == 0
    text = (tmp_path / "out" / f"{name}.spice").read_text()
    print(text)
    assert f"Cox_la la {spiral_netlist.SUBSTRATE} " in text and f"Cox_lb lb {spiral_netlist.SUBSTRATE} " in text
    assert "Rsub_" not in text and "Csub_" not in text and "la_ox" not in text
    derived = extract(gds, tmp_path / "derived").read_text()
    assert "Cox_la la la_ox " in derived and f"Rsub_la la_ox {spiral_netlist.SUBSTRATE} " in derived


def test_unknown_option_or_bound_fails(tmp_path):
    name = "ind_w8_s2p1_d86p56_n2"
    layout, top = library.build_spiral(name)
    gds = tmp_path / f"{name}.gds"
    top.write(str(gds))
    with pytest.raises(SystemExit) as stop:
        spiral_netlist.main(["spiral_netlist", "--nokit", str(tmp_path / "out"), str(gds)])
    assert stop.value.code == 2
    with pytest.raises(SystemExit):
        spiral_netlist.main(["spiral_netlist", str(tmp_path / "out")])
    with pytest.raises(ValueError, match="sub_short"):
        extract(gds, tmp_path / "out", sub_short="yes")
    assert not (tmp_path / "out").exists()
