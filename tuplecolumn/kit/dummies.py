"""Dummy fingers tied to the rail."""

from ..layout import Gate
from ..spice import mos

OTHER = {"top": "bottom", "bottom": "top"}


def dummy_gates(rail, count, side, tie):
    """`count` dummy gates tied to the rail, contacted on alternate sides starting with `side`."""
    gates = []
    for _ in range(count):
        gates.append(Gate(rail, side, tie=tie))
        side = OTHER[side]
    return gates


def dummy_lines(islands, rail, model, width, length, start=0):
    """A device line for each tied finger, between its strip and the rail; returns them and the last number."""
    lines = []
    for island in islands:
        for index, gate in enumerate(island.gates):
            if gate.tie:
                start += 1
                left, right = island.strips[index], island.strips[index + 1]
                lines.append(mos(f"D{start}", right if gate.tie == "left" else left, rail, rail, rail,
                                 model, width, length))
    return lines, start
