"""Lone guard ring"""

import gdstk
import pytest

from layout import connectivity, top_circuit
from tuplecolumn.kit import guard_ring
from tuplecolumn.sky130 import TECH

CONDUCTORS = ["tap", "licon", "li1", "mcon", "met1"]


def nets(kitcell):
    """Nets of a lone ring, which signoff cannot compare, since it holds no device."""
    l2n, _ = connectivity(kitcell, CONDUCTORS, [("tap", "licon", "li1"), ("li1", "mcon", "met1")], ["met1"])
    return [net.expanded_name() for net in top_circuit(l2n).each_net()]


@pytest.mark.parametrize("kind, port", [("p", "vss"), ("n", "vdd")])
def test_ring_is_one_net_with_its_port(kind, port):
    assert nets(guard_ring((0.0, 0.0, 3.0, 2.0), kind)) == [port]


def test_a_ring_cut_twice_is_two_nets():
    ring = guard_ring((0.0, 0.0, 3.0, 2.0), "p")
    band = gdstk.rectangle((2.4, -1.0), (2.6, 3.0))
    for name in CONDUCTORS:
        number, purpose = TECH.layers[name]
        shapes = [p for p in ring.body.polygons if (p.layer, p.datatype) == (number, purpose)]
        ring.body.remove(*shapes)
        ring.body.add(*gdstk.boolean(shapes, band, "not", layer=number, datatype=purpose))
    found = nets(ring)
    assert len(found) == 2 and "vss" in found
