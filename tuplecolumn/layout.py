"""Drawing on the routing grid."""

import math
from dataclasses import dataclass, field

import gdstk

GRID = 0.005


def snap(value, grid=GRID):
    """Round a coordinate to the manufacturing grid."""
    return round(round(value / grid) * grid, 4)


def snap_down(value, grid=GRID):
    return round(math.floor(value / grid + 1e-6) * grid, 4)


def snap_up(value, grid=GRID):
    return round(math.ceil(value / grid - 1e-6) * grid, 4)


class Canvas:
    """A gdstk cell that takes named layers and snaps every vertex."""

    def __init__(self, name, layers):
        self.cell = gdstk.Cell(name)
        self.layers = layers

    def rect(self, layer, x0, y0, x1, y1):
        number, purpose = self.layers[layer]
        box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        if box[2] <= box[0] or box[3] <= box[1]:
            raise ValueError(f"empty rectangle on {layer}: {box} (canvas.rect)")
        self.cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=purpose))
        return box

    def place(self, cell, origin=(0, 0)):
        self.cell.add(gdstk.Reference(cell, origin))


def write_gds(top, path):
    """A GDS file of `top` and every cell below it, in um on a 1 nm grid."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(path)


def cut_positions(lo, hi, size, space, margin):
    """Lower edges of as many cuts as fit in [lo + margin, hi - margin], centred."""
    room = (hi - margin) - (lo + margin)
    count = int(math.floor((room + space) / (size + space) + 1e-6))
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    start = snap_down(lo + ((hi - lo) - span) / 2)
    return [round(start + index * (size + space), 4) for index in range(count)]


def bbox(boxes):
    boxes = list(boxes)
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def label(cell, layers, layer, text, box):
    """A pin shape and a text at its centre, on one metal."""
    number, purpose = layers[layer + ".pin"]
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=purpose))
    number, purpose = layers[layer + ".label"]
    cell.add(gdstk.Label(text, ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2), layer=number, texttype=purpose))


# Row description handed to a technology's MOS drawing

@dataclass
class Gate:
    net: str
    side: str          # "top" or "bottom": where the gate contact sits
    tie: str = ""      # "left" or "right": gate joined on li1 to that strip (a dummy)


@dataclass
class Island:
    strips: list       # nets of the diffusion strips, one more than the fingers
    gates: list        # one Gate per finger


@dataclass
class Row:
    width: float
    length: float
    strip_x: list = field(default_factory=list)    # strip centres, left to right
    strip_net: list = field(default_factory=list)
    finger_x: list = field(default_factory=list)   # finger left edges
    finger_gate: list = field(default_factory=list)  # gate net of each finger
    diffs: list = field(default_factory=list)
    buses: dict = field(default_factory=dict)      # (side, net) -> met1 box
    gates: dict = field(default_factory=dict)      # side -> met1 box of the gate track
    straps: list = field(default_factory=list)     # (net, met2 box) of each strip strap
