"""Read a primitive's layout back with KLayout."""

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
