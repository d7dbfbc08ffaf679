"""odeline.netlist on small netlists of tests/cases: what it must read, and what it must refuse."""
from pathlib import Path

import pytest

from odeline.netlist import NetlistError, devices, rfmode_missing, subckt, subckt_ports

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
