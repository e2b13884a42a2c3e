"""Parameter checks shared by the primitives."""

import math

from ..technology import given

LARGEST_SIZE = 10000.0      # um, a die
LARGEST_COUNT = 1000        # fingers, dummies, segments, signals, ratio


def size(primitive, name, value):
    """A finite number of um within a die; anything else raises ValueError naming the parameter."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a number in um, not {value!r} ({primitive}.{name})")
    if abs(value) > LARGEST_SIZE + 1e-9:
        raise ValueError(f"{name} {value} um lies beyond the {LARGEST_SIZE:g} um of a die ({primitive}.{name})")
    return value


def whole(primitive, name, value, least):
    """A whole number from `least` to the largest count; anything else raises ValueError naming the parameter."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} must be a whole number, not {value!r} ({primitive}.{name})")
    if value < least:
        raise ValueError(f"{name} must be at least {least}, not {value} ({primitive}.{name})")
    if value > LARGEST_COUNT:
        raise ValueError(f"{name} must be at most {LARGEST_COUNT}, not {value} ({primitive}.{name})")
    return value


def flag(primitive, name, value):
    """True or False; anything else raises ValueError naming the parameter."""
    if not isinstance(value, bool):
        raise ValueError(f"{name} must be True or False, not {value!r} ({primitive}.{name})")
    return value


def kind(primitive, value, tech):
    """A device kind the technology offers; anything else raises ValueError naming the parameter."""
    tech = given(primitive, tech)
    if not isinstance(value, str) or value not in tech.devices:
        raise ValueError(f"device kind {value!r} is unknown: the kit offers {', '.join(sorted(tech.devices))} "
                         f"({primitive}.kind)")
    return value


def device_sizes(primitive, name, value):
    """(width, length, fingers) of one device as a tuple or list; anything else raises ValueError naming it."""
    if not isinstance(value, (tuple, list)) or len(value) != 3:
        raise ValueError(f"{name} must be three values (width in um, length in um, fingers), not {value!r} "
                         f"({primitive}.{name})")
    width, length, fingers = value
    size(primitive, f"{name} width", width)
    size(primitive, f"{name} length", length)
    whole(primitive, f"{name} fingers", fingers, 1)
    return width, length, fingers


def cell_name(primitive, value):
    """A name for the cell and its subcircuit, or None for the primitive's own; anything else raises ValueError."""
    spaced = isinstance(value, str) and any(character.isspace() for character in value)
    if value is not None and (not isinstance(value, str) or not value or spaced):
        raise ValueError(f"a cell name must be a string without spaces, not {value!r} ({primitive}.name)")
    return value
