"""The kit's primitives."""

from .capacitor_array import capacitor_array, check_centroid, place_units
from .guard_ring import guard_ring, guarded
from .pair import matched_pair

__all__ = ["capacitor_array", "check_centroid", "guard_ring", "guarded", "matched_pair", "place_units"]
