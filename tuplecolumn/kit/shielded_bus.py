"""Shielded bus."""

import math

from ..layout import Canvas, snap
from ..spice import number
from ..technology import given
from .cell import KitCell
from .checks import cell_name, size, whole

RAIL = "vss"


def _metals(layer, tech):
    """The bus metal with the metals below and above it."""
    names = [metal.name for metal in tech.metals or ()]
    if layer not in names:
        raise ValueError(f"layer {layer!r} is not a routing metal of {tech.name}: {', '.join(names)} (bus.layer)")
    index = names.index(layer)
    if index == 0 or index == len(names) - 1:
        raise ValueError(f"{layer} has no metal {'below' if index == 0 else 'above'} it for a plane (bus.layer)")
    return tech.metals[index - 1], tech.metals[index], tech.metals[index + 1]


def _real(name, value):
    size("bus", name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, not {value} um (bus.{name})")
    return float(value)


def _at_least(name, value, least, rule):
    if value < least - 1e-9:
        raise ValueError(f"{name} {number(value)} um is below the {number(least)} um the rules allow ({rule})")


def validate(signals, length, layer="met3", width=None, space=None, shield=None, tech=None):
    """The bus's sizes with every default filled in; an illegal one raises ValueError naming its rule."""
    tech = given("bus", tech)
    whole("bus", "signals", signals, 1)
    below, metal, above = _metals(layer, tech)
    rules = tech.rules

    # Fill in the least the rules allow
    width = rules[metal.width] if width is None else width
    space = rules[metal.space] if space is None else space
    landing = max(below, metal, key=lambda one: one.landing)
    shield = landing.landing if shield is None else shield
    sizes = {name: _real(name, value) for name, value in
             (("length", length), ("width", width), ("space", space), ("shield", shield))}

    # Check the grid first, so that the messages below quote sizes that can be drawn
    grid = rules["grid"]
    for name, value in sizes.items():
        if abs(round(value / grid) * grid - value) > 1e-9:
            raise ValueError(f"{name} {value} um is off the {grid} um grid ({tech.grid_rule})")

    # Check widths, spacings and the area a line needs
    _at_least("width", sizes["width"], rules[metal.width], metal.width)
    _at_least("shield", sizes["shield"], rules[metal.width], metal.width)
    _at_least("shield", sizes["shield"], landing.landing, landing.landing_rule)
    _at_least("space", sizes["space"], rules[metal.space], metal.space)
    if max(sizes["width"], sizes["shield"]) > metal.wide + 1e-9:
        _at_least(f"space beside a line wider than {number(metal.wide)} um", sizes["space"], rules[metal.wide_space], metal.wide_space)
    narrow = min(sizes["width"], sizes["shield"])
    _at_least("length", sizes["length"], math.ceil(rules[metal.area] / narrow / grid - 1e-6) * grid, metal.area)
    _at_least("length", sizes["length"], landing.landing, landing.landing_rule)
    return signals, below, metal, above, sizes


def bus_name(signals, layer, sizes):
    text = "_".join(f"{key}{number(sizes[name])}" for key, name in
                    (("l", "length"), ("w", "width"), ("s", "space"), ("h", "shield")))
    return f"bus_{layer}_n{signals}_{text}".replace(".", "p")


def shielded_bus(signals, length, layer="met3", width=None, space=None, shield=None, tech=None, name=None):
    """Signal lines in grounded channels: shield lines between and beside them on `layer`, planes on
    the metals below and above, and the shields joined to both planes by cut arrays along their length.

    `width` is a signal line's width, `space` the gap between a signal and each of its shields and
    `shield` a shield's width; each defaults to the least the rules allow. The lines run along x
    from 0 to `length`, signal b0 lowest. A block joins a line by continuing it on `layer` past
    either end, which `ends` gives, because the planes leave no room for a cut inside the bus.
    Metal of a block on the plane metals keeps the spacing to wide metal from the planes.
    """
    tech = given("bus", tech)
    signals, below, metal, above, sizes = validate(signals, length, layer, width, space, shield, tech)
    cell_name("bus", name)
    length, width, space, shield = (sizes[key] for key in ("length", "width", "space", "shield"))
    name = name or bus_name(signals, layer, sizes)
    canvas = Canvas(name, tech.layers)

    # Stack shields and signals across the bus, shield first and last
    shields, lines, y = [], [], 0.0
    for _ in range(signals):
        shields.append((0.0, y, length, snap(y + shield)))
        y = snap(y + shield + space)
        lines.append((0.0, y, length, snap(y + width)))
        y = snap(y + width + space)
    shields.append((0.0, y, length, snap(y + shield)))
    height = snap(y + shield)

    # Cover the bus with planes
    canvas.rect(below.name, 0.0, 0.0, length, height)
    canvas.rect(above.name, 0.0, 0.0, length, height)

    # Join each shield to both planes along its length
    for box in shields:
        canvas.rect(layer, *box)
        tech.via_array(canvas, box, below.name)
        tech.via_array(canvas, box, layer)

    # Draw the signal lines, open at both ends
    for box in lines:
        canvas.rect(layer, *box)

    # Label a square of each line at x = 0, and vss on the first shield
    ports = [f"b{index}" for index in range(signals)] + [RAIL]
    pins, ends = {}, {}
    for port, (x0, y0, x1, y1) in zip(ports, lines):
        piece = min(length, width)
        pins[port] = (layer, (x0, y0, x0 + piece, y1))
        ends[port] = [(layer, (x0, y0, x0 + piece, y1)), (layer, (x1 - piece, y0, x1, y1))]
    x0, y0, x1, y1 = shields[0]
    pins[RAIL] = (layer, (x0, y0, x0 + min(length, shield), y1))
    return KitCell(name, canvas.cell, tech.layers, ports, pins, ends=ends)
