"""Shielded bus"""

import klayout.db as db
import pytest

from layout import load, region
from tuplecolumn.kit import shielded_bus
from tuplecolumn.sky130 import TECH

# Metals around each bus layer, and the cuts from the lower metal up
AROUND = {"met2": ("met1", "met3"), "met3": ("met2", "met4")}
CUT = {"met1": "via", "met2": "via2", "met3": "via3"}


@pytest.mark.parametrize("change, rule", [
    (dict(signals=0), "bus.signals"),
    (dict(signals=-2), "bus.signals"),
    (dict(signals=2.0), "bus.signals"),
    (dict(signals=True), "bus.signals"),
    (dict(signals="4"), "bus.signals"),
    (dict(length="200"), "bus.length"),
    (dict(length=float("nan")), "bus.length"),
    (dict(length=float("inf")), "bus.length"),
    (dict(length=-20.0), "bus.length"),
    (dict(length=None), "bus.length"),
    (dict(width="wide"), "bus.width"),
    (dict(space=0), "bus.space"),
    (dict(shield=[0.4]), "bus.shield"),
    (dict(length=200.001), "x.1b"),
    (dict(width=0.302), "x.1b"),
    (dict(space=0.3025), "x.1b"),
    (dict(width=0.295), "m3.1"),
    (dict(space=0.295), "m3.2"),
    (dict(width=3.5, space=0.395), "m3.3cd"),
    (dict(shield=3.05, space=0.35), "m3.3cd"),
    (dict(shield=0.375), "via3.5"),
    (dict(length=0.795), "m3.6"),
    (dict(layer="met2", width=0.135), "m2.1"),
    (dict(layer="met2", space=0.135), "m2.2"),
    (dict(layer="met2", width=3.2, space=0.275), "m2.3ab"),
    (dict(layer="met2", shield=0.365), "via2.4a"),
    (dict(layer="met2", length=0.48), "m2.6"),
    (dict(layer="met1"), "bus.layer"),
    (dict(layer="met4"), "bus.layer"),
    (dict(layer="li1"), "bus.layer"),
    (dict(layer="poly"), "bus.layer"),
])
def test_illegal_bus_names_its_rule(change, rule):
    values = dict(signals=4, length=20.0, layer="met3")
    values.update(change)
    with pytest.raises(ValueError, match=rule.replace(".", r"\.")):
        shielded_bus(**values)


@pytest.mark.parametrize("values", [
    dict(signals=1, length=0.8, layer="met3", width=0.3, space=0.3, shield=0.38),
    dict(signals=2, length=0.485, layer="met2", width=0.14, space=0.14, shield=0.37),
    dict(signals=2, length=10.0, layer="met3", width=3.0, space=0.3),
    dict(signals=2, length=10.0, layer="met3", width=3.5, space=0.4),
])
def test_bus_at_its_limit_is_drawn(values):
    assert shielded_bus(**values).body.polygons


def test_defaults_are_the_least_the_rules_allow():
    bus = shielded_bus(2, 10.0)
    assert bus.name == "bus_met3_n2_l10_w0p3_s0p3_h0p38"
    assert shielded_bus(2, 10.0, "met2").name == "bus_met2_n2_l10_w0p14_s0p14_h0p37"


def test_subcircuit_has_the_lines_as_ports_and_no_device():
    bus = shielded_bus(4, 20.0, name="bus_text")
    assert bus.ports == ["b0", "b1", "b2", "b3", "vss"]
    assert bus.spice() == ".subckt bus_text b0 b1 b2 b3 vss\n.ends bus_text\n"
    assert "m=" not in bus.spice().lower()


def test_labels_only_on_the_top_cell_and_on_the_bus_metal():
    bus = shielded_bus(3, 20.0, "met2")
    assert not bus.body.labels
    number, purpose = TECH.layers["met2.label"]
    labels = bus.cell.labels
    assert sorted(text.text for text in labels) == ["b0", "b1", "b2", "vss"]
    assert all((text.layer, text.texttype) == (number, purpose) for text in labels)


def test_both_ends_of_every_line_are_offered():
    bus = shielded_bus(2, 20.0)
    for port in ("b0", "b1"):
        (layer, near), (_, far) = bus.ends[port]
        assert layer == "met3" and near[0] == 0 and far[2] == 20.0
        assert bus.pins[port] == (layer, near)


class Drawn:
    """A bus read back with KLayout, its lines sorted across the bus."""

    def __init__(self, signals, length, layer, **sizes):
        self.bus = shielded_bus(signals, length, layer, **sizes)
        self.layer = layer
        layout, top = load(self.bus)
        self.dbu = layout.dbu
        self.below, self.above = (region(layout, top, name) for name in AROUND[layer])
        self.cuts = {name: region(layout, top, CUT[name]) for name in AROUND[layer][:1] + (layer,)}
        self.lines = sorted(region(layout, top, layer).each(), key=lambda polygon: polygon.bbox().bottom)
        self.signals = set()
        for port, (_, box) in self.bus.pins.items():
            if port != "vss":
                point = db.Point(*(round(value / self.dbu) for value in ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)))
                self.signals |= {index for index, line in enumerate(self.lines) if line.inside(point)}


SIZES = [
    (4, 200.0, "met3", {}),
    (1, 20.0, "met3", {}),
    (3, 30.0, "met2", {}),
    (2, 30.0, "met3", dict(width=3.5, space=0.4, shield=1.0)),
]


@pytest.fixture(params=SIZES, ids=lambda size: f"{size[0]}x{size[1]}_{size[2]}")
def drawn(request):
    signals, length, layer, sizes = request.param
    return Drawn(signals, length, layer, **sizes)


def test_shields_beside_every_signal(drawn):
    count = len(drawn.bus.ports) - 1
    assert len(drawn.lines) == 2 * count + 1
    assert drawn.signals == {2 * index + 1 for index in range(count)}


def test_planes_cover_every_line(drawn):
    for line in drawn.lines:
        for plane in (drawn.below, drawn.above):
            assert (db.Region(line) - plane).is_empty()
    assert drawn.below.count() == drawn.above.count() == 1


def test_cut_arrays_join_every_shield_to_both_planes(drawn):
    spacing = {"via": TECH.rules["via.2"], "via2": TECH.rules["via2.2"], "via3": TECH.rules["via3.2"]}
    for index, line in enumerate(drawn.lines):
        for metal, cuts in drawn.cuts.items():
            inside = cuts.interacting(db.Region(line))
            if index in drawn.signals:
                assert inside.is_empty(), f"a {CUT[metal]} cut lands on a signal"
                continue
            assert (inside - drawn.below if metal != drawn.layer else inside - drawn.above).is_empty()
            boxes = sorted(inside.each(), key=lambda polygon: polygon.bbox().left)
            gaps = [after.bbox().left - before.bbox().right for before, after in zip(boxes, boxes[1:])]
            span = line.bbox()
            assert boxes and max(gaps, default=0) * drawn.dbu <= spacing[CUT[metal]] + 0.006
            assert (boxes[0].bbox().left - span.left) * drawn.dbu < 0.5
            assert (span.right - boxes[-1].bbox().right) * drawn.dbu < 0.5


def test_no_cut_outside_a_shield(drawn):
    shields = db.Region([line for index, line in enumerate(drawn.lines) if index not in drawn.signals])
    for cuts in drawn.cuts.values():
        assert (cuts - shields).is_empty()
