"""Contact and via columns from li1 up to met2, and via arrays up to met4."""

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


# Cuts of the upper metals: layer, size, spacing, and the larger of the lower and upper
# metal's enclosures, which an array keeps on every side
ARRAYS = {
    "li1": ("mcon", R["ct.1"], R["ct.2"], R["m1.5"]),
    "met1": ("via", R["via.1a"], R["via.2"], max(R["via.5a"], R["m2.5"])),
    "met2": ("via2", R["via2.1a"], R["via2.2"], max(R["via2.4a"], R["via2.5"])),
    "met3": ("via3", R["via3.1"], R["via3.2"], max(R["via3.5"], R["m4.3"])),
}
STACK = ["li1", "met1", "met2", "met3", "met4"]

# Rule IDs of the enclosures in ARRAYS, lower metal's first
ENCLOSURES = {
    "li1": ("m1.5",),
    "met1": ("via.5a", "m2.5"),
    "met2": ("via2.4a", "via2.5"),
    "met3": ("via3.5", "m4.3"),
}


def array(canvas, box, lower):
    """Fill `box` with cuts from `lower` to the metal above; both metals must cover the box."""
    cut, size, space, margin = ARRAYS[lower]
    x0, y0, x1, y1 = box
    columns = cut_positions(x0, x1, size, space, margin)
    rows = cut_positions(y0, y1, size, space, margin)
    if not columns or not rows:
        raise ValueError(f"no {cut} fits in {box} with {margin} um of enclosure (via.array)")
    return [canvas.rect(cut, x, y, x + size, y + size) for x in columns for y in rows]


def cut(canvas, x, y, lower):
    """One cut from `lower` to the metal above, centred on (x, y); returns its size and enclosure."""
    layer, size, _, margin = ARRAYS[lower]
    canvas.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    return size, margin


def landing(lower):
    """Least width of a strip that holds cuts from `lower` to the metal above, and the rule that sets it."""
    cut, size, space, margin = ARRAYS[lower]
    rule = max(ENCLOSURES[lower], key=lambda name: R[name])
    return snap_up(size + 2 * margin), rule


def stack(canvas, box, bottom, top):
    """`box` on every metal from `bottom` to `top`, joined by cut arrays."""
    first, last = STACK.index(bottom), STACK.index(top)
    if first >= last:
        raise ValueError(f"a via stack needs a metal above {bottom}, not {top} (via.stack)")
    for metal in STACK[first:last + 1]:
        canvas.rect(metal, *box)
    for metal in STACK[first:last]:
        array(canvas, box, metal)


def column(canvas, x, y0, y1, bottom="li1", top="met2"):
    """A vertical strap on every metal from `bottom` to `top`, centred on x, with cuts between.

    The bottom metal spans [y0, y1]; each metal above reaches past its cuts by the enclosure
    its rules ask along the strap. Returns the span of the top metal.
    """
    first, last = METALS.index(bottom), METALS.index(top)
    if first >= last:
        raise ValueError(f"a via column needs a metal above {bottom}, not {top} (via.column)")
    span = (y0, y1)
    canvas.rect(bottom, x - WIDTH[bottom] / 2, y0, x + WIDTH[bottom] / 2, y1)
    for lower, upper in zip(METALS[first:last], METALS[first + 1:last + 1]):
        cut, size, space, margin, along = CUTS[lower]
        positions = cut_positions(*span, size, space, margin)
        if not positions:
            raise ValueError(f"no {cut} fits between {span[0]} and {span[1]} um on {lower} (via.column)")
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
