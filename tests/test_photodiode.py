"""Photodiode primitive."""

import dataclasses
import re
from pathlib import Path

import klayout.db as db
import pytest

from layout import connectivity, load, region
from tuplecolumn.kit import guarded, photodiode
from tuplecolumn.kit.names import from_name, guarded_name
from tuplecolumn.kit.photodiode import diode_name
from tuplecolumn.kit.reference import PHOTODIODE_REF, build
from tuplecolumn.sky130 import TECH

MODEL = TECH.diodes["pw2nd"]["model"]
LEAST = TECH.diodes["pw2nd"]["least"]
PIXEL = Path(__file__).resolve().parents[1] / "blocks" / "pixel" / "pixel.spice"
R = TECH.rules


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


def instance(cell):
    """The diode's one instance line, split into words."""
    lines = [line.split() for line in cell.spice().splitlines() if line.startswith("XD")]
    assert len(lines) == 1, cell.spice()
    print(f"photodiode: {cell.name} writes {' '.join(lines[0])}")
    return lines[0]


# Least size and kind

def test_least_side_is_refused_one_step_below_and_drawn_at_it():
    for name in ("width", "length"):
        legal = dict(width=1.0, length=1.0)
        with pytest.raises(ValueError, match=rf"below the least diode side of 0\.45 um \(diode\.{name}\)$"):
            photodiode(**{**legal, name: 0.445})
        cell = photodiode(**{**legal, name: LEAST})
        print(f"photodiode: {cell.name} is drawn at the least {name}")
        assert shapes(cell.body, "diff")


@pytest.mark.parametrize("kind", ["pd2nw", None, ["pw2nd"], 3, "PW2ND"])
def test_unknown_kind_is_refused(kind):
    with pytest.raises(ValueError, match=r"\(diode\.kind\)$"):
        photodiode(kind=kind)


def test_technology_without_diodes_refuses_the_kind():
    bare = dataclasses.replace(TECH, name="nokit", diodes=None)
    with pytest.raises(ValueError, match=r"nokit offers none \(diode\.kind\)$"):
        photodiode(tech=bare)


def test_technology_refuses_a_side_off_the_grid():
    with pytest.raises(ValueError, match=r"\(x\.1b\)$"):
        TECH.validate_diode("pw2nd", 5.0, 5.002)


# Names

@pytest.mark.parametrize("width, length", [(5.0, 5.0), (0.45, 0.45), (1.0, 12.5), (2.005, 0.455), (25.0, 3.0)])
def test_name_round_trip(width, length):
    name = diode_name(width, length)
    cell = from_name(name)
    print(f"photodiode: {name} -> {cell.name}")
    assert cell.name == name == photodiode(width, length).name
    assert cell.spice() == photodiode(width, length).spice()


def test_reference_names():
    assert diode_name(5.0, 5.0) == "diode_pw2nd_w5_l5"
    assert guarded_name(photodiode(5.0, 5.0)) == "guarded_diode_pw2nd_w5_l5"


def test_guarded_name_round_trip():
    inner = photodiode(0.45, 0.45)
    cell = from_name(guarded_name(inner))
    print(f"photodiode: {guarded_name(inner)} -> {cell.name}")
    assert cell.name == "guarded_diode_pw2nd_w0p45_l0p45"
    assert cell.children[0].name == inner.name
    assert cell.kind == "pw2nd"


@pytest.mark.parametrize("name, message", [
    ("diode_pw2nd_w0p44_l5", r"diode\.width"),
    ("diode_pw2nd_w5_l0p4", r"diode\.length"),
    ("diode_pd2nw_w5_l5", r"diode\.kind"),
    ("diode_pw2nd_w5p0_l5", "not written as the kit writes it"),
    ("diode_pw2nd_w5", "cannot parse"),
])
def test_garbled_name_is_refused(name, message):
    print(f"photodiode: {name!r} must be refused")
    with pytest.raises(ValueError, match=message):
        from_name(name)


# Subcircuit

@pytest.mark.parametrize("width, length, area, perimeter", [
    (5.0, 5.0, "25", "20"), (0.45, 0.45, "0.2025", "1.8"), (1.0, 12.5, "12.5", "27"),
    (2.005, 0.455, "0.912275", "4.92"),
])
def test_area_and_perimeter_in_um(width, length, area, perimeter):
    words = instance(photodiode(width, length))
    assert words == ["XD", "vss", "cathode", MODEL, f"area={area}", f"perim={perimeter}"]


