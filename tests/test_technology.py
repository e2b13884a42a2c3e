"""Primitives and their technology"""

import dataclasses
from pathlib import Path

import pytest

from tuplecolumn.kit import guard_ring, matched_pair, shielded_bus
from tuplecolumn.sky130 import TECH

KIT = Path(__file__).resolve().parents[1] / "tuplecolumn" / "kit"


def test_primitives_name_no_technology():
    for path in KIT.glob("*.py"):
        assert "sky130" not in path.read_text(), path.name


def test_primitives_draw_with_the_technology_given():
    layers = {name: (number + 100, purpose) for name, (number, purpose) in TECH.layers.items()}
    other = dataclasses.replace(TECH, name="nokit", layers=layers)
    for cell in (matched_pair(tech=other), guard_ring((0, 0, 2, 2), "p", tech=other), shielded_bus(2, 10.0, tech=other)):
        drawn = {polygon.layer for polygon in cell.body.polygons}
        assert drawn and min(drawn) > 100


def test_labels_only_on_the_top_cell():
    pair = matched_pair()
    assert not pair.body.labels
    assert {text.text for text in pair.cell.labels} == set(pair.ports)


def test_bus_needs_the_technology_to_name_its_metals():
    bare = dataclasses.replace(TECH, name="nokit", metals=None)
    with pytest.raises(ValueError, match=r"bus\.layer"):
        shielded_bus(2, 10.0, tech=bare)


def test_technology_module_never_names_a_kit():
    source = (KIT.parent / "technology.py").read_text()
    assert "sky130" not in source


def test_default_is_the_registered_technology():
    from tuplecolumn.technology import default
    assert default() is TECH
