"""Column layout: ports, probed nets and the junction between the op-amp and the strip."""

import importlib.util
from pathlib import Path

import pytest

from tuplecolumn.spice import read

ROOT = Path(__file__).resolve().parents[1]
MET4 = (71, 20)


def load():
    spec = importlib.util.spec_from_file_location("column_layout", ROOT / "blocks" / "column" / "column.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def column():
    return load()


@pytest.fixture(scope="module")
def drawn(column):
    print("drawing the column")
    return column.layout()


def texts(drawn):
    return [label.text for label in drawn.top.labels]


def test_every_port_of_the_schematic_is_labelled_once(drawn):
    ports = read((ROOT / "blocks" / "column" / "column.spice").read_text()).subcircuit("column").ports
    found = texts(drawn)
    for port in ports:
        assert found.count(port) == 1, port


def test_probed_inner_nets_are_labelled_as_the_benches_name_them(drawn, column):
    found = texts(drawn)
    for name in ("vcm", "inp", "inn", "xstrip_xpixel_fd"):
        assert name in found
    assert set(column.PROBED.values()) <= set(found)


def test_the_strip_sits_above_the_junction(drawn, column):
    assert drawn.strip_y == pytest.approx(drawn.opamp.height + column.JUNCTION)
    (_, _), (_, top) = drawn.top.bounding_box()
    assert top == pytest.approx(drawn.strip_y + drawn.strip.height, abs=0.01)


def test_the_op_amp_is_upside_down(drawn):
    # The input pair is the second band from the op-amp's bottom as drawn, so flipped it lies near
    # the strip
    pair = drawn.opamp.placed["pair"]
    _, _, _, top = pair.box(pair.footprint)
    assert drawn.opamp.height - top > 0.7 * drawn.opamp.height


def test_the_side_vdd_line_keeps_clear_of_the_strip(drawn, column):
    strip_left = min(box[0] for _, _, box in drawn.strip.labels)
    assert column.SIDE_VDD + 0.17 < strip_left - 15.0


def test_the_junction_draws_no_met4_in_the_strip_away_from_its_trunks(drawn, column):
    # Met4 of the column may meet the strip only on the trunks the strip leaves at its bottom edge and
    # on the via4 of the upper vdd trunk
    trunks = [box for _, layer, box in drawn.strip.labels if layer == "met4" and box[1] == 0.0]
    trunks.append((column.UPPER_VDD[0], 0.0, column.UPPER_VDD[0], 0.0))
    for polygon in drawn.top.polygons:
        if (polygon.layer, polygon.datatype) != MET4:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if y1 <= drawn.strip_y + 1e-6 or x1 < -20:
            continue
        assert any(abs((x0 + x1) / 2 - (box[0] + box[2]) / 2) < 1e-6 for box in trunks), (x0, y0, x1, y1)
