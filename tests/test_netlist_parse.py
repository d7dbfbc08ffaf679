"""odeline.netlist on small netlists of tests/cases: what it must read, and what it must refuse."""
from pathlib import Path

import pytest

from odeline.netlist import NetlistError, devices, flat, rfmode_missing, subckt, subckt_ports

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_good_netlist_ports_and_devices():
    text = case("netlist_good.spice")
    assert subckt(text).name == "nmos_f10_w1p25_l0p13_m3"
    assert subckt_ports(text) == ["D", "G", "S", "B"]
    devs = devices(text)
    assert [d.name for d in devs] == ["XM1", "XMD1", "XMD2"]
    assert devs[0].nodes == ["D", "G", "S", "B"]
    assert devs[0].model == "sg13_lv_nmos"
    assert devs[0].params == {"w": "12.5u", "l": "0.13u", "ng": "10", "m": "3", "rfmode": "1"}
    assert devs[1].nodes == ["S", "S", "S", "B"]
    assert rfmode_missing(text) == []


def test_continuation_lines_are_joined():
    text = case("netlist_continued.spice")
    assert subckt_ports(text) == ["D", "G", "S", "B"]
    (dev,) = devices(text)
    assert dev.params["rfmode"] == "1"
    assert rfmode_missing(text) == []


def test_commented_subckt_fails():
    with pytest.raises(NetlistError, match="commented out"):
        subckt_ports(case("netlist_subckt_commented.spice"))


def test_two_subckt_lines_fail():
    with pytest.raises(NetlistError, match="2 .subckt lines"):
        subckt_ports(case("netlist_two_subckt.spice"))


@pytest.mark.parametrize("name", ["netlist_empty.spice", "netlist_garbled.spice"])
def test_empty_or_garbled_file_fails(name):
    with pytest.raises(NetlistError, match="no .subckt line"):
        subckt_ports(case(name))


def test_truncated_netlist_fails():
    with pytest.raises(NetlistError, match="no .ends"):
        subckt_ports(case("netlist_truncated.spice"))


def test_subckt_without_name_fails():
    with pytest.raises(NetlistError, match="without a name"):
        subckt_ports(case("netlist_subckt_no_name.spice"))


def test_device_without_rfmode_is_reported():
    # the dummies (gate tied to source) are not held to rfmode, the gain device is
    assert rfmode_missing(case("netlist_no_rfmode.spice")) == ["XM1"]


def test_device_with_rfmode_zero_is_reported():
    assert rfmode_missing(case("netlist_rfmode_zero.spice")) == ["XM1"]


# hierarchy
BLOCK = "extract_block.spice"
SPIRAL = "ind_w4_s2p1_d36p34_n2"


def test_hierarchy_flattens_to_the_devices_of_its_top():
    top, found = flat(case(BLOCK))
    print(f"flat: {top.name} {top.ports}, {[(device.name, device.nodes) for device in found]}")
    assert top.name == "extract_block" and top.ports == ["A", "B", "C", "D"]
    assert [(device.name, device.nodes, device.model) for device in found] == [
        ("x1/XL1", ["A", "B", "sub!"], "inductor2"), ("x2/XC1", ["B", "C"], "cap_cmim"),
        ("x3/XR1", ["C", "D", "sub!"], "rppd")]


def test_leaf_subckt_stays_an_instance():
    _, found = flat(case(BLOCK), [SPIRAL.upper()])
    assert (found[0].name, found[0].nodes, found[0].model) == ("x1", ["A", "B", "sub!"], SPIRAL)


def test_net_inside_an_instance_takes_its_path():
    text = case(BLOCK).replace("XC1 PLUS MINUS cap_cmim", "XC1 PLUS inner cap_cmim")
    _, found = flat(text)
    assert found[1].nodes == ["B", "x2/inner"]


def test_flat_single_subckt_is_its_devices():
    text = case("netlist_good.spice")
    assert flat(text) == (subckt(text), devices(text))


@pytest.mark.parametrize("old, new, message", [
    ("x2 B C cmim_w18p2_l18p2_r1_c1", "x2 B C cmim_w18p2_l18p2_r1_c1 m=2", "carries parameters"),
    ("x3 C D rppd_w6_l3p2", "x3 C rppd_w6_l3p2", "has 1 nodes, and rppd_w6_l3p2 has 2 ports"),
    (".subckt rppd_w6_l3p2 PLUS MINUS", ".subckt rppd_w6_l3p2 PLUS MINUS\n.ends\n.subckt spare PLUS MINUS",
     "2 subcircuits are instantiated by none"),
    ("x1 A B sub! ind_w4_s2p1_d36p34_n2", "x1 A B C D extract_block", "extract_block instantiates itself"),
    ("XC1 PLUS MINUS cap_cmim w=18.2e-6 l=18.2e-6 m=1\n.ends", "XC1 PLUS MINUS cap_cmim w=18.2e-6", "inside .subckt"),
])
def test_garbled_hierarchy_fails(old, new, message):
    text = case(BLOCK)
    assert old in text
    with pytest.raises(NetlistError, match=message):
        flat(text.replace(old, new))
