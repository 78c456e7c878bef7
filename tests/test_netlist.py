import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from foydl import netlist  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_every_hbt_is_named_as_ngspice_names_it():
    with open(os.path.join(CASES, "hier.spice")) as handle:
        subcircuits, top = netlist.parse(handle.read())
    found = dict(netlist.devices(subcircuits, top))
    assert found == {
        "x1.xp.xq1": ["o", "i", "x1.xp.tail", "x1.xp.vss"],
        "x1.xp.xq2": ["vdd33", "x1.ref", "x1.xp.tail", "x1.xp.vss"],
        "xq3": ["vdd33", "o", "0", "0"],
    }


def test_a_port_count_mismatch_fails():
    text = ".subckt a p q\nXQ p q 0 0 npn13G2\n.ends\nX1 n1 a\n"
    subcircuits, top = netlist.parse(text)
    with pytest.raises(netlist.NetlistError):
        netlist.devices(subcircuits, top)


def test_an_unclosed_subcircuit_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.parse(".subckt a p q\nXQ p q 0 0 npn13G2\n")
