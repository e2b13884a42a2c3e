"""Poly resistor of straight segments in series."""

from ..layout import Canvas
from ..spice import number
from ..technology import given
from .cell import KitCell
from .checks import size, whole

RAIL = "vss"
KIND = "xhigh_po"


def validate(width, length, segments, kind=KIND, tech=None):
    tech = given("resistor", tech)
    offered = tech.resistors or {}
    if not isinstance(kind, str) or kind not in offered:
        raise ValueError(f"resistor kind {kind!r} is unknown: {tech.name} offers "
                         f"{', '.join(sorted(offered)) or 'none'} (resistor.kind)")
    size("resistor", "width", width)
    size("resistor", "length", length)
    whole("resistor", "segments", segments, 1)
    tech.validate_resistor(kind, width, length)


def resistor_name(width, length, segments, kind=KIND):
    sizes = f"w{number(width)}_l{number(length)}".replace(".", "p")
    return f"res_{kind}_{sizes}_s{segments}"


def series_nodes(segments):
    """Nodes of the chain from `a` to `b`, one more than the segments."""
    return ["a"] + [f"n{index}" for index in range(1, segments)] + ["b"]


def poly_resistor(width=2.85, length=16.5, segments=4, tech=None, kind=KIND):
    """`segments` bodies of `length` by `width` side by side, in series from `a` to `b`.

    `length` is the body between the contact slots of one segment, which Magic extracts as l.
    Both ends are met1 pins and the primitive holds no met2. Its `vss` is the substrate under
    the bodies, so it has a pin only inside a guard ring (see guarded()).
    """
    tech = given("resistor", tech)
    validate(width, length, segments, kind, tech)
    name = resistor_name(width, length, segments, kind)
    canvas = Canvas(name, tech.layers)
    first, last = tech.draw_resistor(canvas, kind, width, length, segments)

    # Write one resistor per segment, every body on the substrate
    model = tech.resistors[kind]["model"]
    nodes = series_nodes(segments)
    lines = [f"XR{index + 1} {nodes[index]} {nodes[index + 1]} {RAIL} {model} w={number(width)} l={number(length)}"
             for index in range(segments)]
    pins = {"a": ("met1", first), "b": ("met1", last)}
    return KitCell(name, canvas.cell, tech.layers, ["a", "b", RAIL], pins, lines, kind=kind)
