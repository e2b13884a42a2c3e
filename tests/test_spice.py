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
    assert len(lines) == 2 + 2 * 2 + 2 * 2
    for dummy in lines[2:]:
        assert dummy[2:5] == ["vdd", "vdd", "vdd"]
        assert dummy[5] == "sky130_fd_pr__pfet_01v8"


def test_separate_sources_have_equal_dummies():
    for pattern, fingers in (("ABBA", 4), ("ABAB", 2), ("ABAB", 1)):
        pair = matched_pair("pfet", 1.0, 0.15, fingers, 1, pattern, False)
        lines = instances(pair.spice(), pair.name)
        dummies = [line for line in lines if line[0].startswith("XD")]
        on = {net: sum(net in line[1:4] for line in dummies) for net in ("s1", "s2")}
        if fingers > 1:
            assert on["s1"] == on["s2"] > 0, (pattern, on)
        else:
            assert on["s1"] == on["s2"]


def test_one_finger_pair_puts_its_dummies_on_the_drains():
    pair = matched_pair("nfet", 0.42, 0.15, 1, 1, "ABAB", True)
    dummies = [line for line in instances(pair.spice(), pair.name) if line[0].startswith("XD")]
    assert sorted(line[1] for line in dummies) == ["d1", "d2"]
