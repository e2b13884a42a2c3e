"""The kit's primitives."""

from .guard_ring import guard_ring, guarded
from .mirror import cascode_mirror
from .pair import matched_pair
from .shielded_bus import shielded_bus

__all__ = ["cascode_mirror", "guard_ring", "guarded", "matched_pair", "shielded_bus"]
