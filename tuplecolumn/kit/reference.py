"""Reference instances and the other sizes that are signed off."""

import math

import gdstk

from ..layout import Canvas, snap
from ..technology import default
from .capacitor_array import capacitor_array
from .cell import KitCell
from .device import mos_device
from .guard_ring import guard_ring, guarded
from .mim_capacitor import mim_capacitor
from .mirror import cascode_mirror
from .pair import matched_pair
from .photodiode import photodiode
from .resistor import poly_resistor
from .shielded_bus import shielded_bus

# Reference parameters; the datasheet compares against these over time
PAIR_REF = dict(kind="nfet", width=2.0, length=1.0, fingers=4, dummies=1, pattern="ABBA", common_source=True)
MIRROR_REF = dict(kind="nfet", mirror=(4.0, 12.0, 4), cascode=(4.0, 1.0, 2), ratio=1, style="self", dummies=1)
BUS_REF = dict(signals=4, length=200.0, layer="met3", width=0.3, space=0.3, shield=0.38)
CAP_ARRAY_REF = dict(unit=8.0, groups={"A": 4, "B": 4, "C": 2, "D": 2}, columns=2, dummy_ring=1, side_strip=1.5)
RES_REF = dict(width=2.85, length=16.5, segments=4)
CAP_ARRAY_SPLIT = dict(CAP_ARRAY_REF, down=("C", "D"))
CAP_ARRAY_SPLIT_SHIELDED = dict(CAP_ARRAY_SPLIT, shields=True)
PHOTODIODE_REF = dict(width=5.0, length=5.0)
MIM_REF = dict(width=10.0, length=10.0)

# The column's array sits 0.60 um to 0.68 um from the column's left edge at the 25 um pitch
COLUMN_PITCH = 25.0
COLUMN_MARGIN = 0.60
COLUMN_MIRRORED = (False, True, False, False)


