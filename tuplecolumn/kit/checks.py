"""Parameter checks shared by the primitives."""

import math


def size(primitive, name, value):
    """A finite number of um; anything else raises ValueError naming the parameter."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a number in um, not {value!r} ({primitive}.{name})")
    return value


def whole(primitive, name, value, least):
    """A whole number of at least `least`; anything else raises ValueError naming the parameter."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} must be a whole number, not {value!r} ({primitive}.{name})")
    if value < least:
        raise ValueError(f"{name} must be at least {least}, not {value} ({primitive}.{name})")
    return value


def kind(primitive, value, tech):
    """A device kind the technology offers; anything else raises ValueError naming the parameter."""
    if not isinstance(value, str) or value not in tech.devices:
        raise ValueError(f"device kind {value!r} is unknown: the kit offers {', '.join(sorted(tech.devices))} "
                         f"({primitive}.kind)")
    return value
