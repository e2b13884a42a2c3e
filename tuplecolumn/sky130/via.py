"""Contact and via columns from li1 up to met2."""

from ..layout import cut_positions, snap_up
from .rules import RULES as R

METALS = ["li1", "met1", "met2"]
WIDTH = {"li1": R["li.1"], "met1": 0.26, "met2": 0.26}
AREA = {"li1": R["li.6"], "met1": R["m1.6"], "met2": R["m2.6"]}

# Cut between a metal and the next: layer, size, spacing, and the enclosure along the column
# by the lower and by the upper metal
CUTS = {
    "li1": ("mcon", R["ct.1"], R["ct.2"], 0, R["m1.5"]),
    "met1": ("via", R["via.1a"], R["via.2"], R["via.5a"], R["m2.5"]),
}


def column(canvas, x, y0, y1, bottom="li1", top="met2"):
    """A vertical strap on every metal from `bottom` to `top`, centred on x, with cuts between.

    The bottom metal spans [y0, y1]; each metal above reaches past its cuts by the enclosure
    its rules ask along the strap. Returns the span of the top metal.
    """
    first, last = METALS.index(bottom), METALS.index(top)
    if first >= last:
        raise ValueError(f"a via column needs a metal above {bottom}, not {top}")
    span = (y0, y1)
    canvas.rect(bottom, x - WIDTH[bottom] / 2, y0, x + WIDTH[bottom] / 2, y1)
    for lower, upper in zip(METALS[first:last], METALS[first + 1:last + 1]):
        cut, size, space, margin, along = CUTS[lower]
        positions = cut_positions(*span, size, space, margin)
        if not positions:
            raise ValueError(f"no {cut} fits between {span[0]} and {span[1]} um on {lower}")
        for position in positions:
            canvas.rect(cut, x - size / 2, position, x + size / 2, position + size)
        span = (min(span[0], positions[0] - along), max(span[1], positions[-1] + size + along))
        span = _long_enough(span, upper, upper != top)
        canvas.rect(upper, x - WIDTH[upper] / 2, span[0], x + WIDTH[upper] / 2, span[1])
    return span


def _long_enough(span, metal, carries_via):
    """Stretch a strap about its middle to its least area, and to hold a via above it."""
    least = AREA[metal] / WIDTH[metal] + 0.01
    if carries_via:
        least = max(least, R["via.1a"] + 2 * R["via.5a"])
    short = least - (span[1] - span[0])
    if short <= 0:
        return span
    half = snap_up(short / 2)
    return (span[0] - half, span[1] + half)
