"""Single MIM capacitor."""

from ..layout import Canvas, snap
from ..spice import number
from ..technology import given
from .cell import KitCell
from .checks import cell_name, size


def validate(width, length, tech=None):
    tech = given("mim", tech)
    if not tech.mim or not tech.draw_mim:
        raise ValueError(f"{tech.name} offers no MIM capacitor (mim.tech)")
    size("mim", "width", width)
    size("mim", "length", length)
    tech.validate_mim(width, "width")
    tech.validate_mim(length, "length")


def mim_name(width, length):
    return f"mim_w{number(width)}_l{number(length)}".replace(".", "p")


def mim_capacitor(width=10.0, length=10.0, tech=None, name=None):
    """One capm of `width` along x by `length` along y, top plate on met4 and bottom plate on met3.

    The top plate's met4 covers the capm less its cut margin. The bottom plate's met3 runs on
    past the capm's right edge as a lead that holds the `bottom` pin and room for a via2.
    """
    tech = given("mim", tech)
    validate(width, length, tech)
    cell_name("mim", name)
    name = name or mim_name(width, length)
    mim = tech.mim
    canvas = Canvas(name, tech.layers)
    inset = mim["inset"]
    box = (0.0, 0.0, width, length)
    contact = (inset, inset, snap(width - inset), snap(length - inset))
    plate = tech.draw_mim(canvas, box, [contact])

    # Lead the bottom plate out beside the capm
    lead = (plate[2], plate[1], snap(plate[2] + mim["lead"]), plate[3])
    canvas.rect(mim["plate"], *lead)

    # Write the top plate first
    line = f"XC top bottom {mim['model']} W={number(width)} L={number(length)}"
    pins = {"top": (mim["top"], contact), "bottom": (mim["plate"], lead)}
    return KitCell(name, canvas.cell, tech.layers, ["top", "bottom"], pins, [line])
