"""Single MIM capacitor primitive."""

import dataclasses

import klayout.db as db
import pytest

from layout import connectivity, load, region
from tuplecolumn.kit import mim_capacitor
from tuplecolumn.kit.mim_capacitor import mim_name
from tuplecolumn.kit.names import from_name
from tuplecolumn.kit.reference import MIM_REF, build
from tuplecolumn.sky130 import TECH

MODEL = TECH.mim["model"]
R = TECH.rules
CELLS = {"mim_ref": (10.0, 10.0), "mim_small": (2.5, 2.5), "mim_large": (22.0, 22.0), "mim_narrow": (1.0, 6.0)}


def shapes(cell, layer):
    number, purpose = TECH.layers[layer]
    boxes = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == (number, purpose):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return sorted(boxes)


def inside(inner, outer):
    return (inner[0] >= outer[0] - 1e-9 and inner[1] >= outer[1] - 1e-9
            and inner[2] <= outer[2] + 1e-9 and inner[3] <= outer[3] + 1e-9)


def overlaps(first, second):
    return min(first[2], second[2]) > max(first[0], second[0]) and min(first[3], second[3]) > max(first[1], second[1])


# Least size, name and technology

def test_least_side_is_refused_one_step_below_and_drawn_at_it():
    for name in ("width", "length"):
        legal = dict(width=5.0, length=5.0)
        with pytest.raises(ValueError, match=r"below the capm width of 1\.0 um \(capm\.1\)$"):
            mim_capacitor(**{**legal, name: 0.995})
        cell = mim_capacitor(**{**legal, name: 1.0})
        print(f"mim: {cell.name} is drawn at the least {name}")
        assert shapes(cell.body, "via3")


@pytest.mark.parametrize("name", [3, "", "mim a", ["mim"]])
def test_name_that_is_no_cell_name_is_refused(name):
    with pytest.raises(ValueError, match=r"\(mim\.name\)$"):
        mim_capacitor(name=name)


def test_technology_without_a_mim_is_refused():
    bare = dataclasses.replace(TECH, name="nokit", mim=None)
    with pytest.raises(ValueError, match=r"nokit offers no MIM capacitor \(mim\.tech\)$"):
        mim_capacitor(tech=bare)


def test_draws_with_the_technology_given():
    layers = {name: (number + 100, purpose) for name, (number, purpose) in TECH.layers.items()}
    other = dataclasses.replace(TECH, name="nokit", layers=layers)
    drawn = {polygon.layer for polygon in mim_capacitor(tech=other).body.polygons}
    assert drawn and min(drawn) > 100


# Names

@pytest.mark.parametrize("width, length", [(10.0, 10.0), (2.5, 2.5), (22.0, 22.0), (1.0, 6.0), (3.005, 1.5)])
def test_name_round_trip(width, length):
    name = mim_name(width, length)
    cell = from_name(name)
    print(f"mim: {name} -> {cell.name}")
    assert cell.name == name == mim_capacitor(width, length).name
    assert cell.spice() == mim_capacitor(width, length).spice()


def test_reference_names():
    assert mim_name(10.0, 10.0) == "mim_w10_l10"
    assert mim_name(2.5, 2.5) == "mim_w2p5_l2p5"
    assert mim_capacitor(**MIM_REF).name == "mim_w10_l10"


@pytest.mark.parametrize("name, message", [
    ("mim_w0p9_l10", r"capm\.1"),
    ("mim_w10_l10p002", r"x\.1b"),
    ("mim_w10p0_l10", "not written as the kit writes it"),
    ("mim_w10", "cannot parse"),
    ("guarded_mim_w10_l10", "cannot parse"),
])
def test_garbled_name_is_refused(name, message):
    print(f"mim: {name!r} must be refused")
    with pytest.raises(ValueError, match=message):
        from_name(name)


# Subcircuit

@pytest.mark.parametrize("name", list(CELLS))
def test_one_capacitor_top_plate_first(name):
    width, length = CELLS[name]
    cell = build(name)
    lines = [line.split() for line in cell.spice().splitlines() if line.startswith("X")]
    print(f"mim: {name} writes {lines}")
    assert cell.ports == ["top", "bottom"]
    assert lines == [["XC", "top", "bottom", MODEL, f"W={width:g}", f"L={length:g}"]]
    assert " m=" not in cell.spice()


def test_width_runs_along_x_as_magic_extracts_w():
    cell = mim_capacitor(1.0, 6.0)
    assert shapes(cell.body, "capm") == [(0.0, 0.0, 1.0, 6.0)]


# Layout

@pytest.mark.parametrize("name", list(CELLS))
def test_pins_on_met4_and_on_met3_outside_the_capm(name):
    width, length = CELLS[name]
    cell = build(name)
    capm, = shapes(cell.body, "capm")
    assert capm == (0.0, 0.0, width, length)

    # The top plate on met4 inside the capm, the bottom plate on met3 beside it
    layer, top = cell.pins["top"]
    assert layer == "met4" and inside(top, capm)
    layer, bottom = cell.pins["bottom"]
    assert layer == "met3" and not overlaps(bottom, capm)
    assert bottom[2] - bottom[0] >= R["via2.1a"] + 2 * R["via2.5"] - 1e-9
    assert bottom[0] - capm[2] >= R["capm.3"] - 1e-9

    # Every top-plate cut inside the capm by capm.4
    cuts = shapes(cell.body, "via3")
    assert cuts
    for x0, y0, x1, y1 in cuts:
        assert min(x0 - capm[0], y0 - capm[1], capm[2] - x1, capm[3] - y1) >= R["capm.4"] - 1e-9
    print(f"mim: {name} has {len(cuts)} via3 cuts, bottom pin {bottom}")


@pytest.mark.parametrize("name", list(CELLS))
def test_plates_reach_their_labels(name):
    cell = build(name)
    l2n, layers = connectivity(cell, ["met3", "met4"], [], ["met3", "met4"])
    capm, = shapes(cell.body, "capm")
    centre = db.DPoint((capm[0] + capm[2]) / 2, (capm[1] + capm[3]) / 2)
    plate = l2n.probe_net(layers["met3"], centre)
    top = l2n.probe_net(layers["met4"], centre)
    print(f"mim: {name} plate under the capm on {plate.name}, met4 over it on {top.name}")
    assert plate.name == "bottom" and top.name == "top"


def test_one_plate_of_met3_and_no_other_metal():
    cell = build("mim_ref")
    layout, top = load(cell)
    met3 = region(layout, top, "met3")
    assert met3.count() == 1
    for layer in ("met1", "met2", "li1", "via2", "diff", "poly"):
        assert region(layout, top, layer).is_empty(), layer
