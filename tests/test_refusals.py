"""Every refusal of a primitive is a ValueError whose message ends with its rule tag."""

import re

import pytest

from tuplecolumn.kit import (capacitor_array, cascode_mirror, guard_ring, guarded, matched_pair, mim_capacitor,
                             mos_device, photodiode, poly_resistor, shielded_bus)
from tuplecolumn.kit.capacitor_array import least_unit, validate as array_validate
from tuplecolumn.kit.checks import LARGEST_COUNT, LARGEST_SIZE, size, whole
from tuplecolumn.kit.device import validate as device_validate
from tuplecolumn.kit.guard_ring import validate as ring_validate
from tuplecolumn.kit.mim_capacitor import validate as mim_validate
from tuplecolumn.kit.mirror import validate as mirror_validate
from tuplecolumn.kit.pair import validate as pair_validate
from tuplecolumn.kit.photodiode import validate as diode_validate
from tuplecolumn.kit.resistor import validate as resistor_validate
from tuplecolumn.kit.shielded_bus import validate as bus_validate
from tuplecolumn.layout import Canvas, Gate, Island
from tuplecolumn.sky130 import TECH, mim, mos, tap, via

MIRROR = dict(kind="nfet", mirror=(4.0, 8.0, 4), cascode=(4.0, 1.0, 2), ratio=1, style="self", dummies=1)
BOX = (0.0, 0.0, 3.0, 2.0)
R = TECH.rules


def tagged(tag):
    return rf"\({re.escape(tag)}\)$"


# Guard ring

@pytest.mark.parametrize("box", [
    (1.0, 1.0, 1.0, 3.0), (1.0, 1.0, 3.0, 1.0),
    (3.0, 0.0, 1.0, 2.0), (0.0, 2.0, 3.0, 1.0), (3.0, 2.0, 1.0, 1.0),
], ids=["empty x", "empty y", "inverted x", "inverted y", "inverted both"])
def test_empty_or_inverted_box_is_refused(box):
    with pytest.raises(ValueError, match=r"empty or inverted.*" + tagged("ring.box")):
        guard_ring(box)


@pytest.mark.parametrize("box", ["0,0,3,2", (0.0, 0.0, 3.0), (0.0, 0.0, 3.0, 2.0, 1.0), {0.0, 1.0, 2.0, 3.0}, 3.0,
                                 None])
def test_box_that_is_not_four_numbers_is_refused(box):
    with pytest.raises(ValueError, match=tagged("ring.box")):
        guard_ring(box)


def test_box_as_a_list_is_drawn():
    assert guard_ring(list(BOX)).name == guard_ring(BOX).name


@pytest.mark.parametrize("kind", ["nokit", None, 3, ["p"], "P"])
def test_unknown_ring_kind_is_refused(kind):
    with pytest.raises(ValueError, match=tagged("ring.kind")):
        guard_ring(BOX, kind)


def test_technology_refuses_an_unknown_ring_kind_and_an_empty_box():
    with pytest.raises(ValueError, match=r"'nokit'.*" + tagged("ring.kind")):
        tap.validate("nokit", BOX, 0.34)
    with pytest.raises(ValueError, match=tagged("ring.kind")):
        tap.validate(["p"], BOX, 0.34)
    with pytest.raises(ValueError, match=tagged("ring.box")):
        tap.validate("p", (3.0, 0.0, 1.0, 2.0), 0.34)


@pytest.mark.parametrize("name", [3, "", "ring a", ["ring"]])
def test_ring_name_that_is_no_cell_name_is_refused(name):
    with pytest.raises(ValueError, match=tagged("ring.name")):
        guard_ring(BOX, "p", name=name)


@pytest.mark.parametrize("inner", [None, "mos_nfet_w2_l1_f1_d1", 3], ids=["none", "string", "number"])
def test_guarded_needs_a_kit_cell(inner):
    with pytest.raises(ValueError, match=tagged("ring.inner")):
        guarded(inner, "guarded_wrong")