def _cells():
    return {
        "pair_ref": lambda: guarded(matched_pair(**PAIR_REF), "pair_ref"),
        "pair_nfet_short": lambda: guarded(matched_pair("nfet", 0.42, 0.15, 1, 1, "ABAB", True), "pair_nfet_short"),
        "pair_nfet_min": lambda: guarded(matched_pair("nfet", 0.42, 0.15, 4, 1, "ABBA", True), "pair_nfet_min"),
        "pair_pfet_long": lambda: guarded(matched_pair("pfet", 1.0, 2.0, 4, 1, "ABBA", True), "pair_pfet_long"),
        "pair_pfet_abab": lambda: guarded(matched_pair("pfet", 2.0, 0.15, 2, 1, "ABAB", False), "pair_pfet_abab"),
        "pair_nfet_wide": lambda: guarded(matched_pair("nfet", 4.0, 0.5, 8, 2, "ABBA", False), "pair_nfet_wide"),
        "mos_nfet_min": lambda: guarded(mos_device("nfet", 0.42, 0.15, 1, 1), "mos_nfet_min"),
        "mos_nfet_tail": lambda: guarded(mos_device("nfet", 4.0, 1.0, 4, 1), "mos_nfet_tail"),
        "mos_pfet_long": lambda: guarded(mos_device("pfet", 2.0, 4.0, 2, 2), "mos_pfet_long"),
        "mos_pfet_wide": lambda: guarded(mos_device("pfet", 5.0, 0.5, 6, 0), "mos_pfet_wide"),
        "mirror_ref": lambda: guarded(cascode_mirror(**MIRROR_REF), "mirror_ref"),
        "mirror_pfet_wide": lambda: guarded(cascode_mirror("pfet", (2.0, 2.0, 2), (2.0, 0.5, 2), 2, "wide"),
                                            "mirror_pfet_wide"),
        "mirror_nfet_ratio3": lambda: guarded(cascode_mirror("nfet", (1.0, 4.0, 2), (1.0, 0.5, 1), 3, "self", 2),
                                              "mirror_nfet_ratio3"),
        "mirror_nfet_short": lambda: guarded(cascode_mirror("nfet", (0.42, 0.5, 1), (0.42, 0.15, 1), 1, "wide", 0),
                                             "mirror_nfet_short"),
        "pair_draw_a": lambda: guarded(matched_pair("nfet", 1.055, 0.255, 8, 2, "ABAB", True), "pair_draw_a"),
        "pair_draw_b": lambda: guarded(matched_pair("nfet", 3.065, 0.275, 12, 2, "ABBA", True), "pair_draw_b"),
        "ring_p": lambda: _ring("ring_p", "p"),
        "ring_n": lambda: _ring("ring_n", "n"),
        "bus_ref": lambda: shielded_bus(**BUS_REF, name="bus_ref"),
        "bus_single": lambda: shielded_bus(1, 20.0, "met3", name="bus_single"),
        "bus_eight": lambda: shielded_bus(8, 50.0, "met3", name="bus_eight"),
        "bus_met2": lambda: shielded_bus(4, 50.0, "met2", name="bus_met2"),
        "bus_wide": lambda: shielded_bus(2, 30.0, "met3", 1.0, 0.8, 1.0, name="bus_wide"),
        "bus_broad": lambda: shielded_bus(2, 20.0, "met3", 3.5, 0.4, 0.38, name="bus_broad"),
        "bus_short": lambda: shielded_bus(2, 1.0, "met3", name="bus_short"),
        "cap_array_ref": lambda: capacitor_array(**CAP_ARRAY_REF, name="cap_array_ref"),
        "cap_array_small": lambda: capacitor_array(4.0, {"A": 4, "B": 2}, 2, 1, 1.0, name="cap_array_small"),
        "cap_array_units": lambda: capacitor_array(8.0, {"A": 4, "B": 4, "C": 2, "D": 2}, 2, 1, None,
                                                   name="cap_array_units"),
        "cap_array_odd": lambda: capacitor_array(6.0, {"A": 3, "B": 2, "C": 1}, 1, 2, 1.5, name="cap_array_odd"),
        "cap_array_pitch": lambda: _pitch("cap_array_pitch"),
        "cap_array_split": lambda: capacitor_array(**CAP_ARRAY_SPLIT, name="cap_array_split"),
        "cap_array_split_pitch": lambda: _pitch("cap_array_split_pitch", CAP_ARRAY_SPLIT, "cap_array_split"),
        "cap_array_split_shielded": lambda: capacitor_array(**CAP_ARRAY_SPLIT_SHIELDED,
                                                            name="cap_array_split_shielded"),
        "cap_array_split_shielded_pitch": lambda: _pitch("cap_array_split_shielded_pitch", CAP_ARRAY_SPLIT_SHIELDED,
                                                         "cap_array_split_shielded"),
        "res_ref": lambda: guarded(poly_resistor(**RES_REF), "res_ref"),
        "res_short": lambda: guarded(poly_resistor(0.69, 1.0, 1), "res_short"),
        "res_narrow": lambda: guarded(poly_resistor(0.35, 8.0, 3), "res_narrow"),
        "res_medium": lambda: guarded(poly_resistor(1.41, 5.0, 2), "res_medium"),
        "res_wide": lambda: guarded(poly_resistor(5.73, 3.0, 2), "res_wide"),
        "photodiode_ref": lambda: guarded(photodiode(**PHOTODIODE_REF), "photodiode_ref"),
        "photodiode_small": lambda: guarded(photodiode(0.45, 0.45), "photodiode_small"),
        "photodiode_long": lambda: guarded(photodiode(1.0, 12.5), "photodiode_long"),
        "mim_ref": lambda: mim_capacitor(**MIM_REF, name="mim_ref"),
        "mim_small": lambda: mim_capacitor(2.5, 2.5, name="mim_small"),
        "mim_large": lambda: mim_capacitor(22.0, 22.0, name="mim_large"),
        "mim_narrow": lambda: mim_capacitor(1.0, 6.0, name="mim_narrow"),
    }


