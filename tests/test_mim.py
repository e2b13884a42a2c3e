"""MIM capacitor drawing"""

import pytest

from tuplecolumn.layout import Canvas
from tuplecolumn.sky130 import TECH, mim

R = TECH.rules


def shapes(canvas, layer):
    number, purpose = TECH.layers[layer]
    return [p.bounding_box() for p in canvas.cell.polygons if (p.layer, p.datatype) == (number, purpose)]


def test_array_spacings_follow_the_rules():
    assert TECH.mim["space"] == pytest.approx(R["capm.2b"] + 2 * R["capm.3"])
    assert TECH.mim["space"] == pytest.approx(1.48)
    assert TECH.mim["row_space"] == pytest.approx(TECH.mim["tab"] + R["capm.11"])


def test_unit_plate_contacts_and_tab():
    canvas = Canvas("unit", TECH.layers)
    box = (0.0, 0.0, 8.0, 8.0)
    plate = TECH.draw_mim(canvas, box, [(1.0, 3.5, 4.0, 4.5)], tab=7.0)
    assert plate == (-0.14, -0.14, 8.14, 8.14)

    # Top-plate cuts inside the capm by capm.4 and inside their met4
    cuts = shapes(canvas, "via3")
    assert cuts
    for (x0, y0), (x1, y1) in cuts:
        assert min(x0 - box[0], y0 - box[1], box[2] - x1, box[3] - y1) >= R["capm.4"] - 1e-9
        assert 1.0 + 0.09 - 1e-9 <= x0 and x1 <= 4.0 - 0.09 + 1e-9

    # The via2 cut sits in the tab, capm.8 below the capm, with the met3 and met2 around it
    ((x0, y0), (x1, y1)), = shapes(canvas, "via2")
    assert box[1] - y1 == pytest.approx(R["capm.8"])
    assert x1 - x0 == pytest.approx(R["via2.1a"])
    tab = [b for b in shapes(canvas, "met3") if b[0][1] < -0.2]
    ((tx0, ty0), (tx1, ty1)), = tab
    assert y0 - ty0 >= R["via2.5"] - 1e-9 and x0 - tx0 >= R["m3.4"] - 1e-9 and tx1 - x1 >= R["m3.4"] - 1e-9
    ((mx0, my0), (mx1, my1)), = shapes(canvas, "met2")
    assert y0 - my0 >= R["via2.4a"] - 1e-9 and x0 - mx0 >= R["via2.4"] - 1e-9


@pytest.mark.parametrize("side, rule", [(0.995, "capm.1"), (8.003, "x.1b"), ("8", "capm.1")])
def test_illegal_side(side, rule):
    with pytest.raises(ValueError, match=rule.replace(".", r"\.")):
        mim.validate(side)