def test_guarded_needs_a_cell_that_holds_devices():
    with pytest.raises(ValueError, match=r"holds none.*" + tagged("ring.inner")):
        guarded(shielded_bus(1, 5.0), "guarded_bus")


@pytest.mark.parametrize("name", [None, 3, "", "guarded wrong"])
def test_guarded_needs_a_name(name):
    with pytest.raises(ValueError, match=tagged("ring.name")):
        guarded(mos_device(), name)


# Cascode mirror

@pytest.mark.parametrize("kind", ["xfet", None, 3, ["nfet"], ""])
def test_mirror_kind_is_checked_like_the_device_and_the_pair(kind):
    offered = r"device kind .* is unknown: the kit offers nfet, pfet "
    with pytest.raises(ValueError, match=offered + tagged("mirror.kind")):
        cascode_mirror(**{**MIRROR, "kind": kind})
    with pytest.raises(ValueError, match=tagged("device.kind")):
        mos_device(kind=kind)
    with pytest.raises(ValueError, match=tagged("pair.kind")):
        matched_pair(kind=kind)


@pytest.mark.parametrize("part", ["mirror", "cascode"])
@pytest.mark.parametrize("sizes", ["4,1,2", None, 4.0, (4.0, 1.0), (4.0, 1.0, 2, 1), (), {"width": 4.0}],
                         ids=["string", "none", "number", "two", "four", "empty", "mapping"])
def test_mirror_sizes_that_are_not_three_values_are_named(part, sizes):
    with pytest.raises(ValueError, match=tagged(f"mirror.{part}")):
        cascode_mirror(**{**MIRROR, part: sizes})


def test_mirror_sizes_as_a_list_are_drawn():
    assert cascode_mirror(**{**MIRROR, "mirror": [4.0, 8.0, 4]}).name == cascode_mirror(**MIRROR).name


@pytest.mark.parametrize("style", [None, 3, ["self"], "diode"])
def test_unknown_mirror_style_is_refused(style):
    with pytest.raises(ValueError, match=tagged("mirror.style")):
        cascode_mirror(**{**MIRROR, "style": style})


@pytest.mark.parametrize("kind", ["xfet", ["nfet"]])
def test_technology_tags_an_unknown_device_kind(kind):
    with pytest.raises(ValueError, match=tagged("device.kind")):
        mos.validate(kind, 2.0, 1.0)


# Capacitor array

def test_smallest_unit_without_a_side_strip_follows_the_rules():
    spacing, cut, enclosure, inset = R["m4.5ab"], R["via3.1"], R["via3.5"], R["capm.4"]
    assert least_unit(TECH) == pytest.approx(1.0 + 2 * (spacing + cut + enclosure + inset))
    assert least_unit(TECH) == pytest.approx(2.66)


@pytest.mark.parametrize("groups, columns, dummy_ring", [
    ({"A": 2, "B": 2}, 2, 1), ({"A": 4, "B": 4, "C": 2, "D": 2}, 2, 1), ({"A": 3, "B": 2, "C": 1}, 1, 2),
])
def test_one_grid_step_below_the_smallest_unit_without_a_side_strip(groups, columns, dummy_ring):
    legal = dict(groups=groups, columns=columns, dummy_ring=dummy_ring, side_strip=None)
    with pytest.raises(ValueError, match=r"below the 2\.66 um .*" + tagged("array.dummies")):
        capacitor_array(2.655, **legal)
    assert capacitor_array(2.66, **legal).cell.polygons


