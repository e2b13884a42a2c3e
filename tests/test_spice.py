from tuplecolumn.kit import matched_pair
from tuplecolumn.spice import mos, subckt


def instances(text, name):
    body = text.split(f".subckt {name} ")[1].split(f".ends {name}")[0]
    return [line.split() for line in body.splitlines()[1:] if line.strip()]


def test_four_fingers_are_written_as_total_width():
    line = mos("M1", "d", "g", "s", "b", "sky130_fd_pr__nfet_01v8", 2.0, 1.0, 4).split()
    assert line[:6] == ["XM1", "d", "g", "s", "b", "sky130_fd_pr__nfet_01v8"]
    assert "W=8" in line and "nf=4" in line and "L=1" in line
    assert not any(word.lower().startswith("m=") for word in line)


def test_subckt_port_order():
    text = subckt("cell", ["a", "b", "c"], ["R1 a b 1k"])
    assert text.splitlines()[0] == ".subckt cell a b c"
    assert text.splitlines()[-1] == ".ends cell"


def test_pair_devices_ports_and_dummies():
    pair = matched_pair("nfet", 2.0, 1.0, 4, 1, "ABBA", True)
    text = pair.spice()
    assert pair.ports == ["d1", "d2", "g1", "g2", "s", "vss"]
    assert f".subckt {pair.name} d1 d2 g1 g2 s vss" in text
    lines = instances(text, pair.name)
    assert len(lines) == 4
    a, b, *dummies = lines
    assert a[1:5] == ["d1", "g1", "s", "vss"] and "W=8" in a and "nf=4" in a
    assert b[1:5] == ["d2", "g2", "s", "vss"] and "W=8" in b and "nf=4" in b
    for dummy in dummies:
        assert dummy[2:5] == ["vss", "vss", "vss"]
        assert "W=2" in dummy and "nf=1" in dummy


def test_pfet_pair_dummies_tie_to_vdd():
    pair = matched_pair("pfet", 1.0, 0.5, 2, 2, "ABAB", False)
    assert pair.ports == ["d1", "d2", "g1", "g2", "s1", "s2", "vdd"]
    lines = instances(pair.spice(), pair.name)
    assert len(lines) == 2 + 4
    for dummy in lines[2:]:
        assert dummy[2:5] == ["vdd", "vdd", "vdd"]
        assert dummy[5] == "sky130_fd_pr__pfet_01v8"