def test_ports_are_the_cathode_then_the_substrate():
    cell = photodiode()
    assert cell.ports == ["cathode", "vss"]
    assert list(cell.pins) == ["cathode"]
    assert " m=" not in cell.spice()


def test_reference_matches_the_pixel_schematic():
    """photodiode_ref is the pixel's diode: the pixel names the primitive that it wraps."""
    line = next(line.split() for line in PIXEL.read_text().splitlines() if line.startswith("Xdiode "))
    print(f"photodiode: the pixel writes {' '.join(line)}")
    assert line[1:3] == ["pd", "vss"]
    assert line[3] == photodiode(**PHOTODIODE_REF).name == build("photodiode_ref").children[0].name


def test_guarded_subcircuit_keeps_the_ports():
    inner = photodiode()
    cell = build("photodiode_ref")
    assert cell.ports == ["cathode", "vss"]
    assert cell.lines == [f"X1 cathode vss {inner.name}"]
    assert cell.spice().index(f".subckt {inner.name}") < cell.spice().index(".subckt photodiode_ref")


# Layout

@pytest.mark.parametrize("width, length", [(5.0, 5.0), (0.45, 0.45), (1.0, 12.5)])
def test_diffusion_marker_and_implant(width, length):
    cell = photodiode(width, length)
    enclosure = R["nsd.5a"]
    assert shapes(cell.body, "diff") == [(0.0, 0.0, width, length)]
    assert shapes(cell.body, "areaid.diode") == [(0.0, 0.0, width, length)]
    assert shapes(cell.body, "nsdm") == [(-enclosure, -enclosure, width + enclosure, length + enclosure)]
    for layer in ("tap", "psdm", "nwell", "poly"):
        assert not shapes(cell.body, layer), layer

    # Every contact inside the diffusion by licon.5c
    licons = shapes(cell.body, "licon")
    assert licons
    for x0, y0, x1, y1 in licons:
        assert min(x0, y0, width - x1, length - y1) >= R["licon.5c"] - 1e-9
    print(f"photodiode: {cell.name} has {len(licons)} contacts")


@pytest.mark.parametrize("name", ["photodiode_ref", "photodiode_small", "photodiode_long"])
def test_cathode_pin_is_on_met1_and_reaches_the_diffusion(name):
    cell = build(name)
    layer, box = cell.pins["cathode"]
    assert layer == "met1"
    conductors = ["diff", "licon", "li1", "mcon", "met1"]
    cuts = [("diff", "licon", "li1"), ("li1", "mcon", "met1")]
    l2n, layers = connectivity(cell, conductors, cuts, ["met1"])
    x0, y0, x1, y1 = shapes(cell.children[0].body, "diff")[0]
    net = l2n.probe_net(layers["diff"], db.DPoint((x0 + x1) / 2, (y0 + y1) / 2))
    print(f"photodiode: {name} diffusion is on {net.name if net else None}")
    assert net is not None and net.name == "cathode"


@pytest.mark.parametrize("name", ["photodiode_ref", "photodiode_small", "photodiode_long"])
def test_guarded_diode_sits_in_a_p_ring(name):
    cell = build(name)
    layout, top = load(cell)
    tap = region(layout, top, "tap")
    diff = region(layout, top, "diff")
    assert tap.count() == 1 and next(tap.each()).holes() == 1
    hole = db.Region(db.Polygon(list(next(tap.each()).each_point_hole(0))))
    assert not diff.is_empty() and (diff - hole).is_empty()
    assert (tap - region(layout, top, "psdm")).is_empty()
    assert region(layout, top, "nwell").is_empty()
    assert (region(layout, top, "nsdm") & region(layout, top, "psdm")).is_empty()
    layer, _ = cell.pins["vss"]
    assert layer == "met1"
    assert cell.kind == "pw2nd"
    print(f"photodiode: {name} sits in one closed p+ ring")


def test_reference_cells_are_built_with_their_sizes():
    sizes = {"photodiode_ref": ("25", "20"), "photodiode_small": ("0.2025", "1.8"), "photodiode_long": ("12.5", "27")}
    for name, (area, perimeter) in sizes.items():
        words = instance(build(name).children[0])
        assert words[4:] == [f"area={area}", f"perim={perimeter}"], name
        assert re.fullmatch(r"diode_pw2nd_w[0-9p]+_l[0-9p]+", build(name).children[0].name)