@pytest.mark.parametrize("groups, columns, side_strip", [
    ({"A": 2, "B": 2}, 2, 1.0), ({"A": 4, "B": 4, "C": 2, "D": 2}, 2, 1.5), ({"A": 3, "B": 2, "C": 1}, 1, 1.5),
])
def test_one_grid_step_below_the_smallest_unit_with_a_side_strip(groups, columns, side_strip):
    legal = dict(groups=groups, columns=columns, side_strip=side_strip)
    with pytest.raises(ValueError, match=r"below the capm width of 1\.0 um " + tagged("capm.1")):
        capacitor_array(0.995, **legal)
    assert capacitor_array(1.0, **legal).cell.polygons


@pytest.mark.parametrize("shields", [None, "True", 1, 0.0])
def test_shields_that_are_no_boolean_are_refused(shields):
    with pytest.raises(ValueError, match=r"True or False.*" + tagged("array.shields")):
        capacitor_array(groups={"A": 2, "B": 2}, shields=shields)


def test_shields_that_do_not_fit_under_the_unit_are_refused():
    groups = {name: 4 for name in "ABCDE"}
    assert capacitor_array(3.4, groups, 2, 1, None).cell.polygons
    with pytest.raises(ValueError, match=r"do not fit under a unit of 3\.4 um " + tagged("array.shields")):
        capacitor_array(3.4, groups, 2, 1, None, shields=True)
    assert capacitor_array(3.41, groups, 2, 1, None, shields=True).cell.polygons


@pytest.mark.parametrize("name", [3, "", "cap array", ["cap"]])
def test_array_name_that_is_no_cell_name_is_refused(name):
    with pytest.raises(ValueError, match=tagged("array.name")):
        capacitor_array(groups={"A": 2, "B": 2}, name=name)


# Technology given

@pytest.mark.parametrize("primitive, legal, tag", [
    (guard_ring, dict(box=BOX), "ring.tech"), (cascode_mirror, {}, "mirror.tech"),
    (capacitor_array, dict(groups={"A": 2, "B": 2}), "array.tech"), (mos_device, {}, "device.tech"),
    (matched_pair, {}, "pair.tech"), (poly_resistor, {}, "resistor.tech"),
    (shielded_bus, dict(signals=2, length=10.0), "bus.tech"), (photodiode, {}, "diode.tech"),
    (mim_capacitor, {}, "mim.tech"),
])
@pytest.mark.parametrize("tech", ["nokit", 3, {}], ids=["name", "number", "mapping"])
def test_technology_that_is_no_technology_is_refused(primitive, legal, tag, tech):
    with pytest.raises(ValueError, match=r"tech must be a Technology.*" + tagged(tag)):
        primitive(**legal, tech=tech)


def test_guarded_refuses_a_technology_that_is_no_technology():
    with pytest.raises(ValueError, match=tagged("ring.tech")):
        guarded(mos_device(), "guarded_tech", tech="nokit")


# Shielded bus

@pytest.mark.parametrize("change, rule", [
    (dict(width=0.265), "m3.1"), (dict(space=0.145), "m3.2"), (dict(shield=0.34), "via3.5"),
    (dict(width=3.5, space=0.395), "m3.3cd"), (dict(length=0.795), "m3.6"),
    (dict(layer="met2", width=0.135), "m2.1"), (dict(layer="met2", space=0.135), "m2.2"),
    (dict(layer="met2", width=3.2, space=0.275), "m2.3ab"), (dict(layer="met2", shield=0.365), "via2.4a"),
    (dict(layer="met2", length=0.48), "m2.6"), (dict(width=0.302), "x.1b"),
])
def test_bus_below_a_rule_ends_with_its_tag(change, rule):
    with pytest.raises(ValueError, match=tagged(rule)):
        shielded_bus(**{**dict(signals=2, length=10.0, layer="met3"), **change})


def test_bus_below_a_rule_quotes_the_least():
    with pytest.raises(ValueError, match=r"^width 0\.265 um is below the 0\.3 um the rules allow \(m3\.1\)$"):
        shielded_bus(2, 10.0, width=0.265)


