"""SKY130: layers, rule table and device drawing."""

from ..technology import Technology
from . import mim, mos, tap, via
from .rules import DEVICES, LAYERS, RULES

TECH = Technology(
    name="sky130",
    layers=LAYERS,
    rules=RULES,
    devices=DEVICES,
    draw_row=mos.draw_row,
    draw_ring=tap.draw_ring,
    validate_device=mos.validate,
    validate_ring=tap.validate,
    via_array=via.array,
    via_stack=via.stack,
    mim=mim.MIM,
    draw_mim=mim.draw,
    validate_mim=mim.validate,
)
