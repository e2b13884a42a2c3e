import itertools

import pytest

from tuplecolumn.kit.device import device_name, mos_device
from tuplecolumn.kit.guard_ring import ring_name
from tuplecolumn.kit.mirror import mirror_name
from tuplecolumn.kit.names import from_name, guarded_name
from tuplecolumn.kit.pair import pair_name
from tuplecolumn.kit.reference import CELLS

SIZES = [(0.42, 0.15), (1.0, 0.5), (2.5, 1.0), (4.0, 12.0), (10.0, 0.155), (0.425, 20.0)]


def round_trip(name):
    cell = from_name(name)
    print(f"names: {name} -> {cell.name}")
    assert cell.name == name
    return cell


# Each primitive's own name function, over many parameter sets

@pytest.mark.parametrize("kind, size, fingers, dummies",
                         list(itertools.product(["nfet", "pfet"], SIZES, [1, 2, 5], [0, 1, 3])))
def test_device_names_round_trip(kind, size, fingers, dummies):
    cell = round_trip(device_name(kind, *size, fingers, dummies))
    assert cell.ports[-1] == {"nfet": "vss", "pfet": "vdd"}[kind]


@pytest.mark.parametrize("kind, size, fingers, pattern, common_source", [
    (kind, size, fingers, pattern, common_source)
    for kind, size, common_source in itertools.product(["nfet", "pfet"], SIZES[:4], [True, False])
    for fingers, pattern in [(4, "ABBA"), (8, "ABBA"), (1, "ABAB"), (2, "ABAB"), (6, "ABAB")]
])
def test_pair_names_round_trip(kind, size, fingers, pattern, common_source):
    round_trip(pair_name(kind, *size, fingers, 1, pattern, common_source))


@pytest.mark.parametrize("kind, mirror, cascode, ratio, style, dummies", [
    ("nfet", (4.0, 12.0, 4), (4.0, 1.0, 2), 1, "self", 1),
    ("pfet", (2.0, 2.0, 2), (2.0, 0.5, 2), 2, "wide", 1),
    ("nfet", (1.0, 4.0, 2), (1.0, 0.5, 1), 3, "self", 2),
    ("nfet", (0.42, 0.5, 1), (0.42, 0.15, 1), 1, "wide", 0),
    ("pfet", (1.5, 8.0, 3), (2.25, 1.0, 1), 4, "self", 1),
])
def test_mirror_names_round_trip(kind, mirror, cascode, ratio, style, dummies):
    round_trip(mirror_name(kind, mirror, cascode, ratio, style, dummies))


@pytest.mark.parametrize("kind, box, width", [
    ("p", (0, 0, 3.0, 2.0), 0.34), ("n", (0, 0, 10.5, 4.25), 0.5), ("p", (0, 0, 0.27, 2.0), 0.29),
])
def test_ring_names_round_trip(kind, box, width):
    round_trip(ring_name(kind, box, width))


@pytest.mark.parametrize("inner", [
    mos_device("nfet", 4.0, 1.0, 4, 1), mos_device("pfet", 5.0, 0.5, 6, 0),
])
def test_guarded_names_round_trip(inner):
    cell = round_trip(guarded_name(inner))
    assert cell.children[0].name == inner.name


@pytest.mark.parametrize("name", ["pair_ref", "mos_nfet_tail", "ring_n"])
def test_reference_cells_are_found_by_name(name):
    assert name in CELLS
    round_trip(name)


def test_rebuilt_cell_writes_the_same_subcircuit():
    assert from_name("mos_pfet_w2_l4_f2_d2").spice() == mos_device("pfet", 2.0, 4.0, 2, 2).spice()


# Names that do not stand for a cell

@pytest.mark.parametrize("name", [
    "opamp", "mos_nfet_w4_l1_f4", "mos_nfet_w4_l1_f4_d1_extra", "pair_nfet_w2_l1_f4_d1_abba_xx", "mos_nfet_w-4_l1_f4_d1",
    "guarded_ring_p_3x2_w0p34", "guarded_pair_ref", "guarded_", "",
])
def test_unparsable_name_says_so(name):
    with pytest.raises(ValueError, match="cannot parse"):
        from_name(name)


@pytest.mark.parametrize("name", ["mos_nfet_w4p0_l1_f4_d1", "mos_nfet_w4_l1_f04_d1", "ring_p_3p00x2_w0p34"])
def test_another_spelling_is_refused(name):
    with pytest.raises(ValueError, match="not written as the kit writes it"):
        from_name(name)


