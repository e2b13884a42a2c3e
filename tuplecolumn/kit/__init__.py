"""The kit's primitives."""

from .guard_ring import guard_ring, guarded
from .pair import matched_pair

__all__ = ["guard_ring", "guarded", "matched_pair"]
