import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from foydl import netlist  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def parse_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return netlist.parse(handle.read())


def test_every_hbt_is_named_as_ngspice_names_it():
    subcircuits, top = parse_case("hier.spice")
    found = dict(netlist.devices(subcircuits, top))
    assert found == {
        "x1.xp.xq1": ["o", "i", "x1.xp.tail", "x1.xp.vss"],
        "x1.xp.xq2": ["vdd33", "x1.ref", "x1.xp.tail", "x1.xp.vss"],
        "xq3": ["vdd33", "o", "0", "0"],
    }


def test_ground_inside_a_subcircuit_stays_global():
    subcircuits, top = parse_case("netlist_ground.spice")
    found = dict(netlist.devices(subcircuits, top))
    assert found == {"x1.xq1": ["vdd33", "a", "b", "0"], "x1.xq2": ["vdd33", "a", "x1.out2", "0"]}


def test_mos_gates_are_found_by_cell():
    subcircuits, top = parse_case("netlist_ground.spice")
    assert netlist.devices(subcircuits, top, cell="sg13_hv_nmos") == [("x1.xm1", ["b", "x1.bias", "0", "0"])]


def test_comments_and_parameters_are_left_out():
    subcircuits, top = parse_case("netlist_comments.spice")
    assert subcircuits["amp"][0] == ["in", "out", "vcc"]
    assert top == [("x1", ["i", "o", "vdd33"], "amp", {"gain": "4"})]
    assert dict(netlist.devices(subcircuits, top)) == {"x1.xq1": ["vdd33", "i", "o", "0"]}


def test_device_parameters_are_kept_by_path():
    subcircuits, top = parse_case("netlist_comments.spice")
    assert netlist.device_parameters(subcircuits, top) == {"x1.xq1": {"nx": "1"}}
    assert netlist.device_parameters(subcircuits, top, cell="rppd") == {"x1.xr1": {"w": "1u", "l": "4u", "b": "0"}}


def test_a_port_count_mismatch_fails():
    subcircuits, top = netlist.parse(".subckt a p q\nXQ p q 0 0 npn13G2\n.ends\nX1 n1 a\n")
    with pytest.raises(netlist.NetlistError):
        netlist.devices(subcircuits, top)


def test_an_unknown_cell_fails():
    subcircuits, top = parse_case("netlist_unknown_cell.spice")
    with pytest.raises(netlist.NetlistError, match="cml_buffer"):
        netlist.devices(subcircuits, top)


def test_a_stray_ends_fails():
    with pytest.raises(netlist.NetlistError):
        parse_case("netlist_stray_ends.spice")


def test_an_unclosed_subcircuit_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.parse(".subckt a p q\nXQ p q 0 0 npn13G2\n")


def test_a_continuation_before_any_line_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.parse("+ a b c\n")
