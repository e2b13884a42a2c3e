"""Matched pair with dummies."""

from ..layout import Canvas, Gate, Island
from ..spice import mos, number
from ..technology import given
from .cell import KitCell
from .checks import flag, kind as check_kind, size, whole
from .dummies import OTHER, dummy_gates, dummy_lines

PATTERNS = ("ABBA", "ABAB")
SIDE = {"a": "top", "b": "bottom"}


def validate(kind, width, length, fingers, dummies, pattern, tech=None, common_source=True):
    tech = given("pair", tech)
    check_kind("pair", kind, tech)
    size("pair", "width", width)
    size("pair", "length", length)
    whole("pair", "fingers", fingers, 1)
    whole("pair", "dummies", dummies, 0)
    flag("pair", "common_source", common_source)
    tech.validate_device(kind, width, length)
    if pattern not in PATTERNS:
        raise ValueError(f"pattern {pattern!r} is unknown: ABBA or ABAB (pair.pattern)")
    if pattern == "ABBA" and fingers % 4:
        raise ValueError(f"ABBA is drawn in two-finger units and needs a multiple of 4 fingers a side "
                         f"for a common centroid, not {fingers} (pair.abba)")
    if pattern == "ABAB" and fingers > 1 and fingers % 2:
        raise ValueError(f"ABAB is drawn in two-finger units and needs 1 or an even number of fingers a side, "
                         f"not {fingers} (pair.abab)")


def pair_name(kind, width, length, fingers, dummies, pattern, common_source):
    dimensions = f"w{number(width)}_l{number(length)}".replace(".", "p")
    source = "cs" if common_source else "ss"
    return f"pair_{kind}_{dimensions}_f{fingers}_d{dummies}_{pattern.lower()}_{source}"


def _units(fingers, pattern):
    """Devices of the drawing units, left to right, with fingers per unit."""
    if fingers == 1:
        return ["a", "b"], 1
    if pattern == "ABBA":
        return ["abba"[index % 4] for index in range(fingers)], 2
    return ["ab"[index % 2] for index in range(fingers)], 2


def _islands(units, size, source, rail, dummies):
    """Islands of strips and gates.

    With a common source, neighbouring units share their source strip. With separate sources,
    every unit is parted from the next, even one of its own device, by `dummies` dummy fingers
    on each side of a rail strip, so that every unit has the same dummies beside it. With no
    dummies they are parted by a gap in the diffusion.
    """
    islands = []
    for device in units:
        drain = "d1" if device == "a" else "d2"
        gate = Gate("g1" if device == "a" else "g2", SIDE[device])
        if size == 1:
            strips = [drain, source[device]] if device == "a" else [source[device], drain]
        else:
            strips = [source[device], drain, source[device]]
        if islands and islands[-1].strips[-1] == strips[0] and source["a"] == source["b"]:
            islands[-1].strips += strips[1:]
            islands[-1].gates += [gate] * size
        elif islands and dummies:
            island = islands[-1]
            before = dummy_gates(rail, dummies, OTHER[island.gates[-1].side], "right")
            after = dummy_gates(rail, dummies, OTHER[gate.side], "left")[::-1]
            island.strips += [rail] * (2 * dummies - 1) + strips
            island.gates += before + after + [gate] * size
        else:
            islands.append(Island(list(strips), [gate] * size))

    # Dummies at both ends. The two ends are contacted on opposite sides, so that the ties
    # load the top and the bottom buses alike.
    first, last = islands[0], islands[-1]
    left = dummy_gates(rail, dummies, OTHER[first.gates[0].side], "left")
    right = dummy_gates(rail, dummies, first.gates[0].side, "right")
    first.strips[:0] = [rail] * dummies
    first.gates[:0] = left[::-1]
    last.strips += [rail] * dummies
    last.gates += right
    return islands


def matched_pair(kind="nfet", width=2.0, length=1.0, fingers=4, dummies=1, pattern="ABBA",
                 common_source=True, tech=None):
    """Two matched devices A and B, interdigitated in a row with dummies at both ends."""
    tech = given("pair", tech)
    validate(kind, width, length, fingers, dummies, pattern, tech, common_source)
    name = pair_name(kind, width, length, fingers, dummies, pattern, common_source)
    rail = tech.devices[kind]["rail"]
    source = {"a": "s", "b": "s"} if common_source else {"a": "s1", "b": "s2"}
    units, size = _units(fingers, pattern)
    islands = _islands(units, size, source, rail, dummies)

    # Buses mirror about the row: A's drain above, B's below
    sources = ["s"] if common_source else ["s1", "s2"]
    rails = [rail] if dummies else []
    buses = {"top": ["d1", *sources, *rails], "bottom": ["d2", *sources[::-1], *rails]}
    canvas = Canvas(name, tech.layers)
    row = tech.draw_row(canvas, kind, width, length, islands, buses)

    ports = ["d1", "d2", "g1", "g2", *sources, rail]
    pins = {"d1": row.buses[("top", "d1")], "d2": row.buses[("bottom", "d2")],
            "g1": row.buses[("top", "g1")], "g2": row.buses[("bottom", "g2")]}
    for net in sources:
        pins[net] = row.buses[("top", net)]
    if dummies:
        pins[rail] = row.buses[("top", rail)]

    # Subcircuit: the two devices, then each dummy between its strips
    model = tech.devices[kind]["model"]
    lines = [mos("A", "d1", "g1", source["a"], rail, model, width, length, fingers),
             mos("B", "d2", "g2", source["b"], rail, model, width, length, fingers)]
    lines += dummy_lines(islands, rail, model, width, length)[0]
    return KitCell(name, canvas.cell, tech.layers, ports, {port: ("met1", box) for port, box in pins.items()}, lines,
                   rails=[row.buses[(side, rail)] for side in ("top", "bottom") if dummies], kind=kind, rows=[row])
