"""The kit's primitives."""

from .capacitor_array import capacitor_array, check_centroid, place_units
from .device import mos_device
from .guard_ring import guard_ring, guarded
from .mim_capacitor import mim_capacitor
from .mirror import cascode_mirror
from .pair import matched_pair
from .photodiode import photodiode
from .resistor import poly_resistor
from .shielded_bus import shielded_bus

__all__ = ["capacitor_array", "cascode_mirror", "check_centroid", "guard_ring", "guarded", "matched_pair",
           "mim_capacitor", "mos_device", "photodiode", "place_units", "poly_resistor", "shielded_bus"]