# Gate lengths of the short-gate sweep, including ones whose half length is off the grid
SWEEP_LENGTHS = (0.15, 0.18, 0.215, 0.255, 0.275, 0.35, 0.5)


def _sweep():
    """Devices and pairs of one and of several fingers at each length of the sweep."""
    cells = {}
    for length in SWEEP_LENGTHS:
        tag = f"l{length:g}".replace(".", "p")
        shapes = {
            f"len_nfet_f1_{tag}": lambda length=length: mos_device("nfet", 0.42, length, 1, 1),
            f"len_pfet_f1_{tag}": lambda length=length: mos_device("pfet", 0.55, length, 1, 1),
            f"len_nfet_f8_{tag}": lambda length=length: matched_pair("nfet", 1.0, length, 4, 2, "ABBA", False),
            f"len_pfet_f5_{tag}": lambda length=length: mos_device("pfet", 1.0, length, 5, 2),
        }
        for name, make in shapes.items():
            cells[name] = lambda name=name, make=make: guarded(make(), name)
    cells["len_mirror_l0p15"] = lambda: guarded(
        cascode_mirror("nfet", (0.42, 0.5, 2), (0.42, 0.15, 1), 2, "wide", 1), "len_mirror_l0p15")
    return cells


def _ring(name, kind):
    """A ring around one small device whose body it ties, so that LVS has a device to compare."""
    return guarded(mos_device("nfet" if kind == "p" else "pfet", 0.42, 0.15, 1, 0), name)


def _pitch(name, parameters=CAP_ARRAY_REF, inner="cap_array_ref"):
    """An array in four columns at the column pitch, the second one mirrored, for DRC between columns.

    Translated neighbours face each other's opposite sides, and the mirrored column faces its
    left neighbour with its right side and its right neighbour with its left side, so every
    pairing that a row of columns can hold is drawn once. The arrays' vss plates are joined.
    """
    tech = default()
    array = capacitor_array(**parameters, name=inner)
    left, _, right, _ = array.box
    canvas = Canvas(name, tech.layers)
    pins, lines, ports = {}, [], []
    vss = []
    for index, mirrored in enumerate(COLUMN_MIRRORED):
        edge = index * COLUMN_PITCH
        if mirrored:
            origin = snap(edge + COLUMN_PITCH - COLUMN_MARGIN + left)
            canvas.cell.add(gdstk.Reference(array.body, (origin, 0), rotation=math.pi, x_reflection=True))

            def place(box, origin=origin):
                return (snap(origin - box[2]), box[1], snap(origin - box[0]), box[3])
        else:
            origin = snap(edge + COLUMN_MARGIN - left)
            canvas.place(array.body, (origin, 0))

            def place(box, origin=origin):
                return (snap(box[0] + origin), box[1], snap(box[2] + origin), box[3])
        names = [f"{port}{index}" if port != "vss" else port for port in array.ports]
        for port, local in zip(array.ports, names):
            layer, box = array.pins[port]
            if port == "vss":
                vss.append(place(box))
            else:
                pins[local] = (layer, place(box))
        ports += [port for port in names if port != "vss"]
        lines.append(f"X{index} {' '.join(names)} {array.name}")

    # Join the vss plates across the gaps between columns
    bridge = (min(box[0] for box in vss), vss[0][1], max(box[2] for box in vss), vss[0][3])
    canvas.rect(tech.mim["top"], *bridge)
    pins["vss"] = (tech.mim["top"], vss[0])
    return KitCell(name, canvas.cell, tech.layers, ports + ["vss"], pins, lines, children=[array])


CELLS = {**_cells(), **_sweep()}


def build(name):
    if name not in CELLS:
        raise KeyError(f"no reference cell is named {name!r}; known: {', '.join(sorted(CELLS))}")
    return CELLS[name]()
