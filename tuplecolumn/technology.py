"""The technology object that primitives draw with."""

from dataclasses import dataclass
from typing import Callable


@dataclass(frozen=True)
class Metal:
    """A routing metal as the primitives see it, with the rule IDs of its limits."""
    name: str
    width: str               # least width
    space: str               # least spacing
    wide_space: str          # spacing to metal wider than `wide`
    area: str                # least area
    wide: float = 3.0        # um
    landing: float = 0.0     # least width of a strip that holds cuts to the metal above
    landing_rule: str = ""   # the enclosure that sets `landing`


@dataclass(frozen=True)
class Technology:
    name: str
    layers: dict
    rules: dict
    devices: dict
    draw_row: Callable
    draw_ring: Callable
    validate_device: Callable
    validate_ring: Callable
    via_array: Callable = None
    via_stack: Callable = None
    via_cut: Callable = None
    metals: tuple = None     # routing metals, bottom first
    grid_rule: str = None    # rule ID of the manufacturing grid
    mim: dict = None
    draw_mim: Callable = None
    validate_mim: Callable = None
    resistors: dict = None   # poly resistor kinds, each with its model
    draw_resistor: Callable = None
    validate_resistor: Callable = None
    diodes: dict = None      # diode kinds, each with its model
    draw_diode: Callable = None
    validate_diode: Callable = None


_registered = []


def register_default(tech):
    """Make `tech` the technology a primitive draws in when it is given none."""
    _registered[:] = [tech]


def default():
    """The registered default technology; the package registers SKY130 when it is imported."""
    if not _registered:
        raise ValueError("no default technology is registered: pass tech= or import tuplecolumn (tech.default)")
    return _registered[0]


def given(primitive, tech):
    """`tech`, or the default when it is None; anything but a Technology raises ValueError naming the parameter."""
    if tech is None:
        return default()
    if not isinstance(tech, Technology):
        raise ValueError(f"tech must be a Technology, not {tech!r} ({primitive}.tech)")
    return tech
