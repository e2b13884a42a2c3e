"""Via columns and arrays"""

import pytest

from tuplecolumn.layout import Canvas
from tuplecolumn.sky130 import TECH
from tuplecolumn.sky130 import via


def shapes(canvas, layer):
    number, purpose = TECH.layers[layer]
    return [p for p in canvas.cell.polygons if (p.layer, p.datatype) == (number, purpose)]


def area(polygons):
    return sum(p.area() for p in polygons)


def test_short_column_still_meets_area_and_holds_a_via():
    canvas = Canvas("column", TECH.layers)
    via.column(canvas, 0, 0.045, 0.375)
    assert area(shapes(canvas, "met1")) >= TECH.rules["m1.6"]
    assert area(shapes(canvas, "met2")) >= TECH.rules["m2.6"]
    assert len(shapes(canvas, "mcon")) == 1 and len(shapes(canvas, "via")) == 1


def test_via_enclosure_along_the_column():
    canvas = Canvas("column", TECH.layers)
    via.column(canvas, 0, 0, 3.0)
    (met2,) = shapes(canvas, "met2")
    cuts = shapes(canvas, "via")
    low = min(p.bounding_box()[0][1] for p in cuts)
    high = max(p.bounding_box()[1][1] for p in cuts)
    assert low - met2.bounding_box()[0][1] >= TECH.rules["m2.5"] - 1e-9
    assert met2.bounding_box()[1][1] - high >= TECH.rules["m2.5"] - 1e-9


def test_column_needs_a_higher_metal():
    with pytest.raises(ValueError, match="metal above"):
        via.column(Canvas("column", TECH.layers), 0, 0, 1, "met2", "li1")


def test_array_keeps_its_enclosure_on_every_side():
    canvas = Canvas("array", TECH.layers)
    box = (0, 0, 2.0, 1.0)
    cuts = via.array(canvas, box, "met2")
    margin = max(TECH.rules["via2.4a"], TECH.rules["via2.5"])
    assert len(cuts) > 1
    for x0, y0, x1, y1 in cuts:
        assert x0 - box[0] >= margin - 1e-9 and box[2] - x1 >= margin - 1e-9
        assert y0 - box[1] >= margin - 1e-9 and box[3] - y1 >= margin - 1e-9
        assert x1 - x0 == pytest.approx(TECH.rules["via2.1a"])


def test_array_too_small_for_one_cut():
    with pytest.raises(ValueError, match="no via3 fits"):
        via.array(Canvas("array", TECH.layers), (0, 0, 0.3, 0.3), "met3")


def test_stack_draws_every_metal_between():
    canvas = Canvas("stack", TECH.layers)
    via.stack(canvas, (0, 0, 1.0, 1.0), "met2", "met4")
    for layer in ("met2", "via2", "met3", "via3", "met4"):
        assert shapes(canvas, layer), layer
    assert not shapes(canvas, "met1")


def test_landing_holds_one_row_of_cuts():
    for lower in ("met1", "met2", "met3"):
        width, rule = via.landing(lower)
        canvas = Canvas("landing", TECH.layers)
        assert len(via.array(canvas, (0, 0, 2.0, width), lower)) > 1
        with pytest.raises(ValueError, match="fits"):
            via.array(canvas, (0, 0, 2.0, width - 0.005), lower)
        assert TECH.rules[rule] == via.ARRAYS[lower][3] == max(TECH.rules[name] for name in via.ENCLOSURES[lower])