@pytest.mark.parametrize("name", [3, "", "bus a", ["bus"]])
def test_bus_name_that_is_no_cell_name_is_refused(name):
    with pytest.raises(ValueError, match=tagged("bus.name")):
        shielded_bus(2, 10.0, name=name)


def test_bus_takes_a_name_of_its_own():
    assert shielded_bus(2, 10.0, name="bus_own").name == "bus_own"


# Matched pair

@pytest.mark.parametrize("common_source", ["yes", "", 1, 0, None, [True]])
def test_pair_common_source_that_is_no_bool_is_refused(common_source):
    with pytest.raises(ValueError, match=r"must be True or False.*" + tagged("pair.common_source")):
        matched_pair(common_source=common_source)


@pytest.mark.parametrize("common_source", [True, False])
def test_pair_common_source_as_a_bool_is_drawn(common_source):
    assert matched_pair(common_source=common_source).cell.polygons


# Largest size and count

def test_largest_size_and_count():
    assert (LARGEST_SIZE, LARGEST_COUNT) == (10000.0, 1000)


PAST_SIZE, PAST_COUNT = 10000.005, 1001


def beyond():
    """Each size and count of every primitive, with a value for it and the tag its refusal carries."""
    for prefix, primitive, legal in (("device", mos_device, {}), ("pair", matched_pair, {})):
        for name in ("width", "length"):
            yield primitive, legal, {name: "size"}, f"{prefix}.{name}"
        for name in ("fingers", "dummies"):
            yield primitive, legal, {name: "count"}, f"{prefix}.{name}"
    for part in ("mirror", "cascode"):
        for index, name, what in ((0, "width", "size"), (1, "length", "size"), (2, "fingers", "count")):
            yield cascode_mirror, MIRROR, {(part, index): what}, f"mirror.{part} {name}"
    for name in ("ratio", "dummies"):
        yield cascode_mirror, MIRROR, {name: "count"}, f"mirror.{name}"
    yield guard_ring, dict(box=BOX), {("box", 2): "size"}, "ring.box"
    yield guard_ring, dict(box=BOX), {("box", 0): "-size"}, "ring.box"
    yield guard_ring, dict(box=BOX), {"width": "size"}, "ring.width"
    yield capacitor_array, dict(groups={"A": 2, "B": 2}), {"unit": "size"}, "array.unit"
    yield capacitor_array, dict(groups={"A": 2, "B": 2}, side_strip=1.0), {"side_strip": "size"}, "array.strip"
    for name in ("length", "width", "space", "shield"):
        yield shielded_bus, dict(signals=2, length=10.0), {name: "size"}, f"bus.{name}"
    yield shielded_bus, dict(signals=2, length=10.0), {"signals": "count"}, "bus.signals"
    for name in ("width", "length"):
        yield poly_resistor, {}, {name: "size"}, f"resistor.{name}"
    yield poly_resistor, {}, {"segments": "count"}, "resistor.segments"
    for name in ("width", "length"):
        yield photodiode, {}, {name: "size"}, f"diode.{name}"
        yield mim_capacitor, {}, {name: "size"}, f"mim.{name}"


def changed(legal, change, values):
    """`legal` with each changed parameter, or one place in a tuple parameter, set to its value."""
    parameters = dict(legal)
    for key, what in change.items():
        value = -values["size"] if what == "-size" else values[what]
        if isinstance(key, tuple):
            name, index = key
            parts = list(parameters[name])
            parts[index] = value
            parameters[name] = tuple(parts)
        else:
            parameters[key] = value
    return parameters


CASES = list(beyond())
IDS = [f"{case[0].__name__} {case[3]}" for case in CASES]


@pytest.mark.parametrize("primitive, legal, change, tag", CASES, ids=IDS)
def test_one_step_past_the_largest_size_or_count_is_refused(primitive, legal, change, tag):
    with pytest.raises(ValueError, match=tagged(tag)):
        primitive(**changed(legal, change, {"size": PAST_SIZE, "count": PAST_COUNT}))


