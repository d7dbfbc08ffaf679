"""Groups of joined nodes"""
from odeline.extract.joins import Joins


def test_join_keeps_the_first_name_in_either_order():
    joins = Joins()
    joins.join("A", "n1")
    joins.join("n2", "n1")
    print(f"groups: {joins.parent}")
    assert joins.find("n1") == joins.find("n2") == "n2"
    other = Joins()
    other.join("n1", "A")
    assert other.find("A") == "n1"


def test_unjoined_node_is_its_own_group():
    joins = Joins()
    assert joins.find("lone") == "lone"
    joins.join("x", "x")
    assert joins.find("x") == "x"


def test_chain_joins_into_one_group():
    joins = Joins()
    for a, b in (("a", "b"), ("b", "c"), ("c", "d")):
        joins.join(a, b)
    assert {joins.find(node) for node in "abcd"} == {"a"}
