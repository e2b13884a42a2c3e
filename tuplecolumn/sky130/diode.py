"""Diodes of n+ diffusion in the substrate."""

from ..layout import cut_positions, grow, snap
from . import via
from .rules import RULES as R

# Diode kinds, by the names the primitives accept. Magic's device generator draws
# diode_pw2nd_05v5 no smaller than 0.45 um a side, well above the diff width of difftap.1.
DIODES = {
    "pw2nd": {"model": "sky130_fd_pr__diode_pw2nd_05v5", "least": 0.45, "implant": "nsdm",
              "marker": "areaid.diode"},
}

LICON = R["licon.1"]
EDGE = R["licon.5c"]
STRAP = snap(LICON + 2 * EDGE)


def validate(kind, width, length, rules=R):
    if not isinstance(kind, str) or kind not in DIODES:
        raise ValueError(f"diode kind {kind!r} is unknown: the kit offers {', '.join(sorted(DIODES))} (diode.kind)")
    least = DIODES[kind]["least"]
    for name, value in (("width", width), ("length", length)):
        if value < least - 1e-9:
            raise ValueError(f"{name} {value} um is below the least diode side of {least} um (diode.{name})")
        if abs(snap(value) - value) > 1e-9:
            raise ValueError(f"{name} {value} um is off the {rules['grid']} um grid (x.1b)")


def draw(canvas, kind, width, length):
    """Draw one diode of `width` by `length` with its lower left corner at the origin.

    The cathode is contacted by one row of licons along the bottom edge, under a li1 and
    met1 strap whose met1 box is returned. The anode is the substrate around the diffusion.
    """
    validate(kind, width, length)
    diode = DIODES[kind]
    body = (0.0, 0.0, width, length)
    canvas.rect("diff", *body)
    canvas.rect(diode["marker"], *body)
    canvas.rect(diode["implant"], *grow(body, R["nsd.5a"]))

    # Contact the cathode along the bottom edge
    columns = cut_positions(0.0, width, LICON, R["licon.2"], EDGE)
    for x in columns:
        canvas.rect("licon", x, EDGE, x + LICON, EDGE + LICON)

    # Strap the contacts on li1 and met1
    strap = (snap(columns[0] - R["li.5"]), 0.0, snap(columns[-1] + LICON + R["li.5"]), STRAP)
    canvas.rect("li1", *strap)
    canvas.rect("met1", *strap)
    via.array(canvas, strap, "li1")
    return strap
