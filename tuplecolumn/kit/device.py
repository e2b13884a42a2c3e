"""Single MOS device."""

from ..layout import Canvas, Gate, Island
from ..spice import mos, number
from ..technology import given
from .cell import KitCell
from .checks import kind as check_kind, size, whole
from .dummies import dummy_gates, dummy_lines

GATE_SIDE = "top"
DUMMY_SIDE = "bottom"


def validate(kind, width, length, fingers, dummies, tech=None):
    tech = given("device", tech)
    check_kind("device", kind, tech)
    size("device", "width", width)
    size("device", "length", length)
    whole("device", "fingers", fingers, 1)
    whole("device", "dummies", dummies, 0)
    tech.validate_device(kind, width, length)


def device_name(kind, width, length, fingers, dummies):
    size = f"w{number(width)}_l{number(length)}".replace(".", "p")
    return f"mos_{kind}_{size}_f{fingers}_d{dummies}"


def device_islands(fingers, dummies, rail):
    """One island of strips s d s d ..., with tied dummies at both ends.

    The dummy next to the device is contacted on the side away from its gate bar at both ends,
    so that a short gate's widened contact pad never faces a dummy's pad.
    """
    strips = ["s" if index % 2 == 0 else "d" for index in range(fingers + 1)]
    gates = [Gate("g", GATE_SIDE)] * fingers
    left = dummy_gates(rail, dummies, DUMMY_SIDE, "left")[::-1]
    right = dummy_gates(rail, dummies, DUMMY_SIDE, "right")
    return [Island([rail] * dummies + strips + [rail] * dummies, left + gates + right)]


def mos_device(kind="nfet", width=2.0, length=1.0, fingers=1, dummies=1, tech=None):
    """One device of `fingers` fingers in a row, with `dummies` tied dummy fingers at each end."""
    tech = given("device", tech)
    validate(kind, width, length, fingers, dummies, tech)
    name = device_name(kind, width, length, fingers, dummies)
    rail = tech.devices[kind]["rail"]
    islands = device_islands(fingers, dummies, rail)

    # Gate and drain above the row, source and rail below
    buses = {"top": ["d"], "bottom": ["s", rail]}
    canvas = Canvas(name, tech.layers)
    row = tech.draw_row(canvas, kind, width, length, islands, buses)

    ports = ["d", "g", "s", rail]
    pins = {"d": row.buses[("top", "d")], "g": row.gates[GATE_SIDE], "s": row.buses[("bottom", "s")],
            rail: row.buses[("bottom", rail)]}

    # Subcircuit: the device, then each dummy between its strip and the rail
    model = tech.devices[kind]["model"]
    lines = [mos("M", "d", "g", "s", rail, model, width, length, fingers)]
    lines += dummy_lines(islands, rail, model, width, length)[0]
    return KitCell(name, canvas.cell, tech.layers, ports, {port: ("met1", box) for port, box in pins.items()},
                   lines, rails=[row.buses[("bottom", rail)]], kind=kind, rows=[row])
