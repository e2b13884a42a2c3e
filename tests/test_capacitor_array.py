import dataclasses
import hashlib
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from layout import load
from tuplecolumn.kit import capacitor_array, check_centroid, place_units
from tuplecolumn.kit.capacitor_array import Placement, array_name, centroid_offsets, trunks
from tuplecolumn.kit.reference import CAP_ARRAY_REF, CAP_ARRAY_SPLIT, CAP_ARRAY_SPLIT_SHIELDED, build
from tuplecolumn.sky130 import TECH

REF_GROUPS = {"A": 4, "B": 4, "C": 2, "D": 2}
MODEL = TECH.mim["model"]


def array(**change):
    values = dict(CAP_ARRAY_REF)
    values.update(change)
    return capacitor_array(**values)


# Placement

@pytest.mark.parametrize("groups, columns", [
    (REF_GROUPS, 2),
    ({"A": 2, "B": 2}, 2),
    ({"A": 4, "B": 2}, 2),
    ({"A": 8, "B": 4, "C": 2}, 2),
    ({"A": 6, "B": 2, "C": 2}, 2),
    ({"A": 3, "B": 2, "C": 1}, 1),
    ({"A": 2, "B": 1}, 1),
    ({"A": 5}, 1),
    ({"A": 1}, 1),
    ({"A": 7, "B": 3, "C": 1}, 1),
    (REF_GROUPS, 1),
])
def test_placement_fills_the_grid_with_centred_groups(groups, columns):
    placement = place_units(groups, columns)
    print(f"{groups} in {columns} columns: rows {placement.row_groups()}")
    assert {name: len(places) for name, places in placement.places.items()} == groups
    every = [place for places in placement.places.values() for place in places]
    assert len(set(every)) == len(every) == placement.rows * columns
    check_centroid(placement)

    # A group that fills whole row pairs sits exactly on the centre
    rows = {name: count // columns for name, count in groups.items()}
    offsets = centroid_offsets(placement)
    for name in groups:
        if rows[name] % 2 == 0:
            assert offsets[name] == pytest.approx(0, abs=1e-9), name


def test_reference_rows_mirror_about_the_centre():
    placement = place_units(REF_GROUPS, 2)
    assert placement.row_groups() == ["A", "B", "C", "D", "B", "A"]
    offsets = centroid_offsets(placement)
    assert offsets["A"] == offsets["B"] == 0
    assert offsets["C"] == offsets["D"] == 0.5


def swapped(placement, first, second):
    owner = placement.owner()
    places = {name: list(spots) for name, spots in placement.places.items()}
    a, b = owner[first], owner[second]
    places[a][places[a].index(first)] = second
    places[b][places[b].index(second)] = first
    return Placement(placement.columns, placement.rows, places)


def test_a_far_swap_is_caught():
    placement = place_units(REF_GROUPS, 2)
    broken = swapped(placement, (0, 0), (0, 2))                    # an A unit with a C unit
    with pytest.raises(ValueError, match=r"array\.centroid"):
        check_centroid(broken)


def test_a_near_swap_needs_a_tighter_tolerance():
    """Swapping a B unit with the C unit above it moves C's centroid by one step, within the bar."""
    placement = place_units(REF_GROUPS, 2)
    broken = swapped(placement, (0, 1), (0, 2))
    check_centroid(broken)
    with pytest.raises(ValueError, match=r"array\.centroid"):
        check_centroid(broken, tolerance=0.25)


def test_a_place_used_twice_is_caught():
    placement = place_units(REF_GROUPS, 2)
    places = {name: list(spots) for name, spots in placement.places.items()}
    places["A"][0] = places["B"][0]
    with pytest.raises(ValueError, match="does not fill"):
        check_centroid(Placement(2, placement.rows, places))


def test_single_units_far_from_the_centre_are_refused():
    with pytest.raises(ValueError, match=r"array\.centroid"):
        check_centroid(place_units({"A": 1, "B": 1, "C": 1, "D": 1}, 1))


def test_trunks_nest_from_the_outside_in():
    assert trunks(["A", "B", "C", "D", "B", "A"]) == {"B": 0, "A": 1}
    with pytest.raises(ValueError, match=r"array\.routing"):
        trunks(["A", "B", "A", "B", "B", "A"])


# Illegal parameters

@pytest.mark.parametrize("change, rule", [
    (dict(unit=0.995), "capm.1"),
    (dict(unit=0.0), "capm.1"),
    (dict(unit=-8.0), "capm.1"),
    (dict(unit="8"), "array.unit"),
    (dict(unit=None), "array.unit"),
    (dict(unit=float("nan")), "array.unit"),
    (dict(unit=True), "array.unit"),
    (dict(unit=8.001), "x.1b"),
    (dict(side_strip=1.505), "array.strip"),
    (dict(side_strip=2.1), "array.strip"),
    (dict(side_strip=0.995), "capm.1"),
    (dict(side_strip="1.5"), "array.strip"),
    (dict(groups=None), "array.groups"),
    (dict(groups={}), "array.groups"),
    (dict(groups=[("A", 4)]), "array.groups"),
    (dict(groups={"A": 0, "C": 2}), "array.groups"),
    (dict(groups={"A": -2, "C": 2}), "array.groups"),
    (dict(groups={"A": 2.0, "C": 2}), "array.groups"),
    (dict(groups={"A": True}), "array.groups"),
    (dict(groups={"A": "4"}), "array.groups"),
    (dict(groups={"1A": 4}), "array.groups"),
    (dict(groups={"a-b": 4}), "array.groups"),
    (dict(groups={"a": 2, "A": 2}), "array.groups"),
    (dict(columns=0), "array.columns"),
    (dict(columns=3), "array.columns"),
    (dict(columns=2.0), "array.columns"),
    (dict(dummy_ring=0), "array.dummy_ring"),
    (dict(groups={"A": 3, "B": 3, "C": 2}), "array.rows"),
    (dict(groups={"A": 1, "B": 1, "C": 1, "D": 1}, columns=1), "array.centroid"),
    (dict(groups={"A": 3, "B": 3}, columns=1), "array.routing"),
    (dict(side_strip=1.0), "array.trunks"),
    (dict(unit=2.5, groups={"A": 2, "B": 2}, side_strip=None), "array.dummies"),
])
def test_illegal_array_names_its_rule(change, rule):
    with pytest.raises(ValueError, match=rule.replace(".", r"\.")):
        array(**change)


@pytest.mark.parametrize("change", [
    dict(unit=1.0, groups={"A": 2, "B": 2}), dict(unit=3.0, groups={"A": 2, "B": 2}, side_strip=None),
    dict(side_strip=1.5), dict(side_strip=1.3, groups={"A": 4, "B": 2}),
    dict(side_strip=1.0, groups={"A": 4, "B": 2}), dict(columns=1, groups={"A": 2, "B": 1}),
    dict(dummy_ring=2), dict(side_strip=None, dummy_ring=2),
])
def test_array_at_its_limit_is_drawn(change):
    assert array(**change).cell.polygons


# Subcircuit

def instances(text, name):
    body = text.split(f".subckt {name} ")[1].split(f".ends {name}")[0]
    return [line.split() for line in body.splitlines()[1:] if line.strip()]


def test_one_capacitor_per_group_top_plate_first():
    cell = build("cap_array_ref")
    assert cell.ports == ["top_a", "bot_a", "top_b", "bot_b", "top_c", "bot_c", "top_d", "bot_d", "vss"]
    lines = instances(cell.spice(), "cap_array_ref")
    groups = [line for line in lines if not line[0].startswith("XD")]
    assert [line[:4] for line in groups] == [
        ["XCA", "top_a", "bot_a", MODEL], ["XCB", "top_b", "bot_b", MODEL],
        ["XCC", "top_c", "bot_c", MODEL], ["XCD", "top_d", "bot_d", MODEL]]
    assert [line[4:] for line in groups] == [
        ["W=8", "L=8", "m=4"], ["W=8", "L=8", "m=4"], ["W=8", "L=8", "m=2"], ["W=8", "L=8", "m=2"]]


def test_dummies_are_shorted_to_vss():
    for name in ("cap_array_ref", "cap_array_units"):
        cell = build(name)
        dummies = [line for line in instances(cell.spice(), name) if line[0].startswith("XD")]
        assert dummies
        for line in dummies:
            assert line[1:4] == ["vss", "vss", MODEL]
    ref = {line[0]: line for line in instances(build("cap_array_ref").spice(), "cap_array_ref")}
    assert ref["XDU"][4:] == ["W=8", "L=8", "m=4"]
    assert ref["XDS"][4] == "W=1.5" and ref["XDS"][6] == "m=2"


def test_every_port_is_labelled():
    cell = build("cap_array_ref")
    assert not cell.body.labels
    assert sorted(text.text for text in cell.cell.labels) == sorted(cell.ports)


def test_array_draws_with_the_technology_given():
    layers = {name: (number + 100, purpose) for name, (number, purpose) in TECH.layers.items()}
    other = dataclasses.replace(TECH, name="nokit", layers=layers)
    drawn = {polygon.layer for polygon in capacitor_array(**CAP_ARRAY_REF, tech=other).body.polygons}
    assert drawn and min(drawn) > 100


# Layout read back

CONDUCTORS = {"top": ["capm", "via3", "met4"], "bottom": ["met3", "via2", "met2"]}
LABELS = {"top": "met4.label", "bottom": "met2.label"}


def plate_nets(kitcell, side):
    """Net name at the centre of every capm, through the top plate or the bottom plate."""
    layout, top = load(kitcell)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = [l2n.make_layer(layout.layer(*TECH.layers[name]), name) for name in CONDUCTORS[side]]
    for layer in layers:
        l2n.connect(layer)
    l2n.connect(layers[0], layers[1])
    l2n.connect(layers[1], layers[2])
    labels = l2n.make_text_layer(layout.layer(*TECH.layers[LABELS[side]]), "labels")
    l2n.connect(layers[2], labels)
    if side == "top":
        # The dummies' top plates reach vss through met4 and the ring, which is met3
        plate = l2n.make_layer(layout.layer(*TECH.layers["met3"]), "plate")
        l2n.connect(plate)
        l2n.connect(plate, layers[1])
    l2n.extract_netlist()
    capm = db.Region(top.begin_shapes_rec(layout.layer(*TECH.layers["capm"])))
    found = {}
    for polygon in capm.each():
        box = polygon.bbox()
        centre = db.DPoint(box.center().x * layout.dbu, box.center().y * layout.dbu)
        net = l2n.probe_net(layers[0] if side == "top" else layers[0], centre)
        found[(round(box.left * layout.dbu, 3), round(box.bottom * layout.dbu, 3))] = net.name if net else None
    return found


@pytest.mark.parametrize("name", ["cap_array_ref", "cap_array_small", "cap_array_units", "cap_array_odd",
                                  "cap_array_split", "cap_array_split_shielded"])
def test_units_are_drawn_where_the_placement_says(name):
    cell = build(name)
    parameters = {"cap_array_ref": (8.0, REF_GROUPS, 2), "cap_array_small": (4.0, {"A": 4, "B": 2}, 2),
                  "cap_array_units": (8.0, REF_GROUPS, 2), "cap_array_odd": (6.0, {"A": 3, "B": 2, "C": 1}, 1),
                  "cap_array_split": (8.0, REF_GROUPS, 2), "cap_array_split_shielded": (8.0, REF_GROUPS, 2)}
    unit, groups, columns = parameters[name]
    placement = place_units(groups, columns)
    pitch_x, pitch_y = unit + TECH.mim["space"], unit + TECH.mim["row_space"]
    expected = {(round(column * pitch_x, 3), round(row * pitch_y, 3)): group.lower()
                for group, places in placement.places.items() for column, row in places}
    tops, bottoms = plate_nets(cell, "top"), plate_nets(cell, "bottom")
    for corner, group in expected.items():
        assert tops.get(corner) == f"top_{group}", corner
        assert bottoms.get(corner) == f"bot_{group}", corner
    dummies = [corner for corner in tops if corner not in expected]
    assert dummies and all(tops[corner] == "vss" for corner in dummies)
    print(f"{name}: {len(expected)} units in place, {len(dummies)} dummies on vss")


# The kit's model under m=

def test_m_multiplies_the_kit_capacitor(tmp_path):
    """ngspice with the kit's models: the array's m=4 line is four times one unit, and mult= is not."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), library
    line = next(line for line in instances(build("cap_array_ref").spice(), "cap_array_ref") if line[0] == "XCA")
    assert line[-1] == "m=4"
    deck = [
        "m on the kit's MIM capacitor",
        f".lib {library} tt",
        " ".join(["X4", "t4", "0", *line[3:]]),
        " ".join(["X1", "t1", "0", *line[3:-1]]),
        " ".join(["XM", "tm", "0", *line[3:-1], "mult=4"]),
        "V4 t4 0 0 ac 1", "V1 t1 0 0 ac 1", "VM tm 0 0 ac 1",
        ".control", "ac lin 1 1e6 1e6",
        *[f'let c = imag(i(v{name})) / (2 * pi * 1e6) * 1e15\necho "c{name} = $&c"' for name in ("4", "1", "m")],
        ".endc", ".end",
    ]
    (tmp_path / "m.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "m.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    values = dict(re.findall(r"^(c[41m]) = (\S+)$", result.stdout, re.M))
    assert set(values) == {"c4", "c1", "cm"}, result.stdout + result.stderr
    four, one, mult = (abs(float(values[name])) for name in ("c4", "c1", "cm"))
    print(f"one unit {one:.3f} fF, m=4 {four:.3f} fF, mult=4 {mult:.3f} fF")
    assert 100 < one < 170
    assert four == pytest.approx(4 * one, rel=1e-6)
    assert mult == pytest.approx(one, rel=1e-6)


# Column pitch

def plates(kitcell):
    layout, top = load(kitcell)
    met3 = db.Region(top.begin_shapes_rec(layout.layer(*TECH.layers["met3"]))).merged()
    return sorted((polygon.bbox().left * layout.dbu, polygon.bbox().right * layout.dbu) for polygon in met3.each())


def test_reference_fits_the_column_pitch():
    """Two columns at 25 um keep capm.2b between their arrays when the array sits 0.60 um to 0.68 um in."""
    spans = plates(build("cap_array_ref"))
    width = max(right for _, right in spans) - min(left for left, _ in spans)
    print(f"cap_array_ref met3 is {width:.3f} um wide")
    assert width == pytest.approx(16 + 3 * TECH.mim["space"] + 2 * 1.5 + 2 * TECH.rules["capm.3"])
    window = 25.0 - width - TECH.rules["capm.2b"]
    assert window == pytest.approx(0.08)


@pytest.mark.parametrize("name", ["cap_array_pitch", "cap_array_split_pitch", "cap_array_split_shielded_pitch"])
def test_pitch_cell_gaps_between_columns(name):
    arrays = [span for span in plates(build(name)) if span[1] - span[0] > 20]
    gaps = [round(second[0] - first[1], 3) for first, second in zip(arrays, arrays[1:])]
    print(f"{name}: gaps between the four columns' arrays: {gaps}")
    assert gaps == [1.36, 1.2, 1.28]
    assert min(gaps) >= TECH.rules["capm.2b"] - 1e-9


def test_split_pitch_cell_holds_four_split_arrays():
    cell = build("cap_array_split_pitch")
    assert [child.name for child in cell.children] == ["cap_array_split"]
    assert [line.split()[-1] for line in cell.lines] == ["cap_array_split"] * 4
    assert cell.ports[:2] == ["top_a0", "bot_a0"] and cell.ports[-1] == "vss"


# Bottom plates leaving below

SPLIT = ("C", "D")

# Every shape and label of cap_array_ref, whose figures the datasheet compares over time
DEFAULT_DIGEST = "1b45c255ac5eb775a6b75f2c1e0c1a926e173a3c836b33d6b6c7251a9b59abd5"


def digest(cell):
    """A hash of a top cell's rectangles and labels."""
    found = []
    for polygon in cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append(f"{polygon.layer}/{polygon.datatype} {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} {len(polygon.points)}")
    for text in cell.labels:
        found.append(f"{text.layer}/{text.texttype} {text.text} {text.origin[0]:.3f} {text.origin[1]:.3f}")
    return hashlib.sha256("\n".join(sorted(found)).encode()).hexdigest()


def boxes(cell, layers):
    """Rectangles of the named layers in a cell, each with its layer name."""
    numbers = {TECH.layers[name]: name for name in layers}
    found = []
    for polygon in cell.polygons:
        key = (polygon.layer, polygon.datatype)
        if key in numbers:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((numbers[key], round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return sorted(found)


def test_default_array_is_unchanged():
    for cell in (build("cap_array_ref"), array(name="cap_array_ref"), array(down=(), name="cap_array_ref"),
                 array(down=[], name="cap_array_ref")):
        assert digest(cell.cell) == DEFAULT_DIGEST
    assert array().name == array(down=()).name == "cap_array_u8_a4b4c2d2_c2_r1_s1p5"
    print("cap_array_ref is drawn as before, shape for shape")


def test_split_names():
    assert array(down=SPLIT).name == "cap_array_u8_a4b4c2d2_c2_r1_s1p5_dcd"
    assert array(down=("D", "C")).name == array(down=["C", "D"]).name
    assert array(down=("A",)).name == "cap_array_u8_a4b4c2d2_c2_r1_s1p5_da"
    assert array_name(8.0, REF_GROUPS, 2, 1, 1.5) == "cap_array_u8_a4b4c2d2_c2_r1_s1p5"
    assert capacitor_array(6.0, {"A": 3, "B": 2, "C": 1}, 1, 2, 1.5, down=("B",)).name == \
        "cap_array_u6_a3b2c1_c1_r2_s1p5_db"


@pytest.mark.parametrize("down", [("E",), ("C", "C"), ("C", "D", "C"), "CD", "C", None, ("c",), (3,), (None,),
                                  (["C"],), {"C"}, {"C": 1}, 2])
def test_illegal_down_is_refused(down):
    print(f"array: down={down!r} must be refused")
    with pytest.raises(ValueError, match=r"\(array\.down\)$"):
        array(down=down)


def test_split_differs_from_the_default_in_met2_only():
    default, split = build("cap_array_ref"), build("cap_array_split")
    others = [name for name in TECH.layers if not name.startswith("met2")]
    assert boxes(default.cell, others) == boxes(split.cell, others)
    assert boxes(default.cell, ["met2"]) != boxes(split.cell, ["met2"])
    assert default.ports == split.ports
    assert default.lines == split.lines


def test_split_pins_leave_below_and_above():
    default, split = build("cap_array_ref"), build("cap_array_split")
    capms = boxes(split.body, ["capm"])
    lowest, highest = min(box[2] for box in capms), max(box[4] for box in capms)
    for group in "abcd":
        layer, pin = split.pins[f"bot_{group}"]
        assert layer == "met2"
        if group.upper() in SPLIT:
            assert pin[3] < lowest, group
        else:
            assert pin[1] > highest, group
        assert split.pins[f"top_{group}"] == default.pins[f"top_{group}"]
        print(f"cap_array_split: bot_{group} at {pin}")

    # Bars nest on each side, innermost lines nearest the ring
    assert split.pins["bot_c"][1][3] < split.pins["bot_d"][1][1]
    assert split.pins["bot_a"][1][1] > split.pins["bot_b"][1][3]
    assert split.pins["bot_b"][1][1::2] == default.pins["bot_d"][1][1::2]
    assert sorted(text.text for text in split.cell.labels) == sorted(split.ports)


def lines_of(cell, pin, unit):
    """The met2 lines that run into a bottom-plate pin."""
    width = TECH.mim["line_width"]
    return [box[1:] for box in boxes(cell.body, ["met2"])
            if abs(box[3] - box[1] - width) < 1e-6 and box[4] - box[2] > unit
            and (abs(box[1] - pin[0]) < 1e-6 or abs(box[3] - pin[2]) < 1e-6)]


@pytest.mark.parametrize("unit, groups, columns, dummy_ring, side_strip, down", [
    (8.0, REF_GROUPS, 2, 1, 1.5, SPLIT),
    (8.0, REF_GROUPS, 2, 1, 1.5, ("A", "D")),
    (8.0, REF_GROUPS, 2, 1, 1.5, ("A", "B", "C", "D")),
    (8.0, REF_GROUPS, 2, 2, None, ("B",)),
    (6.0, {"A": 3, "B": 2, "C": 1}, 1, 2, 1.5, ("B",)),
    (4.0, {"A": 4, "B": 2}, 2, 1, 1.0, ("A",)),
])
def test_split_lines_hold_no_stub(unit, groups, columns, dummy_ring, side_strip, down):
    cell = capacitor_array(unit, groups, columns, dummy_ring, side_strip, down=down)
    placement = place_units(groups, columns)
    pitch_y = unit + TECH.mim["row_space"]
    for group in groups:
        rows = [row for row, owner in enumerate(placement.row_groups()) if owner == group]
        _, pin = cell.pins[f"bot_{group.lower()}"]
        lines = lines_of(cell, pin, unit)
        assert len(lines) == columns, group
        for x0, y0, x1, y1 in lines:
            if group in down:
                assert y0 == pytest.approx(pin[1])
                assert y1 == pytest.approx(rows[-1] * pitch_y - TECH.mim["landing_top"])
            else:
                assert y0 == pytest.approx(rows[0] * pitch_y - TECH.mim["tab"])
                assert y1 == pytest.approx(pin[3])
        print(f"{cell.name}: {group} lines run {lines[0][1]} to {lines[0][3]} um")


def test_default_lines_all_start_at_the_lowest_row():
    cell = build("cap_array_ref")
    for group in REF_GROUPS:
        _, pin = cell.pins[f"bot_{group.lower()}"]
        for x0, y0, x1, y1 in lines_of(cell, pin, 8.0):
            assert y0 == pytest.approx(-TECH.mim["tab"]) and y1 == pytest.approx(pin[3])


def test_split_reference_parameters():
    assert CAP_ARRAY_SPLIT == {**CAP_ARRAY_REF, "down": SPLIT}
    assert build("cap_array_split").children == []


# Shields between the bottom-plate lines

SHIELDED = [
    (8.0, REF_GROUPS, 2, 1, 1.5, SPLIT),
    (8.0, REF_GROUPS, 2, 1, 1.5, ()),
    (8.0, REF_GROUPS, 2, 2, None, ("B",)),
    (6.0, {"A": 3, "B": 2, "C": 1}, 1, 2, 1.5, ("B",)),
    (4.0, {"A": 4, "B": 2}, 2, 1, 1.0, ()),
]


def ring(cell):
    """The extent of the met3 ring, as (bottom, top)."""
    plates = boxes(cell.body, ["met3"])
    return min(box[2] for box in plates), max(box[4] for box in plates)


def shields_of(cell):
    """The met2 shields, which run exactly through the ring."""
    bottom, top = ring(cell)
    return [box[1:] for box in boxes(cell.body, ["met2"])
            if box[2] == pytest.approx(bottom) and box[4] == pytest.approx(top)]


def bottom_nets(kitcell):
    """A probe of the bottom-plate side's nets, met3 through via2 to met2."""
    layout, top = load(kitcell)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = [l2n.make_layer(layout.layer(*TECH.layers[name]), name) for name in CONDUCTORS["bottom"]]
    for layer in layers:
        l2n.connect(layer)
    l2n.connect(layers[0], layers[1])
    l2n.connect(layers[1], layers[2])
    l2n.extract_netlist()

    def probe(layer, x, y):
        net = l2n.probe_net(layers[CONDUCTORS["bottom"].index(layer)], db.DPoint(x, y))
        return net.cluster_id if net else None
    return probe


@pytest.mark.parametrize("unit, groups, columns, dummy_ring, side_strip, down", SHIELDED)
def test_shields_run_between_neighbouring_lines(unit, groups, columns, dummy_ring, side_strip, down):
    cell = capacitor_array(unit, groups, columns, dummy_ring, side_strip, down=down, shields=True)
    shields = shields_of(cell)
    assert len(shields) == columns * (len(groups) - 1)
    space = TECH.rules["m2.2"]
    for column in range(columns):
        lines = sorted(lines_of(cell, cell.pins[f"bot_{group.lower()}"][1], unit)[column] for group in groups)
        between = sorted(shield for shield in shields if lines[0][0] < shield[0] < lines[-1][2])
        assert len(between) == len(groups) - 1
        for (first, second), shield in zip(zip(lines, lines[1:]), between):
            assert shield[0] - first[2] >= space - 1e-9 and second[0] - shield[2] >= space - 1e-9
    print(f"{cell.name}: {len(shields)} shields, each between two groups' lines")


@pytest.mark.parametrize("unit, groups, columns, dummy_ring, side_strip, down", SHIELDED)
def test_shields_are_on_the_dummy_ring_and_touch_no_line(unit, groups, columns, dummy_ring, side_strip, down):
    cell = capacitor_array(unit, groups, columns, dummy_ring, side_strip, down=down, shields=True)
    probe = bottom_nets(cell)
    bottom, top = ring(cell)
    dummy = probe("met3", cell.box[0] + 0.5, top - 0.5)
    assert dummy is not None
    lines = {probe("met2", (pin[0] + pin[2]) / 2, (pin[1] + pin[3]) / 2)
             for layer, pin in (cell.pins[f"bot_{group.lower()}"] for group in groups)}
    assert len(lines) == len(groups) and dummy not in lines
    for x0, y0, x1, y1 in shields_of(cell):
        for y in (bottom + 0.1, (bottom + top) / 2, top - 0.1):
            assert probe("met2", (x0 + x1) / 2, y) == dummy
    print(f"{cell.name}: every shield is on the dummy ring's plates, apart from {len(lines)} lines")


def test_shielded_split_keeps_its_subcircuit_and_box():
    split, shielded = build("cap_array_split"), build("cap_array_split_shielded")
    assert shielded.ports == split.ports
    assert shielded.lines == split.lines
    assert shielded.box == split.box
    assert shielded.box[2] - shielded.box[0] <= 23.72 + 1e-9
    others = [name for name in TECH.layers if name.split(".")[0] not in ("met2", "met3", "via2")]
    assert boxes(split.cell, others) == boxes(shielded.cell, others)
    for group in "abcd":
        assert shielded.pins[f"top_{group}"] == split.pins[f"top_{group}"]
    print(f"cap_array_split_shielded: box {shielded.box}, subcircuit as cap_array_split")


def test_shields_off_leave_every_array_unchanged():
    assert digest(array(shields=False, name="cap_array_ref").cell) == DEFAULT_DIGEST
    for parameters in (CAP_ARRAY_SPLIT, dict(unit=6.0, groups={"A": 3, "B": 2, "C": 1}, columns=1, dummy_ring=2)):
        assert digest(capacitor_array(**parameters, shields=False).cell) == digest(capacitor_array(**parameters).cell)
    assert array(down=SPLIT, shields=False).name == "cap_array_u8_a4b4c2d2_c2_r1_s1p5_dcd"
    assert not shields_of(build("cap_array_split"))
    print("arrays without shields are drawn as before")


def test_shielded_names():
    assert array(down=SPLIT, shields=True).name == "cap_array_u8_a4b4c2d2_c2_r1_s1p5_dcd_sh"
    assert array(shields=True).name == "cap_array_u8_a4b4c2d2_c2_r1_s1p5_sh"
    assert array_name(8.0, REF_GROUPS, 2, 1, 1.5, SPLIT, True) == "cap_array_u8_a4b4c2d2_c2_r1_s1p5_dcd_sh"


@pytest.mark.parametrize("shields", [None, "yes", "", 1, 0, 1.0])
def test_illegal_shields_are_refused(shields):
    print(f"array: shields={shields!r} must be refused")
    with pytest.raises(ValueError, match=r"\(array\.shields\)$"):
        array(shields=shields)


def test_shielded_reference_parameters():
    assert CAP_ARRAY_SPLIT_SHIELDED == {**CAP_ARRAY_SPLIT, "shields": True}
    cell = build("cap_array_split_shielded_pitch")
    assert [child.name for child in cell.children] == ["cap_array_split_shielded"]
    assert [line.split()[-1] for line in cell.lines] == ["cap_array_split_shielded"] * 4
