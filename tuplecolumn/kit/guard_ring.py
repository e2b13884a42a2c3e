"""Guard rings, alone or around another cell."""

from ..layout import Canvas, grow, snap
from ..spice import number
from ..technology import given
from .cell import KitCell
from .checks import cell_name, size

RAIL = {"p": "vss", "n": "vdd"}
RING_FOR = {"nfet": "p", "pfet": "n", "xhigh_po": "p", "pw2nd": "p"}
MARGIN = 0.4          # clear space between the guarded cell and the ring
WIDTH = 0.34


def ring_name(kind, box, width):
    size = "x".join(number(value).replace(".", "p") for value in (box[2] - box[0], box[3] - box[1]))
    return f"ring_{kind}_{size}_w{number(width).replace('.', 'p')}"


def validate(box, kind, width, tech):
    """Box, kind and width; anything else raises ValueError naming the parameter."""
    if not isinstance(box, (tuple, list)) or len(box) != 4:
        raise ValueError(f"box must be four numbers (x0, y0, x1, y1) in um, not {box!r} (ring.box)")
    for value in box:
        size("ring", "box", value)
    size("ring", "width", width)
    x0, y0, x1, y1 = box
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"the ring's inner box {tuple(box)} is empty or inverted: it needs x0 < x1 and y0 < y1 "
                         f"(ring.box)")
    if not isinstance(kind, str) or kind not in RAIL:
        raise ValueError(f"ring kind {kind!r} is unknown: 'p' (p+ in the substrate) or 'n' (n+ in an n-well) "
                         f"(ring.kind)")
    grid = tech.rules["grid"]
    for name, value in [("box corner", value) for value in box] + [("width", width)]:
        if abs(round(value / grid) * grid - value) > 1e-9:
            raise ValueError(f"ring {name} {value} um is off the {grid} um grid ({tech.grid_rule})")


def guard_ring(box, kind="p", width=WIDTH, tech=None, name=None):
    """A closed tap ring around `box`, contacted to a met1 strap that is its one port."""
    tech = given("ring", tech)
    validate(box, kind, width, tech)
    cell_name("ring", name)
    box = tuple(box)
    tech.validate_ring(kind, box, width)
    name = name or ring_name(kind, box, width)
    canvas = Canvas(name, tech.layers)
    outer = tech.draw_ring(canvas, kind, box, width)
    rail = RAIL[kind]
    pin = (box[0] - width, box[1] - width, box[2] + width, box[1])
    return KitCell(name, canvas.cell, tech.layers, [rail], {rail: ("met1", pin)}, outer=outer)


def guarded(inner, name, width=WIDTH, tech=None):
    """`inner` inside a guard ring of the kind its devices need, its rails joined to the ring."""
    tech = given("ring", tech)
    if not isinstance(inner, KitCell) or inner.kind not in RING_FOR:
        kinds = sorted(RING_FOR)
        held = f"{inner.name}, which holds none" if isinstance(inner, KitCell) else repr(inner)
        raise ValueError(f"a guard ring goes around a kit cell that holds {', '.join(kinds[:-1])} or {kinds[-1]} "
                         f"devices, not {held} (ring.inner)")
    if name is None:
        raise ValueError("a guarded cell needs a name of its own, not None (ring.name)")
    cell_name("ring", name)
    kind = RING_FOR[inner.kind]
    rail = RAIL[kind]
    box = tuple(snap(value) for value in grow(inner.box, MARGIN))
    ring = guard_ring(box, kind, width, tech)
    canvas = Canvas(name, tech.layers)
    canvas.place(inner.body)
    canvas.place(ring.body)

    # Rail buses run out onto the ring's strap
    for x0, y0, x1, y1 in inner.rails:
        canvas.rect("met1", box[0] - width, y0, box[2] + width, y1)

    pins = {port: pin for port, pin in inner.pins.items() if port != rail}
    pins[rail] = ring.pins[rail]
    line = f"X1 {' '.join(inner.ports)} {inner.name}"
    return KitCell(name, canvas.cell, tech.layers, list(inner.ports), pins, [line], children=[inner],
                   kind=inner.kind)
