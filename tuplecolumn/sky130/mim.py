"""MIM units of cap_mim_m3_1."""

import math

from ..kit.checks import LARGEST_SIZE
from ..layout import snap
from . import via
from .rules import RULES as R

ENCLOSURE = R["capm.3"]
CUT_MARGIN = via.ARRAYS["met3"][3]          # met4 and met3 enclosure kept around a via3 array
TAB_WIDTH = snap(R["via2.1a"] + 2 * R["m3.4"])
TAB = snap(R["capm.8"] + R["via2.1a"] + R["via2.5"])
LINE_WIDTH = snap(R["via2.1a"] + 2 * R["via2.4"])

# Array geometry in um. A capm of another bottom plate must sit `space` away (capm.2b between
# the plates, plus the plate's enclosure on both sides); across a row edge that holds a tab,
# the tab's met3 must keep capm.11 from the capm beyond it.
MIM = {
    "model": "sky130_fd_pr__cap_mim_m3_1",
    "plate": "met3",
    "top": "met4",
    "under": "met2",
    "enclosure": ENCLOSURE,
    "space": snap(R["capm.2b"] + 2 * ENCLOSURE),
    "row_space": snap(TAB + R["capm.11"]),
    "tab": TAB,
    "tab_width": TAB_WIDTH,
    "line_width": LINE_WIDTH,
    "line_pitch": snap(LINE_WIDTH + R["m2.2"]),
    "inset": snap(R["capm.4"] - CUT_MARGIN),
    "tie": snap(R["capm.4"] + R["via3.1"] + CUT_MARGIN),
    "lane_least": snap(R["via3.1"] + 2 * CUT_MARGIN),
    "route_width": R["m4.1"],
    "route_space": R["m4.2"],
    "wide_space": R["m4.5ab"],
    "landing_top": snap(R["capm.8"] - R["via2.4a"]),     # top of a tab's met2 landing, below the capm
    "lead": snap(R["via2.1a"] + 2 * R["via2.5"]),        # met3 beside a lone capm, room for a via2
}


TAGS = {"unit side": "array.unit", "side strip": "array.strip", "width": "mim.width", "length": "mim.length"}


def validate(side, what="unit side"):
    """A capm side: a number in um, at least capm.1 wide, within a die and on the grid."""
    if isinstance(side, bool) or not isinstance(side, (int, float)) or not math.isfinite(side):
        raise ValueError(f"the {what} must be a number in um, not {side!r} (capm.1)")
    if side < R["capm.1"] - 1e-9:
        raise ValueError(f"the {what} of {side} um is below the capm width of {R['capm.1']} um (capm.1)")
    if side > LARGEST_SIZE + 1e-9:
        raise ValueError(f"the {what} of {side} um is wider than the {LARGEST_SIZE:g} um of a die "
                         f"({TAGS.get(what, 'array.unit')})")
    if abs(snap(side) - side) > 1e-9:
        raise ValueError(f"the {what} of {side} um is off the {R['grid']} um grid (x.1b)")


def draw(canvas, box, contacts=(), tab=None):
    """One capm over its met3 bottom plate; returns the plate.

    `contacts` are boxes where via3 cuts join the top plate to met4; each is clipped to the
    capm less capm.4. `tab` is the centre of a met3 tab below the plate that carries a via2 cut
    down to met2, or a sequence of such centres; via2 may not touch the capm, so the cut sits in the tab.
    """
    x0, y0, x1, y1 = box
    canvas.rect("capm", *box)
    plate = canvas.rect("met3", x0 - ENCLOSURE, y0 - ENCLOSURE, x1 + ENCLOSURE, y1 + ENCLOSURE)
    inset = MIM["inset"]

    # Top-plate cuts, clear of the capm edge by capm.4
    for left, bottom, right, top in contacts:
        cuts = (max(left, x0 + inset), max(bottom, y0 + inset), min(right, x1 - inset), min(top, y1 - inset))
        canvas.rect("met4", *cuts)
        via.array(canvas, cuts, "met3")

    # Bottom-plate tabs with their via2 and met2 landings
    tabs = [] if tab is None else list(tab) if isinstance(tab, (tuple, list)) else [tab]
    half, size = TAB_WIDTH / 2, R["via2.1a"]
    for tab in tabs:
        canvas.rect("met3", tab - half, y0 - TAB, tab + half, y0)
        top = y0 - R["capm.8"]
        canvas.rect("via2", tab - size / 2, top - size, tab + size / 2, top)
        canvas.rect("met2", tab - LINE_WIDTH / 2, top - size - R["via2.4a"], tab + LINE_WIDTH / 2, top + R["via2.4a"])
    return plate
