"""R and C sums of small extracted netlists"""
from pathlib import Path

import pytest

from odeline.extract import rc_netlist
from odeline.extract.rc_netlist import Parasitics, RcError, spice_number

CASES = Path(__file__).resolve().parent / "cases"
FF = 1e-15


def read(name, substrate_net=None):
    found = Parasitics.read(CASES / name, substrate_net)
    print(f"rc: {name}: {len(found.resistors)} R, {len(found.capacitors)} C, nets {sorted(set(found.net_of.values()))}")
    return found


@pytest.mark.parametrize("word, value", [("1.5", 1.5), ("2.5k", 2500.0), ("4e-15", 4e-15), ("0.5fF", 0.5e-15),
                                         ("3meg", 3e6), ("1.2f", 1.2e-15), ("10ohm", 10.0), ("-2m", -2e-3)])
def test_spice_numbers(word, value):
    assert spice_number(word) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("word", ["1.2.3f", "abc", "", "1x", "f1", "1e", "nan", "inf"])
def test_garbled_numbers_fail(word):
    with pytest.raises(RcError):
        spice_number(word)


def test_chain_r_is_the_sum_in_both_directions():
    found = read("rc_chain.spice")
    # Sum the chain by hand: the stub from n2 carries no current
    assert found.r_between_ohm("A", "B") == pytest.approx(1.5 + 2500.0 + 4.0, rel=1e-9)
    assert found.r_between_ohm("B", "A") == pytest.approx(1.5 + 2500.0 + 4.0, rel=1e-9)


def test_parallel_paths_combine():
    assert read("rc_parallel.spice").r_between_ohm("A", "B") == pytest.approx(2.0 * 6.0 / 8.0, rel=1e-9)


def test_chain_c_to_both_ground_names():
    found = read("rc_chain.spice")
    # Leave out C5, across the net's own nodes
    assert found.c_ground_f() == {"A": pytest.approx(8.0 * FF, rel=1e-9)}
    assert found.c_total_f()["A"] == pytest.approx(8.0 * FF, rel=1e-9)
    assert found.net("sub!") == "0"
    assert found.net("stub") == "A"


def test_net_named_by_its_first_port():
    assert read("rc_chain_swapped.spice").net("A") == "B"
    assert read("rc_chain.spice").net("B") == "A"


def test_mos_totals_and_between_in_both_orders():
    found = read("rc_mos.spice")
    totals = found.c_total_f()
    expected = {"D": 6.25, "G": 14.75, "S": 10.0, "B": 6.0, "0": 0.5}
    assert totals == {net: pytest.approx(value * FF, rel=1e-9) for net, value in expected.items()}
    assert found.c_between_f("G", "D") == pytest.approx(2.25 * FF, rel=1e-9)
    assert found.c_between_f("D", "G") == pytest.approx(2.25 * FF, rel=1e-9)
    assert found.c_between_f("S", "G") == pytest.approx(7.0 * FF, rel=1e-9)
    assert found.c_between_f("S", "D") == pytest.approx(3.0 * FF, rel=1e-9)


def test_substrate_port_takes_the_ground():
    found = read("rc_mos.spice", substrate_net="B")
    totals = found.c_total_f()
    assert "0" not in totals
    assert totals["B"] == pytest.approx(6.5 * FF, rel=1e-9)
    assert totals["G"] == pytest.approx(14.75 * FF, rel=1e-9)


def test_substrate_net_must_be_a_port():
    with pytest.raises(RcError, match="no port"):
        read("rc_mos.spice", substrate_net="nokit")


@pytest.mark.parametrize("name, message", [
    ("rc_garbled_value.spice", "cannot read the value"),
    ("rc_garbled_line.spice", "not NAME NODE NODE VALUE"),
    ("rc_repeated.spice", "again"),
    ("rc_negative_c.spice", "negative"),
    ("rc_zero_r.spice", "above 0"),
    ("rc_source.spice", "neither a device nor an R or C"),
    ("netlist_empty.spice", "no .subckt"),
    ("netlist_truncated.spice", "no .ends"),
])
def test_bad_netlists_fail(name, message):
    with pytest.raises(RcError, match=message):
        read(name)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(RcError, match="does not exist"):
        Parasitics.read(tmp_path / "absent.spice")


def test_sums_that_do_not_exist_fail():
    with pytest.raises(RcError, match="no path"):
        read("rc_no_path.spice").r_between_ohm("A", "B")
    found = read("rc_mos.spice")
    with pytest.raises(RcError, match="no R element"):
        found.r_between_ohm("G", "S")
    with pytest.raises(RcError, match="no net"):
        found.c_between_f("G", "nokit")
    with pytest.raises(RcError, match="itself"):
        found.c_between_f("G", "G")


def test_command_prints_totals(capsys):
    assert rc_netlist.main([str(CASES / "rc_mos.spice"), "--between", "G", "D"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "G           14.750" in out
    assert "C between G and D: 2.250 fF" in out
    assert rc_netlist.main([str(CASES / "rc_garbled_value.spice")]) == 1


def test_param_card_inside_the_subckt_is_passed(tmp_path):
    path = tmp_path / "digest.spice"
    path.write_text(".subckt x A B\n.param extract_digest=123456789012345\nR1 A B 2\nC1 A 0 1f\n.ends\n")
    parasitics = Parasitics.read(path)
    print(f"digest card passed: {len(parasitics.resistors)} R, {len(parasitics.capacitors)} C")
    assert len(parasitics.resistors) == 1 and len(parasitics.capacitors) == 1