@pytest.mark.parametrize("primitive, legal, change, tag", CASES, ids=IDS)
def test_size_beyond_any_die_is_refused_with_a_tag(primitive, legal, change, tag):
    with pytest.raises(ValueError, match=tagged(tag)):
        primitive(**changed(legal, change, {"size": 1e300, "count": 10 ** 6}))


def test_ring_box_wider_than_a_die_is_refused():
    with pytest.raises(ValueError, match=r"more than 10000 um across, the size of a die " + tagged("ring.box")):
        guard_ring((-5000.0, 0.0, 5000.005, 2.0))
    with pytest.raises(ValueError, match=tagged("ring.box")):
        tap.validate("p", (0.0, -5000.0, 2.0, 5000.005), 0.34)


def test_guarded_ring_wider_than_a_die_is_refused():
    with pytest.raises(ValueError, match=tagged("ring.width")):
        guarded(mos_device(), "guarded_wide", PAST_SIZE)


def test_shared_checks_take_the_largest_size_and_count():
    for value in (LARGEST_SIZE, -LARGEST_SIZE, 10000):
        assert size("check", "width", value) == value
    assert whole("check", "fingers", LARGEST_COUNT, 1) == LARGEST_COUNT
    with pytest.raises(ValueError, match=r"lies beyond the 10000 um of a die " + tagged("check.width")):
        size("check", "width", -PAST_SIZE)
    with pytest.raises(ValueError, match=r"at most 1000, not 1001 " + tagged("check.fingers")):
        whole("check", "fingers", PAST_COUNT, 1)


def test_largest_size_and_count_pass_every_primitive_check():
    """The checks alone, without drawing anything of a die's size."""
    largest = (LARGEST_SIZE, LARGEST_SIZE, LARGEST_COUNT)
    device_validate("nfet", LARGEST_SIZE, LARGEST_SIZE, LARGEST_COUNT, LARGEST_COUNT, TECH)
    pair_validate("pfet", LARGEST_SIZE, LARGEST_SIZE, LARGEST_COUNT, LARGEST_COUNT, "ABBA", TECH, False)
    mirror_validate("nfet", largest, largest, LARGEST_COUNT, "wide", LARGEST_COUNT, TECH)
    box = (-LARGEST_SIZE / 2, 0.0, LARGEST_SIZE / 2, LARGEST_SIZE)
    ring_validate(box, "p", LARGEST_SIZE, TECH)
    tap.validate("n", box, LARGEST_SIZE)
    ring_validate((0.0, -LARGEST_SIZE, 3.0, -LARGEST_SIZE + 2.0), "p", 0.34, TECH)
    mim.validate(LARGEST_SIZE)
    array_validate(LARGEST_SIZE, {"A": 2, "B": 2}, 2, 1, None, TECH)
    sizes = bus_validate(LARGEST_COUNT, LARGEST_SIZE, "met3", LARGEST_SIZE, LARGEST_SIZE, LARGEST_SIZE, TECH)[-1]
    assert set(sizes.values()) == {LARGEST_SIZE}
    resistor_validate(5.73, LARGEST_SIZE, LARGEST_COUNT, tech=TECH)
    diode_validate(LARGEST_SIZE, LARGEST_SIZE, tech=TECH)
    mim_validate(LARGEST_SIZE, LARGEST_SIZE, TECH)


@pytest.mark.parametrize("groups, dummy_ring, tag", [({"A": PAST_COUNT}, 1, "array.groups"),
                                                     ({"A": 2}, PAST_COUNT, "array.dummy_ring")],
                         ids=["units", "dummy rings"])
def test_array_count_past_the_largest_is_refused(groups, dummy_ring, tag):
    with pytest.raises(ValueError, match=tagged(tag)):
        array_validate(8.0, groups, 1, dummy_ring, 1.5, TECH)


# Photodiode and MIM capacitor sizes

