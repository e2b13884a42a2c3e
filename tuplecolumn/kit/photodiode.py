"""Photodiode of n+ diffusion in the substrate."""

from ..layout import Canvas
from ..spice import number
from ..technology import given
from .cell import KitCell
from .checks import size

RAIL = "vss"
KIND = "pw2nd"


def validate(width, length, kind=KIND, tech=None):
    tech = given("diode", tech)
    offered = tech.diodes or {}
    if not isinstance(kind, str) or kind not in offered:
        raise ValueError(f"diode kind {kind!r} is unknown: {tech.name} offers "
                         f"{', '.join(sorted(offered)) or 'none'} (diode.kind)")
    size("diode", "width", width)
    size("diode", "length", length)
    tech.validate_diode(kind, width, length)


def diode_name(width, length, kind=KIND):
    return f"diode_{kind}_w{number(width)}_l{number(length)}".replace(".", "p")


def exact(value):
    """A value in um or um2 with every digit that a 0.005 um grid gives."""
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return text if text not in ("", "-0") else "0"


def photodiode(width=5.0, length=5.0, tech=None, kind=KIND):
    """One diode of `width` by `length` um, its cathode on a met1 pin.

    The anode is the substrate around the diffusion, so `vss` has a pin only inside a
    guard ring (see guarded()). The subcircuit gives the area in um2 and the perimeter in
    um, as Magic extracts them.
    """
    tech = given("diode", tech)
    validate(width, length, kind, tech)
    name = diode_name(width, length, kind)
    canvas = Canvas(name, tech.layers)
    strap = tech.draw_diode(canvas, kind, width, length)

    # Write the diode anode first
    model = tech.diodes[kind]["model"]
    line = f"XD {RAIL} cathode {model} area={exact(width * length)} perim={exact(2 * (width + length))}"
    return KitCell(name, canvas.cell, tech.layers, ["cathode", RAIL], {"cathode": ("met1", strap)}, [line],
                   kind=kind)
