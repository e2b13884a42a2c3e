"""The cell object every primitive returns."""

from dataclasses import dataclass, field

import gdstk

from ..layout import label, write_gds
from ..spice import subckt


@dataclass
class KitCell:
    name: str
    body: gdstk.Cell                               # shapes only, for placing inside a larger cell
    layers: dict
    ports: list                                    # subcircuit port order
    pins: dict = field(default_factory=dict)       # port -> (layer, box)
    lines: list = field(default_factory=list)      # instance lines of the subcircuit
    children: list = field(default_factory=list)   # KitCells the subcircuit instantiates
    rails: list = field(default_factory=list)      # met1 boxes a guard ring joins
    kind: str = ""                                 # device kind inside, for the ring
    outer: tuple = ()                              # outer box of a ring
    ends: dict = field(default_factory=dict)       # port -> [(layer, box)] where a block may join it
    rows: list = field(default_factory=list)       # Rows of MOS fingers drawn in the body, in its frame

    def __post_init__(self):
        self.body.name = f"{self.name}_body"

    @property
    def cell(self):
        """The top cell: the body's shapes with every port labelled on metal."""
        top = self.body.copy(self.name)
        for port, (layer, box) in self.pins.items():
            label(top, self.layers, layer, port, box)
        return top

    def spice(self):
        """The subcircuit, after those of its children."""
        return subcircuits([self])

    def write_gds(self, path):
        write_gds(self.cell, path)

    @property
    def box(self):
        (x0, y0), (x1, y1) = self.body.bounding_box()
        return (x0, y0, x1, y1)


def subcircuits(cells, defined=()):
    """Subcircuits of several cells, each once and children first, leaving out those in `defined`."""
    seen, text = set(defined), []

    def walk(node):
        for child in node.children:
            walk(child)
        if node.name not in seen:
            seen.add(node.name)
            text.append(subckt(node.name, node.ports, node.lines))

    for cell in cells:
        walk(cell)
    return "\n".join(text)
