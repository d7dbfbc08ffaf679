"""Own extraction of the spiral cells"""
import pytest

from odeline import library, stack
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
    w_um, s_um, d_um, turns = library.SPIRAL_CELLS["ind_w8_s2p1_d63p9_n2"]
    layout, top = library.build_spiral("ind_w8_s2p1_d63p9_n2")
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
    name = "ind_w4_s2p1_d103p68_n4"
    layout, top = library.build_spiral(name)
    path = tmp_path / f"{name}.gds"
    top.write(str(path))
    text = extract(path, tmp_path).read_text()
    assert text.splitlines()[1] == f".subckt {name} LA LB"
    assert "inductor2 w=4e-6 s=2.1e-6 d=103.68e-6 nr_r=4 shunt=0" in text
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
