"""Tap rings of p+ in the substrate and n+ in an n-well."""

from ..kit.checks import LARGEST_SIZE
from ..layout import cut_positions, snap
from .rules import RULES as R

LICON = R["licon.1"]
IMPLANT = 0.13
KINDS = {"p": ("psdm", None), "n": ("nsdm", "nwell")}
LEAST_WIDTH = snap(LICON + 2 * R["licon.5c"])


def validate(kind, box, width):
    if not isinstance(kind, str) or kind not in KINDS:
        raise ValueError(f"ring kind {kind!r} is unknown: 'p' (p+ in the substrate) or 'n' (n+ in an n-well) "
                         f"(ring.kind)")
    x0, y0, x1, y1 = box
    if x1 - x0 <= 0 or y1 - y0 <= 0:
        raise ValueError(f"the ring's inner box {box} is empty or inverted (ring.box)")
    if min(x1 - x0, y1 - y0) < R["difftap.3"] - 1e-9:
        raise ValueError(f"the ring's inner box must be at least {R['difftap.3']} um across (difftap.3)")
    if max(x1 - x0, y1 - y0) > LARGEST_SIZE + 1e-9:
        raise ValueError(f"the ring's inner box {box} is more than {LARGEST_SIZE:g} um across, the size of a die (ring.box)")
    if width < LEAST_WIDTH - 1e-9:
        raise ValueError(f"ring width {width} um is below {LEAST_WIDTH} um, a licon with its enclosure (licon.5c)")


def _sides(box, width):
    """Bottom, top, left and right pieces of a ring around `box`."""
    x0, y0, x1, y1 = box
    return [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
            (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]


def draw_ring(canvas, kind, box, width):
    """Draw a closed, contacted tap ring whose hole is `box`; return its outer box."""
    validate(kind, box, width)
    implant, well = KINDS[kind]
    x0, y0, x1, y1 = box
    for piece in _sides(box, width):
        for layer in ("tap", "li1", "met1"):
            canvas.rect(layer, *piece)

    # Contacts along each side, clear of the corners
    inset = (width - LICON) / 2
    for horizontal, piece in zip((True, True, False, False), _sides(box, width)):
        if horizontal:
            along = (piece[0], piece[2])
            margin = R["licon.7"]
        else:
            along = (y0 - inset, y1 + inset)
            margin = R["licon.2"]
        for cut, size, space, edge in (("licon", LICON, R["licon.2"], margin), ("mcon", R["ct.1"], R["ct.2"], 0.19)):
            for position in cut_positions(*along, size, space, edge if horizontal else space):
                if horizontal:
                    canvas.rect(cut, position, piece[1] + inset, position + size, piece[1] + inset + size)
                else:
                    canvas.rect(cut, piece[0] + inset, position, piece[0] + inset + size, position + size)

    # Implant ring, filled where its hole would be narrower than the implant spacing
    hole = (x0 + IMPLANT, y0 + IMPLANT, x1 - IMPLANT, y1 - IMPLANT)
    if min(hole[2] - hole[0], hole[3] - hole[1]) < R["nsd.1"]:
        canvas.rect(implant, x0 - width - IMPLANT, y0 - width - IMPLANT, x1 + width + IMPLANT, y1 + width + IMPLANT)
    else:
        for piece in _sides(hole, width + 2 * IMPLANT):
            canvas.rect(implant, *piece)
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    if well:
        margin = R["difftap.10"]
        outer = (outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin)
        canvas.rect(well, *outer)
    return outer
