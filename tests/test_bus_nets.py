"""Nets of the shielded bus"""

import gdstk
import klayout.db as db
import pytest

from layout import connectivity, top_circuit
from tuplecolumn.kit import shielded_bus
from tuplecolumn.kit.reference import CELLS, build
from tuplecolumn.sky130 import TECH

METALS = ["met1", "met2", "met3", "met4"]
CUTS = [("met1", "via", "met2"), ("met2", "via2", "met3"), ("met3", "via3", "met4")]
BUSES = sorted(name for name in CELLS if name.startswith("bus_"))


def extract(kitcell):
    """The extractor, and a function that gives the net at a point of a metal."""
    l2n, layers = connectivity(kitcell, METALS + [cut for _, cut, _ in CUTS], CUTS, METALS)

    def net_at(metal, x, y):
        net = l2n.probe_net(layers[metal], db.DPoint(x, y))
        return net.expanded_name() if net else None

    return l2n, net_at


def middle(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def check(bus):
    """Every net of a bus against its ports; returns the nets found.

    A bus holds no device, so signoff cannot compare it, and this stands in for its LVS.
    """
    l2n, net_at = extract(bus)
    nets = sorted(net.expanded_name() for net in top_circuit(l2n).each_net())
    assert nets == sorted(bus.ports), f"nets {nets}, ports {bus.ports}"

    # Each label sits on the net of its own name, at both ends of its line
    for port, (layer, box) in bus.pins.items():
        assert net_at(layer, *middle(box)) == port
    for port, ends in bus.ends.items():
        for layer, box in ends:
            assert net_at(layer, *middle(box)) == port

    # The planes are vss over their whole extent
    x0, y0, x1, y1 = bus.box
    for metal in METALS:
        if any((polygon.layer, polygon.datatype) == TECH.layers[metal] and polygon.bounding_box() == ((x0, y0), (x1, y1))
               for polygon in bus.body.polygons):
            for x in (x0 + 0.01, (x0 + x1) / 2, x1 - 0.01):
                assert net_at(metal, x, y0 + 0.01) == "vss"
    return nets


@pytest.mark.parametrize("name", BUSES)
def test_reference_bus_nets(name):
    check(build(name))


def test_met2_bus_with_met1_plane():
    check(shielded_bus(3, 10.0, "met2"))


def plant(bus, layer, box):
    number, purpose = TECH.layers[layer]
    bus.body.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=purpose))


def test_a_bridge_from_a_signal_to_a_shield_is_found():
    bus = shielded_bus(2, 10.0)
    (_, (x0, y0, x1, y1)) = bus.pins["b1"]
    plant(bus, "met3", (4.0, y0 - 0.35, 4.3, y1))
    with pytest.raises(AssertionError, match="nets"):
        check(bus)


def test_a_bridge_between_two_signals_is_found():
    bus = shielded_bus(2, 10.0)
    low, high = bus.pins["b0"][1], bus.pins["b1"][1]
    for box in (low, high):
        plant(bus, "met3", (9.0, box[1], 11.0, box[3]))
    plant(bus, "met3", (10.5, low[1], 11.0, high[3]))
    with pytest.raises(AssertionError, match="nets"):
        check(bus)


def test_a_shield_without_its_cuts_is_found():
    bus = shielded_bus(2, 10.0)
    shield = bus.pins["b0"][1][3] + 0.3 + 0.19
    cuts = [polygon for polygon in bus.body.polygons
            if (polygon.layer, polygon.datatype) in (TECH.layers["via2"], TECH.layers["via3"])
            and polygon.bounding_box()[0][1] < shield < polygon.bounding_box()[1][1]]
    assert cuts
    bus.body.remove(*cuts)
    with pytest.raises(AssertionError, match="nets"):
        check(bus)
