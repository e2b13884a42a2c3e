"""SPICE writer and reader"""

import pytest

from tuplecolumn.kit import matched_pair
from tuplecolumn.spice import Instance, instance, mos, read, statements, subckt


def lines(text, name):
    """Instances of subcircuit `name`, in order."""
    return list(read(text).subcircuit(name).instances.values())


# Writer

def test_four_fingers_are_written_as_total_width():
    line = mos("M1", "d", "g", "s", "b", "sky130_fd_pr__nfet_01v8", 2.0, 1.0, 4)
    assert line.split()[:6] == ["XM1", "d", "g", "s", "b", "sky130_fd_pr__nfet_01v8"]
    assert instance(line).parameters == {"w": "8", "l": "1", "nf": "4"}


def test_subckt_port_order():
    text = subckt("cell", ["a", "b", "c"], ["R1 a b 1k"])
    assert text.splitlines()[0] == ".subckt cell a b c"
    assert text.splitlines()[-1] == ".ends cell"
    assert read(text).subcircuit("cell").ports == ("a", "b", "c")


def test_pair_devices_ports_and_dummies():
    pair = matched_pair("nfet", 2.0, 1.0, 4, 1, "ABBA", True)
    text = pair.spice()
    assert pair.ports == ["d1", "d2", "g1", "g2", "s", "vss"]
    assert read(text).subcircuit(pair.name).ports == tuple(pair.ports)
    found = lines(text, pair.name)
    assert len(found) == 4
    a, b, *dummies = found
    assert a.nodes == ("d1", "g1", "s", "vss") and a.parameters == {"w": "8", "l": "1", "nf": "4"}
    assert b.nodes == ("d2", "g2", "s", "vss") and b.parameters == {"w": "8", "l": "1", "nf": "4"}
    for dummy in dummies:
        assert dummy.nodes[1:] == ("vss", "vss", "vss")
        assert dummy.parameters["w"] == "2" and dummy.parameters["nf"] == "1"


def test_pfet_pair_dummies_tie_to_vdd():
    pair = matched_pair("pfet", 1.0, 0.5, 2, 2, "ABAB", False)
    assert pair.ports == ["d1", "d2", "g1", "g2", "s1", "s2", "vdd"]
    found = lines(pair.spice(), pair.name)
    assert len(found) == 2 + 2 * 2 + 2 * 2
    for dummy in found[2:]:
        assert dummy.nodes[1:] == ("vdd", "vdd", "vdd")
        assert dummy.cell == "sky130_fd_pr__pfet_01v8"


def test_separate_sources_have_equal_dummies():
    for pattern, fingers in (("ABBA", 4), ("ABAB", 2), ("ABAB", 1)):
        pair = matched_pair("pfet", 1.0, 0.15, fingers, 1, pattern, False)
        dummies = [line for line in lines(pair.spice(), pair.name) if line.name.startswith("XD")]
        on = {net: sum(net in line.nodes[:3] for line in dummies) for net in ("s1", "s2")}
        if fingers > 1:
            assert on["s1"] == on["s2"] > 0, (pattern, on)
        else:
            assert on["s1"] == on["s2"]


def test_one_finger_pair_puts_its_dummies_on_the_drains():
    pair = matched_pair("nfet", 0.42, 0.15, 1, 1, "ABAB", True)
    dummies = [line for line in lines(pair.spice(), pair.name) if line.name.startswith("XD")]
    assert sorted(line.nodes[0] for line in dummies) == ["d1", "d2"]


# Reader

NETLIST = """* a block of two instances
.subckt block a b vss W=1
X1 a b
* a comment between the lines of a statement
+ vss leg  $ the first leg
X2 b a vss leg L = 0.5  nf= 2 ; the second
R1 a b 1k
.ends block
"""


def test_continued_line_is_one_statement():
    found = read(NETLIST).subcircuit("block")
    print(f"reader: {found}")
    assert found.instances["X1"] == Instance("X1", ("a", "b", "vss"), "leg", {})
    assert found.body[0] == "X1 a b vss leg"


def test_comments_are_left_out():
    assert statements(NETLIST) == [".subckt block a b vss W=1", "X1 a b vss leg", "X2 b a vss leg L = 0.5 nf= 2",
                                   "R1 a b 1k", ".ends block"]


def test_parameter_with_spaces_round_the_equals():
    found = read(NETLIST).subcircuit("BLOCK")
    assert found.instances["X2"].parameters == {"l": "0.5", "nf": "2"}
    assert found.parameters == {"w": "1"}
    assert found.ports == ("a", "b", "vss")


def test_expression_in_braces_is_one_word():
    made = instance("X1 a b leg params: W = {2 * w} L='l + 1'")
    assert made == Instance("X1", ("a", "b"), "leg", {"w": "{2 * w}", "l": "'l + 1'"})


def test_other_elements_stay_in_the_body_only():
    found = read(NETLIST).subcircuit("block")
    assert list(found.instances) == ["X1", "X2"]
    assert "R1 a b 1k" in found.body


def test_control_section_is_left_out():
    text = "R1 a 0 1k\n.control\necho \"$&value\"\n.endc\nX1 a 0 leg\n"
    assert statements(text) == ["R1 a 0 1k", "X1 a 0 leg"]
    with pytest.raises(ValueError, match="no .endc"):
        statements(".control\nop\n")


def test_top_level_instances_and_end():
    found = read("X1 a 0 leg\n.end\nX2 a 0 leg\n")
    assert list(found.instances) == ["X1"] and found.ended


@pytest.mark.parametrize("text, message", [
    (".subckt block a b\nX1 a b leg\n", "block has no .ends"),
    (".subckt block a b\nX1 a b leg\n.ends other\n", "closes block"),
    (".ends block\n", "closes no subcircuit"),
    (".subckt\n.ends\n", "names no subcircuit"),
    (".subckt outer a\n.subckt inner a\n.ends inner\n.ends outer\n", "inside outer"),
    (".subckt block a\n.ends\n.subckt block a\n.ends\n", "defined twice"),
    (".subckt block a\nX1 a leg\nx1 a leg\n.ends\n", "defined twice"),
    ("+ a b leg\n", "continuation"),
], ids=["missing ends", "wrong ends", "lone ends", "no name", "nested", "two definitions", "two instances",
        "continuation first"])
def test_bad_netlist_fails(text, message):
    with pytest.raises(ValueError, match=message):
        read(text)


@pytest.mark.parametrize("line", ["X1", "X1 a b W=1 leg", "X1 a b leg W=", "X1 a b leg W=1 =2", "X1 a b leg W==1",
                                  "X1 a b leg W={1", "X1 a b leg W=1 W=2", "R1 a b 1k"],
                         ids=["no cell", "node after parameter", "no value", "no name", "double equals",
                              "open brace", "repeated", "not an instance"])
def test_garbled_instance_fails(line):
    with pytest.raises(ValueError):
        instance(line)
    if line.startswith("X"):
        with pytest.raises(ValueError):
            read(f".subckt block a b\n{line}\n.ends block\n")
