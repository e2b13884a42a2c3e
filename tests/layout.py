"""Layouts read back with KLayout."""

import tempfile
from pathlib import Path

import klayout.db as db

from tuplecolumn.sky130 import TECH


def load(kitcell):
    """The flattened top cell of a primitive, as (layout, cell)."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"{kitcell.name}.gds"
        kitcell.write_gds(str(path))
        layout = db.Layout()
        layout.read(str(path))
    top = layout.top_cell()
    top.flatten(True)
    return layout, top


def region(layout, cell, name):
    number, purpose = TECH.layers[name]
    return db.Region(cell.begin_shapes_rec(layout.layer(number, purpose))).merged()


def connectivity(kitcell, conductors, cuts, labels):
    """A primitive's nets extracted with KLayout, as the extractor and its layers by name.

    `cuts` holds (lower, cut, upper) names, and `labels` the metals whose label layer names nets.
    """
    layout, top = load(kitcell)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*TECH.layers[name]), name) for name in conductors}
    for name in conductors:
        l2n.connect(layers[name])
    for lower, cut, upper in cuts:
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    for name in labels:
        text = l2n.make_text_layer(layout.layer(*TECH.layers[f"{name}.label"]), f"{name}_label")
        l2n.connect(layers[name], text)
    l2n.extract_netlist()
    return l2n, layers


def top_circuit(l2n):
    return next(l2n.netlist().each_circuit_top_down())
