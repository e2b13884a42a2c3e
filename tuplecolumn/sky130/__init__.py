"""SKY130: layers, rule table and device drawing."""

from ..technology import Metal, Technology, register_default
from . import diode, mim, mos, res, tap, via
from .rules import DEVICES, LAYERS, METAL_RULES, RULES, WIDE


def _metal(name, rules):
    landing, rule = via.landing(name) if name in via.ARRAYS else (0.0, "")
    return Metal(name, *rules, wide=WIDE, landing=landing, landing_rule=rule)


# Routing metals, bottom first; the rule table has no cut above met4
METALS = tuple(_metal(name, rules) for name, rules in METAL_RULES.items())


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
    via_cut=via.cut,
    metals=METALS,
    grid_rule="x.1b",
    mim=mim.MIM,
    draw_mim=mim.draw,
    validate_mim=mim.validate,
    resistors=res.RESISTORS,
    draw_resistor=res.draw,
    validate_resistor=res.validate,
    diodes=diode.DIODES,
    draw_diode=diode.draw,
    validate_diode=diode.validate,
)

register_default(TECH)
