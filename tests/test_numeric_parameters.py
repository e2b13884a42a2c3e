"""Numeric parameters of the wrong type"""

import re

import pytest

from tuplecolumn.kit import (capacitor_array, cascode_mirror, guard_ring, guarded, matched_pair, mos_device,
                             shielded_bus)

WRONG = [None, "2", [2]]


def tagged(label):
    """A pattern for a message that ends with the rule tag `label` in parentheses."""
    return rf"\({re.escape(label)}\)$"

PAIR = dict(kind="nfet", width=2.0, length=1.0, fingers=4, dummies=1, pattern="ABBA", common_source=True)
DEVICE = dict(kind="nfet", width=2.0, length=1.0, fingers=2, dummies=1)
MIRROR = dict(kind="nfet", mirror=(4.0, 8.0, 4), cascode=(4.0, 1.0, 2), ratio=1, style="self", dummies=1)
ARRAY = dict(unit=8.0, groups={"A": 4, "B": 4, "C": 2, "D": 2}, columns=2, dummy_ring=1, side_strip=1.5)
BUS = dict(signals=4, length=20.0, layer="met3", width=0.3, space=0.3, shield=0.38)


def cases():
    """Every numeric parameter of every primitive, with the name its error must carry."""
    for name in ("width", "length", "fingers", "dummies"):
        yield matched_pair, PAIR, name, f"pair.{name}"
        yield mos_device, DEVICE, name, f"device.{name}"
    for name in ("ratio", "dummies"):
        yield cascode_mirror, MIRROR, name, f"mirror.{name}"
    for name in ("unit", "columns", "dummy_ring"):
        yield capacitor_array, ARRAY, name, f"array.{name}"
    for name in ("signals", "length"):
        yield shielded_bus, BUS, name, f"bus.{name}"


@pytest.mark.parametrize("wrong", WRONG, ids=["none", "string", "list"])
@pytest.mark.parametrize("primitive, legal, name, label", list(cases()),
                         ids=[f"{case[0].__name__}.{case[2]}" for case in cases()])
def test_numeric_parameter_of_the_wrong_type_is_named(primitive, legal, name, label, wrong):
    with pytest.raises(ValueError, match=tagged(label)):
        primitive(**{**legal, name: wrong})


@pytest.mark.parametrize("wrong", WRONG, ids=["none", "string", "list"])
@pytest.mark.parametrize("part, index, label", [
    ("mirror", 0, "mirror.mirror width"), ("mirror", 1, "mirror.mirror length"), ("mirror", 2, "mirror.mirror fingers"),
    ("cascode", 0, "mirror.cascode width"), ("cascode", 1, "mirror.cascode length"),
    ("cascode", 2, "mirror.cascode fingers"),
])
def test_mirror_sizes_of_the_wrong_type_are_named(part, index, label, wrong):
    sizes = list(MIRROR[part])
    sizes[index] = wrong
    with pytest.raises(ValueError, match=tagged(label)):
        cascode_mirror(**{**MIRROR, part: tuple(sizes)})


@pytest.mark.parametrize("wrong", ["1.5", [1.5]], ids=["string", "list"])
@pytest.mark.parametrize("primitive, legal, name, label", [
    (capacitor_array, ARRAY, "side_strip", "array.strip"), (shielded_bus, BUS, "width", "bus.width"),
    (shielded_bus, BUS, "space", "bus.space"), (shielded_bus, BUS, "shield", "bus.shield"),
])
def test_optional_sizes_of_the_wrong_type_are_refused(primitive, legal, name, label, wrong):
    """These take None for their default, so only strings and lists are wrong."""
    with pytest.raises(ValueError, match=tagged(label)):
        primitive(**{**legal, name: wrong})


@pytest.mark.parametrize("wrong", WRONG, ids=["none", "string", "list"])
def test_ring_box_corner_and_width_of_the_wrong_type_are_named(wrong):
    with pytest.raises(ValueError, match=tagged("ring.box")):
        guard_ring((0.0, 0.0, wrong, 2.0))
    with pytest.raises(ValueError, match=tagged("ring.width")):
        guard_ring((0.0, 0.0, 3.0, 2.0), "p", wrong)
    with pytest.raises(ValueError, match=tagged("ring.width")):
        guarded(mos_device(), "guarded_wrong", wrong)


@pytest.mark.parametrize("box, width", [((0.0, 0.0, 16.964, 9.085), 0.34), ((0.002, 0.0, 3.0, 2.0), 0.34),
                                        ((0.0, 0.0, 3.0, 2.0), 0.343)])
def test_off_grid_ring_is_refused(box, width):
    with pytest.raises(ValueError, match=r"off the 0\.005 um grid \(x\.1b\)$"):
        guard_ring(box, "p", width)


@pytest.mark.parametrize("box, width", [((0.0, 0.0, 16.965, 9.085), 0.34), ((0.005, 0.0, 3.0, 2.0), 0.34),
                                        ((0.0, 0.0, 3.0, 2.0), 0.345)])
def test_ring_one_grid_step_away_is_drawn(box, width):
    assert guard_ring(box, "p", width).cell.polygons
