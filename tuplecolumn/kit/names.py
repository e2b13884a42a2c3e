"""Primitives rebuilt from their cell names."""

import re

from .capacitor_array import capacitor_array
from .device import mos_device
from .guard_ring import guard_ring, guarded
from .mim_capacitor import mim_capacitor
from .mirror import cascode_mirror
from .pair import matched_pair
from .photodiode import photodiode
from .reference import CELLS
from .resistor import poly_resistor

SIZE = r"(\d+(?:p\d+)?)"
COUNT = r"(\d+)"
KIND = r"([a-z0-9]+)"
GUARDED = "guarded_"


def guarded_name(inner):
    """Name of a primitive inside a guard ring of the default width."""
    return GUARDED + inner.name


def _size(text):
    return float(text.replace("p", "."))


def _device(match, tech):
    kind, width, length, fingers, dummies = match.groups()
    return mos_device(kind, _size(width), _size(length), int(fingers), int(dummies), tech)


def _pair(match, tech):
    kind, width, length, fingers, dummies, pattern, source = match.groups()
    return matched_pair(kind, _size(width), _size(length), int(fingers), int(dummies), pattern.upper(),
                        source == "cs", tech)


def _mirror(match, tech):
    kind, *sizes, ratio, style, dummies = match.groups()
    mirror = (_size(sizes[0]), _size(sizes[1]), int(sizes[2]))
    cascode = (_size(sizes[3]), _size(sizes[4]), int(sizes[5]))
    return cascode_mirror(kind, mirror, cascode, int(ratio), style, int(dummies), tech)


def _ring(match, tech):
    kind, box_width, box_height, width = match.groups()
    return guard_ring((0, 0, _size(box_width), _size(box_height)), kind, _size(width), tech)


def _resistor(match, tech):
    kind, width, length, segments = match.groups()
    return poly_resistor(_size(width), _size(length), int(segments), tech, kind)


def _split(text, names):
    """`text` as a run of the lower-case `names`, or None when it is none."""
    if not text:
        return []
    for name in names:
        if text.startswith(name.lower()):
            rest = _split(text[len(name):], names)
            if rest is not None:
                return [name] + rest
    return None


def _array(match, tech):
    unit, counts, columns, dummy_ring, side, leaving, shielded = match.groups()
    groups = {group.upper(): int(count) for group, count in re.findall(r"([a-z]+)(\d+)", counts)}
    side_strip = None if side == "units" else _size(side[1:])
    down = ()
    if leaving is not None:
        down = _split(leaving, list(groups))
        if down is None:
            raise ValueError(f"the groups below, {leaving!r}, are no run of the groups "
                             f"{', '.join(name.lower() for name in groups)} (array.down)")
    return capacitor_array(_size(unit), groups, int(columns), int(dummy_ring), side_strip, tech, down=tuple(down),
                           shields=shielded is not None)


def _diode(match, tech):
    kind, width, length = match.groups()
    return photodiode(_size(width), _size(length), tech, kind)


def _mim(match, tech):
    width, length = match.groups()
    return mim_capacitor(_size(width), _size(length), tech)


# One pattern for each primitive's name function
PARSERS = (
    (re.compile(rf"mos_{KIND}_w{SIZE}_l{SIZE}_f{COUNT}_d{COUNT}"), _device),
    (re.compile(rf"pair_{KIND}_w{SIZE}_l{SIZE}_f{COUNT}_d{COUNT}_([a-z]+)_(cs|ss)"), _pair),
    (re.compile(rf"mirror_{KIND}_w{SIZE}_l{SIZE}_f{COUNT}_cw{SIZE}_l{SIZE}_f{COUNT}_r{COUNT}_([a-z]+)_d{COUNT}"),
     _mirror),
    (re.compile(rf"ring_{KIND}_{SIZE}x{SIZE}_w{SIZE}"), _ring),
    (re.compile(rf"cap_array_u{SIZE}_((?:[a-z]+\d+)+)_c{COUNT}_r{COUNT}_(units|s\d+(?:p\d+)?)(?:_d([a-z]+))?(_sh)?"),
     _array),
    (re.compile(rf"res_([a-z][a-z0-9_]*?)_w{SIZE}_l{SIZE}_s{COUNT}"), _resistor),
    (re.compile(rf"diode_{KIND}_w{SIZE}_l{SIZE}"), _diode),
    (re.compile(rf"mim_w{SIZE}_l{SIZE}"), _mim),
)


def _primitive(name, tech):
    """The primitive that `name` stands for, or None when no pattern matches."""
    for pattern, rebuild in PARSERS:
        match = pattern.fullmatch(name)
        if match:
            cell = rebuild(match, tech)

            # Another spelling of the same sizes would name a subcircuit that nothing defines
            if cell.name != name:
                raise ValueError(f"the cell name {name!r} is not written as the kit writes it: {cell.name!r}")
            return cell
    return None


def from_name(name, tech=None):
    """The KitCell that `name` stands for: a primitive's own name, a guarded one, or a reference cell.

    Reference cells are drawn in the default technology whatever `tech` is.
    """
    if not isinstance(name, str):
        raise ValueError(f"a cell name must be a string, not {name!r}")

    # Guarded primitive
    if name.startswith(GUARDED):
        inner = _primitive(name[len(GUARDED):], tech)
        if inner is None or not inner.kind:
            raise ValueError(f"cannot parse the cell name {name!r}: {GUARDED} must be followed by the name "
                             f"of a primitive that holds devices")
        return guarded(inner, name, tech=tech)

    cell = _primitive(name, tech)
    if cell is not None:
        return cell
    if name in CELLS:
        return CELLS[name]()
    raise ValueError(f"cannot parse the cell name {name!r}: it is no primitive's name (mos_, pair_, mirror_, "
                     f"ring_, cap_array_, res_, diode_, mim_ or {GUARDED}) and no reference cell")
