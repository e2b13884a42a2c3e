"""The technology object that primitives draw with."""

from dataclasses import dataclass
from typing import Callable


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
    mim: dict = None
    draw_mim: Callable = None
    validate_mim: Callable = None


def default():
    """SKY130, the technology a primitive draws in when it is given none."""
    from .sky130 import TECH
    return TECH
