"""Poly resistor"""

import dataclasses
import re

import pytest

from tuplecolumn.kit import guarded, poly_resistor
from tuplecolumn.kit.names import from_name, guarded_name
from tuplecolumn.kit.resistor import resistor_name
from tuplecolumn.sky130 import TECH
from tuplecolumn.spice import read

WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
MODEL = TECH.resistors["xhigh_po"]["model"]


def shapes(cell, layer):
    """Boxes of one layer in a cell, its references flattened."""
    number, purpose = TECH.layers[layer]
    flat = cell.copy(f"{cell.name}_flat").flatten()
    boxes = []
    for polygon in flat.polygons:
        if (polygon.layer, polygon.datatype) == (number, purpose):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return sorted(boxes)


def instances(cell):
    lines = list(read(cell.spice()).subcircuit(cell.name).instances.values())
    print(f"resistor: {cell.name} writes {len(lines)} instances")
    return lines


# Illegal parameters

@pytest.mark.parametrize("change, rule", [
    (dict(width=0.345), "resistor.width"),
    (dict(width=0.355), "resistor.width"),
    (dict(width=2.845), "resistor.width"),
    (dict(width=5.735), "resistor.width"),
    (dict(width=3.0), "resistor.width"),
    (dict(length=0.495), "resistor.length"),
    (dict(length=16.502), "x.1b"),
    (dict(segments=0), "resistor.segments"),
    (dict(segments=-1), "resistor.segments"),
    (dict(kind="high_po"), "resistor.kind"),
])
def test_parameter_past_its_limit_names_its_rule(change, rule):
    print(f"resistor: {change} must break {rule}")
    with pytest.raises(ValueError, match=re.escape(f"({rule})")):
        poly_resistor(**{**dict(width=2.85, length=16.5, segments=4), **change})


@pytest.mark.parametrize("change, rule", [
    (dict(width="2.85"), "resistor.width"),
    (dict(width=None), "resistor.width"),
    (dict(width=float("nan")), "resistor.width"),
    (dict(width=True), "resistor.width"),
    (dict(length="16.5um"), "resistor.length"),
    (dict(length=float("inf")), "resistor.length"),
    (dict(segments=4.0), "resistor.segments"),
    (dict(segments="4"), "resistor.segments"),
    (dict(segments=True), "resistor.segments"),
    (dict(kind=None), "resistor.kind"),
    (dict(kind=["xhigh_po"]), "resistor.kind"),
])
def test_garbled_parameter_names_its_rule(change, rule):
    print(f"resistor: {change!r} must break {rule}")
    with pytest.raises(ValueError, match=re.escape(f"({rule})")):
        poly_resistor(**{**dict(width=2.85, length=16.5, segments=4), **change})


def test_technology_without_resistors_refuses_the_kind():
    bare = dataclasses.replace(TECH, name="nokit", resistors=None)
    with pytest.raises(ValueError, match=r"resistor\.kind"):
        poly_resistor(tech=bare)


@pytest.mark.parametrize("width", WIDTHS)
def test_every_fixed_width_at_the_least_length_is_drawn(width):
    cell = poly_resistor(width, 0.5, 1)
    print(f"resistor: {cell.name} is {cell.box}")
    assert shapes(cell.body, "polyres") == [(0.0, 0.0, width, 0.5)]


# Names

@pytest.mark.parametrize("width, length, segments", [
    (2.85, 16.5, 4), (0.35, 122.0, 1), (0.69, 1.0, 1), (1.41, 5.005, 2), (5.73, 0.5, 3), (0.35, 61.0, 7),
])
def test_name_round_trip(width, length, segments):
    name = resistor_name(width, length, segments)
    cell = from_name(name)
    print(f"resistor: {name} -> {cell.name}")
    assert cell.name == name == poly_resistor(width, length, segments).name
    assert cell.spice() == poly_resistor(width, length, segments).spice()


def test_reference_name():
    assert resistor_name(2.85, 16.5, 4) == "res_xhigh_po_w2p85_l16p5_s4"


def test_guarded_name_round_trip():
    inner = poly_resistor(0.35, 8.0, 3)
    cell = from_name(guarded_name(inner))
    print(f"resistor: {guarded_name(inner)} -> {cell.name}")
    assert cell.name == guarded_name(inner)
    assert cell.children[0].name == inner.name


