"""Poly resistors of res_xhigh_po."""

from ..layout import cut_positions, grow, snap, snap_down, snap_up
from . import via
from .rules import RULES as R

# Resistor kinds, by the names the primitives accept
RESISTORS = {
    "xhigh_po": {"model": "sky130_fd_pr__res_xhigh_po", "widths": (0.35, 0.69, 1.41, 2.85, 5.73),
                 "least_length": 0.5, "marker": "urpm", "implant": "psdm"},
}

SLOT_WIDTH = R["licon.1b"]
SLOT_LENGTH = R["licon.1c"]
SLOT_SPACE = R["licon.2c"]
SLOT_EDGE = R["licon.8a"]

# Poly past the body at each end. Magic asks 2.16 um of its xpc past the resistor (licon.1c + li.5),
# measured from 0.08 um inside the 66/13 edge, so this head keeps 0.08 um to spare.
HEAD = snap(SLOT_LENGTH + 2 * R["li.5"])

# Heads of neighbouring bodies keep licon.2c between their slots
GAP = snap(SLOT_SPACE - 2 * SLOT_EDGE)

# Implant and marker past the poly. The implant is as wide as Magic writes it. The marker is
# wider than rpm.3 asks, so that a p+ tap ring 0.4 um outside it, whose implant reaches 0.13 um
# inside the tap, keeps nsd.1 between the two implants.
IMPLANT = 0.11
MARKER = 0.22


def validate(kind, width, length, rules=R):
    if not isinstance(kind, str) or kind not in RESISTORS:
        raise ValueError(f"resistor kind {kind!r} is unknown: the kit offers {', '.join(sorted(RESISTORS))} "
                         f"(resistor.kind)")
    resistor = RESISTORS[kind]
    if not any(abs(width - allowed) < 1e-9 for allowed in resistor["widths"]):
        widths = [f"{allowed:g}" for allowed in resistor["widths"]]
        raise ValueError(f"width {width} um is none of the fixed widths of res_{kind}: {', '.join(widths[:-1])} "
                         f"or {widths[-1]} um (resistor.width)")
    if length < resistor["least_length"] - 1e-9:
        raise ValueError(f"length {length} um is below the least body length of {resistor['least_length']} um "
                         f"(resistor.length)")
    if abs(snap(length) - length) > 1e-9:
        raise ValueError(f"length {length} um is off the {rules['grid']} um grid (x.1b)")


def _widened(box, least):
    """`box` grown about its centre to at least `least` in each direction."""
    x0, y0, x1, y1 = box
    if x1 - x0 < least:
        middle = (x0 + x1) / 2
        x0, x1 = snap_down(middle - least / 2), snap_up(middle + least / 2)
    if y1 - y0 < least:
        middle = (y0 + y1) / 2
        y0, y1 = snap_down(middle - least / 2), snap_up(middle + least / 2)
    return (x0, y0, x1, y1)


def _strap(canvas, box):
    """li1 and met1 over a head or two, joined by mcon."""
    canvas.rect("li1", *box)
    canvas.rect("met1", *box)
    via.array(canvas, box, "li1")
    return box


def draw(canvas, kind, width, length, segments):
    """Draw `segments` bodies side by side in series; return the met1 boxes of the first and last end.

    Every body runs up from y = 0 to `length`. The chain starts at the bottom head of the left
    body, and each body is joined to the next at the top after an even body and at the bottom
    after an odd one.
    """
    validate(kind, width, length)
    resistor = RESISTORS[kind]
    lefts = [snap(index * (width + GAP)) for index in range(segments)]
    spans = {"bottom": (-HEAD, R["li.5"]), "top": (snap(length - R["li.5"]), snap(length + HEAD))}

    # Draw the bodies, heads and contact slots
    for left in lefts:
        canvas.rect("poly", left, -HEAD, left + width, length + HEAD)
        canvas.rect("polyres", left, 0, left + width, length)
        for x in cut_positions(left, left + width, SLOT_WIDTH, SLOT_SPACE, SLOT_EDGE):
            canvas.rect("licon", x, -SLOT_LENGTH, x + SLOT_WIDTH, 0)
            canvas.rect("licon", x, length, x + SLOT_WIDTH, length + SLOT_LENGTH)

    # Join neighbours, then strap the two free ends
    for index in range(segments - 1):
        low, high = spans["top" if index % 2 == 0 else "bottom"]
        _strap(canvas, (lefts[index], low, lefts[index + 1] + width, high))
    low, high = spans["bottom"]
    first = _strap(canvas, (lefts[0], low, lefts[0] + width, high))
    low, high = spans["top" if segments % 2 else "bottom"]
    last = _strap(canvas, (lefts[-1], low, lefts[-1] + width, high))

    # Cover every body with nitride cut, marker and implant
    bodies = (lefts[0], -HEAD, lefts[-1] + width, length + HEAD)
    canvas.rect("npc", *grow(bodies, R["licon.15"]))
    canvas.rect(resistor["marker"], *_widened(grow(bodies, MARKER), R["urpm.1a"]))
    canvas.rect(resistor["implant"], *grow(bodies, IMPLANT))
    return first, last
