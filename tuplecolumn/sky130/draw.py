"""Rectangles, cut arrays and labels on a gdstk cell."""

import math

import gdstk

GRID = 0.005


def snap(value):
    """Round a coordinate to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 4)


class Canvas:
    """A gdstk cell that takes named layers and snaps every vertex."""

    def __init__(self, name, layers):
        self.cell = gdstk.Cell(name)
        self.layers = layers

    def rect(self, layer, x0, y0, x1, y1):
        number, purpose = self.layers[layer]
        box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        if box[2] <= box[0] or box[3] <= box[1]:
            raise ValueError(f"empty rectangle on {layer}: {box}")
        self.cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=purpose))
        return box

    def label(self, layer, text, x, y):
        number, purpose = self.layers[layer + ".label"]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=purpose))

    def pin(self, layer, text, box):
        """Label a port with a pin shape and a text at its centre."""
        self.rect(layer + ".pin", *box)
        self.label(layer, text, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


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