LEAST = {photodiode: 0.45, mim_capacitor: 1.0}
BELOW = {photodiode: "diode.{}", mim_capacitor: "capm.1"}
TAGS = {photodiode: "diode.{}", mim_capacitor: "mim.{}"}
SIZES = [(primitive, name) for primitive in (photodiode, mim_capacitor) for name in ("width", "length")]
SIZE_IDS = [f"{primitive.__name__} {name}" for primitive, name in SIZES]


@pytest.mark.parametrize("value", [None, "5", "5um", True, False, float("nan"), float("inf"), -float("inf"), [5.0]],
                         ids=["none", "string", "unit string", "true", "false", "nan", "inf", "minus inf", "list"])
@pytest.mark.parametrize("primitive, name", SIZES, ids=SIZE_IDS)
def test_size_that_is_no_number_is_refused(primitive, name, value):
    print(f"{primitive.__name__}: {name}={value!r} must be refused")
    with pytest.raises(ValueError, match=r"must be a number in um.*" + tagged(TAGS[primitive].format(name))):
        primitive(**{name: value})


@pytest.mark.parametrize("primitive, name", SIZES, ids=SIZE_IDS)
def test_size_below_the_least_is_refused_and_the_least_is_drawn(primitive, name):
    least = LEAST[primitive]
    for value in (least - 0.005, 0.0, -least):
        with pytest.raises(ValueError, match=tagged(BELOW[primitive].format(name))):
            primitive(**{name: value})
    cell = primitive(**{name: least})
    print(f"{primitive.__name__}: {cell.name} is drawn at the least {name}, {least} um")
    assert cell.body.polygons


@pytest.mark.parametrize("primitive, name", SIZES, ids=SIZE_IDS)
def test_size_past_a_die_is_refused(primitive, name):
    with pytest.raises(ValueError, match=r"10000 um of a die " + tagged(TAGS[primitive].format(name))):
        primitive(**{name: PAST_SIZE})


@pytest.mark.parametrize("primitive, name", SIZES, ids=SIZE_IDS)
@pytest.mark.parametrize("value", [5.002, 5.0025, 2.501])
def test_size_off_the_grid_is_refused(primitive, name, value):
    with pytest.raises(ValueError, match=r"off the 0\.005 um grid " + tagged("x.1b")):
        primitive(**{name: value})
    assert primitive(**{name: 5.005}).body.polygons


# Drawing a row and its cuts

def row(islands, buses):
    return TECH.draw_row(Canvas("row", TECH.layers), "nfet", 1.0, 0.5, islands, buses)


def test_row_refusals_are_tagged():
    with pytest.raises(ValueError, match=tagged("row.islands")):
        row([Island(["s", "d"], [])], {"top": ["d"], "bottom": ["s"]})
    with pytest.raises(ValueError, match=tagged("row.gates")):
        row([Island(["s", "d", "s"], [Gate("g1", "top"), Gate("g2", "top")])], {"top": ["d"], "bottom": ["s"]})
    with pytest.raises(ValueError, match=tagged("row.buses")):
        row([Island(["s", "d"], [Gate("g", "top")])], {"top": ["d"]})


def test_empty_rectangle_is_tagged():
    with pytest.raises(ValueError, match=r"empty rectangle on met1.*" + tagged("canvas.rect")):
        Canvas("empty", TECH.layers).rect("met1", 0.0, 0.0, 0.0, 1.0)


def test_cut_refusals_are_tagged():
    canvas = Canvas("cuts", TECH.layers)
    with pytest.raises(ValueError, match=tagged("via.array")):
        via.array(canvas, (0, 0, 0.3, 0.3), "met3")
    with pytest.raises(ValueError, match=tagged("via.stack")):
        via.stack(canvas, (0, 0, 1.0, 1.0), "met3", "met2")
    with pytest.raises(ValueError, match=tagged("via.column")):
        via.column(canvas, 0, 0, 1, "met2", "li1")