@pytest.mark.parametrize("name, message", [
    ("res_xhigh_po_w2p86_l16p5_s4", r"resistor\.width"),
    ("res_xhigh_po_w2p85_l0p4_s4", r"resistor\.length"),
    ("res_xhigh_po_w2p85_l16p5_s0", r"resistor\.segments"),
    ("res_high_po_w2p85_l16p5_s4", r"resistor\.kind"),
    ("res_xhigh_po_w2p850_l16p5_s4", "not written as the kit writes it"),
    ("res_xhigh_po_w2p85_l16p5", "cannot parse"),
    ("res_xhigh_po_w2p85_l16p5_s4_extra", "cannot parse"),
])
def test_garbled_name_is_refused(name, message):
    print(f"resistor: {name!r} must be refused")
    with pytest.raises(ValueError, match=message):
        from_name(name)


# Subcircuit

@pytest.mark.parametrize("width, length, segments", [(2.85, 16.5, 4), (0.69, 1.0, 1), (0.35, 8.0, 3)])
def test_subcircuit_is_a_series_chain_on_vss(width, length, segments):
    cell = poly_resistor(width, length, segments)
    assert cell.ports == ["a", "b", "vss"]
    lines = instances(cell)
    assert len(lines) == segments
    chain = ["a"] + [f"n{index}" for index in range(1, segments)] + ["b"]
    for index, line in enumerate(lines):
        assert line.nodes == (chain[index], chain[index + 1], "vss")
        assert line.cell == MODEL
        assert line.parameters == {"w": f"{width:g}", "l": f"{length:g}"}
    assert len({line.name for line in lines}) == segments


def test_guarded_subcircuit_keeps_the_ports():
    inner = poly_resistor()
    cell = guarded(inner, "res_test")
    assert cell.ports == ["a", "b", "vss"]
    assert cell.lines == [f"X1 a b vss {inner.name}"]
    assert cell.spice().index(f".subckt {inner.name}") < cell.spice().index(".subckt res_test")


def test_no_multiplier_on_any_line():
    assert " m=" not in poly_resistor().spice()


# Layout

@pytest.mark.parametrize("width, length, segments", [(2.85, 16.5, 4), (0.35, 8.0, 3), (5.73, 3.0, 2)])
def test_bodies_are_drawn_as_extracted(width, length, segments):
    cell = poly_resistor(width, length, segments)
    bodies = shapes(cell.body, "polyres")
    print(f"resistor: {cell.name} has bodies {bodies}")
    assert len(bodies) == segments
    for x0, y0, x1, y1 in bodies:
        assert (round(x1 - x0, 4), round(y1 - y0, 4)) == (width, length)
    assert shapes(cell.body, "urpm")


@pytest.mark.parametrize("segments", [1, 2, 3, 4])
def test_no_met2_and_both_ends_are_met1_pins(segments):
    cell = poly_resistor(0.69, 2.0, segments)
    for wrapped in (cell, guarded(cell, f"res_test_{segments}")):
        for layer in ("met2", "met2.pin", "met2.label"):
            assert not shapes(wrapped.cell, layer), f"{wrapped.name} holds {layer}"
        assert not [label for label in wrapped.cell.labels if (label.layer, label.texttype) == TECH.layers["met2.label"]]
        for port in ("a", "b"):
            layer, box = wrapped.pins[port]
            assert layer == "met1"
            assert any(metal[0] <= box[0] and metal[1] <= box[1] and metal[2] >= box[2] and metal[3] >= box[3]
                       for metal in shapes(wrapped.cell, "met1")), port
    print(f"resistor: {segments} segments hold no met2")


@pytest.mark.parametrize("segments, side", [(1, "top"), (2, "bottom"), (3, "top"), (4, "bottom")])
def test_the_chain_ends_where_its_segments_leave_it(segments, side):
    cell = poly_resistor(0.35, 4.0, segments)
    a, b = cell.pins["a"][1], cell.pins["b"][1]
    assert a[3] < 1.0
    assert (b[1] > 3.0) == (side == "top")
    assert b[0] > a[0] or segments == 1


def test_guarded_resistor_sits_in_a_p_ring():
    cell = guarded(poly_resistor(), "res_test")
    print(f"resistor: guarded box {cell.box}")
    assert shapes(cell.cell, "tap")
    assert not shapes(cell.cell, "nwell")
    assert cell.pins["vss"][0] == "met1"
    assert cell.kind == "xhigh_po"
