import pytest

from spilda.netlist import add_to_subcircuit, subcircuit_body

NETLIST = """.subckt ptat_resistor TOP BOTTOM SUB
R1 TOP BOTTOM 1meg
.ends ptat_resistor
.subckt ptat VDD VSS IP
XR src VSS VSS ptat_resistor
.ends ptat
.subckt other A B
R1 A B 1k
.ends
"""


def test_body_of_a_subcircuit_whose_name_begins_another():
    start, end = subcircuit_body(NETLIST, "ptat")
    assert NETLIST[start:end] == "\nXR src VSS VSS ptat_resistor\n"


@pytest.mark.parametrize("subckt, lines, expected", [
    ("ptat", "Rx a b 1\n", "XR src VSS VSS ptat_resistor\nRx a b 1\n.ends ptat\n"),
    ("other", "Ry A 0 2\n", "R1 A B 1k\nRy A 0 2\n.ends\n"),
    ("PTAT_RESISTOR", "Rz TOP 0 3\n", "R1 TOP BOTTOM 1meg\nRz TOP 0 3\n.ends ptat_resistor\n")])
def test_lines_go_before_their_own_ends(subckt, lines, expected):
    text = add_to_subcircuit(NETLIST, subckt, lines)
    assert expected in text
    assert len(text) == len(NETLIST) + len(lines)


def test_a_missing_subcircuit_fails():
    with pytest.raises(KeyError, match="no subcircuit"):
        add_to_subcircuit(NETLIST, "pta", "R1 a b 1\n")


@pytest.mark.parametrize("text", [".subckt ptat VDD VSS IP\nXR src VSS VSS r\n",
                                  ".subckt ptat VDD VSS IP\nXR src VSS VSS r\n.ends other\n"])
def test_a_subcircuit_without_its_ends_fails(text):
    with pytest.raises(ValueError, match=".ends"):
        subcircuit_body(text, "ptat")


@pytest.mark.parametrize("subckt", ["two words", "", 3, None])
def test_a_garbled_name_fails(subckt):
    with pytest.raises(ValueError, match="single word"):
        subcircuit_body(NETLIST, subckt)
