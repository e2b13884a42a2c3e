"""The cell object every primitive returns."""

from dataclasses import dataclass, field

import gdstk


@dataclass
class KitCell:
    name: str
    cell: gdstk.Cell
    ports: list                                    # subcircuit port order
    pins: dict = field(default_factory=dict)       # port -> (layer, box)
    lines: list = field(default_factory=list)      # instance lines of the subcircuit
    children: list = field(default_factory=list)   # KitCells the subcircuit instantiates
    rails: list = field(default_factory=list)      # met1 boxes a guard ring joins
    kind: str = ""                                 # device kind inside, for the ring

    def spice(self):
        """The subcircuit, after those of its children."""
        from ..spice import subckt
        seen, text = set(), []

        def walk(node):
            for child in node.children:
                walk(child)
            if node.name not in seen:
                seen.add(node.name)
                text.append(subckt(node.name, node.ports, node.lines))

        walk(self)
        return "\n".join(text)

    def top(self, layers):
        """A copy of the cell with its ports labelled, ready to write."""
        labelled = self.cell.copy(self.name)
        for port, (layer, box) in self.pins.items():
            number, purpose = layers[layer + ".pin"]
            labelled.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=purpose))
            number, purpose = layers[layer + ".label"]
            labelled.add(gdstk.Label(port, ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2),
                                     layer=number, texttype=purpose))
        return labelled

    def write_gds(self, path, layers):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        top = self.top(layers)
        library.add(top, *top.dependencies(True))
        library.write_gds(path)

    @property
    def box(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return (x0, y0, x1, y1)