@pytest.mark.parametrize("name, rule", [
    ("mos_nfet_w0p4_l1_f4_d1", "difftap.2"),
    ("mos_nfet_w4_l1_f0_d1", "device.fingers"),
    ("mos_nokit_w4_l1_f4_d1", "device.kind"),
    ("pair_nfet_w2_l1_f3_d1_abba_cs", "pair.abba"),
    ("mirror_nfet_w4_l12_f4_cw4_l1_f2_r1_diode_d1", "mirror.style"),
])
def test_illegal_parameters_in_a_name_name_their_rule(name, rule):
    with pytest.raises(ValueError, match=rule.replace(".", r"\.")):
        from_name(name)


def test_name_must_be_a_string():
    with pytest.raises(ValueError, match="string"):
        from_name(None)


@pytest.mark.parametrize("unit, groups, columns, dummy_ring, side_strip", [
    (8.0, {"A": 4, "B": 4, "C": 2, "D": 2}, 2, 1, 1.5),
    (4.0, {"A": 4, "B": 2}, 2, 1, None),
    (6.0, {"A": 3, "B": 2, "C": 1}, 1, 2, 1.5),
])
def test_array_names_round_trip(unit, groups, columns, dummy_ring, side_strip):
    from tuplecolumn.kit.capacitor_array import array_name
    round_trip(array_name(unit, groups, columns, dummy_ring, side_strip))


@pytest.mark.parametrize("down", [("C", "D"), ("A",), ("D",), ("B", "C"), ("A", "B", "C", "D")])
def test_split_array_names_round_trip(down):
    from tuplecolumn.kit.capacitor_array import array_name
    groups = {"A": 4, "B": 4, "C": 2, "D": 2}
    cell = round_trip(array_name(8.0, groups, 2, 1, 1.5, down))
    assert cell.name.endswith("_d" + "".join(name.lower() for name in groups if name in down))


def test_split_array_name_of_the_column():
    cell = round_trip("cap_array_u8_a4b4c2d2_c2_r1_s1p5_dcd")
    assert cell.ports == ["top_a", "bot_a", "top_b", "bot_b", "top_c", "bot_c", "top_d", "bot_d", "vss"]


@pytest.mark.parametrize("down", [(), ("C", "D"), ("A",), ("A", "B", "C", "D")])
def test_shielded_array_names_round_trip(down):
    from tuplecolumn.kit.capacitor_array import array_name
    groups = {"A": 4, "B": 4, "C": 2, "D": 2}
    shielded = round_trip(array_name(8.0, groups, 2, 1, 1.5, down, True))
    plain = round_trip(array_name(8.0, groups, 2, 1, 1.5, down))
    assert shielded.name == plain.name + "_sh"
    assert shielded.lines == plain.lines


def test_shielded_array_name_of_the_column():
    cell = round_trip("cap_array_u8_a4b4c2d2_c2_r1_s1p5_dcd_sh")
    assert cell.ports == ["top_a", "bot_a", "top_b", "bot_b", "top_c", "bot_c", "top_d", "bot_d", "vss"]
    round_trip("cap_array_u6_a3b2c1_c1_r2_units_sh")


@pytest.mark.parametrize("name, message", [
    ("cap_array_u8_a4b4c2d2_c2_r1_s1p5_sh_dcd", "cannot parse"),
    ("cap_array_u8_a4b4c2d2_c2_r1_s1p5_dcd_shh", "cannot parse"),
    ("cap_array_u8_a4b4c2d2_c2_r1_s1p5_dcd_sh_sh", "cannot parse"),
    ("cap_array_u8_a4b4c2d2_c2_r1_s1p5_dcd_s", "cannot parse"),
])
def test_garbled_shielded_array_name_is_refused(name, message):
    with pytest.raises(ValueError, match=message):
        from_name(name)


@pytest.mark.parametrize("name, message", [
    ("cap_array_u8_a4b4c2d2_c2_r1_s1p5_ddc", "not written as the kit writes it"),
    ("cap_array_u8_a4b4c2d2_c2_r1_s1p5_dcc", r"array\.down"),
    ("cap_array_u8_a4b4c2d2_c2_r1_s1p5_de", r"array\.down"),
    ("cap_array_u8_a4b4c2d2_c2_r1_s1p5_d", "cannot parse"),
    ("cap_array_u8_a4b4c2d2_c2_r1_s1p5_d2", "cannot parse"),
])
def test_garbled_split_array_name_is_refused(name, message):
    with pytest.raises(ValueError, match=message):
        from_name(name)


@pytest.mark.parametrize("name", ["diode_pw2nd_w5_l5", "diode_pw2nd_w0p45_l0p45", "guarded_diode_pw2nd_w5_l5",
                                  "mim_w10_l10", "mim_w2p5_l2p5", "mim_w22_l22", "photodiode_ref", "mim_ref",
                                  "cap_array_split", "cap_array_split_shielded", "cap_array_split_shielded_pitch"])
def test_new_primitive_names_round_trip(name):
    round_trip(name)
