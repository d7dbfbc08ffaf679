"""Top level of a netlisted testbench"""
import pytest

from odeline import bench_decks

DECK = """** sch_path: benches/tb_case.sch
Xdut a b cell
V1 a 0 DC 1
.control
op
.endc
.subckt cell A B
Xinner A B inner
.ends
.subckt inner A B
R1 A B 1k
.ends
.end
"""


def test_top_level_drops_every_subcircuit():
    kept = bench_decks.top_level(DECK)
    print(kept)
    assert kept.splitlines() == ["** sch_path: benches/tb_case.sch", "Xdut a b cell", "V1 a 0 DC 1",
                                 ".control", "op", ".endc", ".end"]


def test_top_level_drops_a_nested_definition():
    nested = "title\n.subckt outer A\n.subckt inner A\nR1 A 0 1\n.ends\nX1 A inner\n.ends\nV1 a 0 1\n.end\n"
    assert bench_decks.top_level(nested).splitlines() == ["title", "V1 a 0 1", ".end"]


@pytest.mark.parametrize("garbled", ["title\n.subckt cell A\nR1 A 0 1\n.end\n", "title\nR1 a 0 1\n.ends\n.end\n"])
def test_unbalanced_subcircuits_fail(garbled):
    with pytest.raises(bench_decks.BenchDeckError):
        bench_decks.top_level(garbled)


def test_missing_deck_names_make_benches():
    with pytest.raises(bench_decks.BenchDeckError, match="make benches"):
        bench_decks.path("nokit_bench")
