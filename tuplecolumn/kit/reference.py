"""Reference instances and the other sizes that are signed off."""

from .guard_ring import guard_ring, guarded
from .mirror import cascode_mirror
from .pair import matched_pair
from .shielded_bus import shielded_bus

# Reference parameters; the datasheet compares against these over time
PAIR_REF = dict(kind="nfet", width=2.0, length=1.0, fingers=4, dummies=1, pattern="ABBA", common_source=True)
MIRROR_REF = dict(kind="nfet", mirror=(4.0, 12.0, 4), cascode=(4.0, 1.0, 2), ratio=1, style="self", dummies=1)
BUS_REF = dict(signals=4, length=200.0, layer="met3", width=0.3, space=0.3, shield=0.38)


def _cells():
    return {
        "pair_ref": lambda: guarded(matched_pair(**PAIR_REF), "pair_ref"),
        "pair_nfet_short": lambda: guarded(matched_pair("nfet", 0.42, 0.15, 1, 1, "ABAB", True), "pair_nfet_short"),
        "pair_nfet_min": lambda: guarded(matched_pair("nfet", 0.42, 0.15, 4, 1, "ABBA", True), "pair_nfet_min"),
        "pair_pfet_long": lambda: guarded(matched_pair("pfet", 1.0, 2.0, 4, 1, "ABBA", True), "pair_pfet_long"),
        "pair_pfet_abab": lambda: guarded(matched_pair("pfet", 2.0, 0.15, 2, 1, "ABAB", False), "pair_pfet_abab"),
        "pair_nfet_wide": lambda: guarded(matched_pair("nfet", 4.0, 0.5, 8, 2, "ABBA", False), "pair_nfet_wide"),
        "mirror_ref": lambda: guarded(cascode_mirror(**MIRROR_REF), "mirror_ref"),
        "mirror_pfet_wide": lambda: guarded(cascode_mirror("pfet", (2.0, 2.0, 2), (2.0, 0.5, 2), 2, "wide"),
                                            "mirror_pfet_wide"),
        "mirror_nfet_ratio3": lambda: guarded(cascode_mirror("nfet", (1.0, 4.0, 2), (1.0, 0.5, 1), 3, "self", 2),
                                              "mirror_nfet_ratio3"),
        "mirror_nfet_short": lambda: guarded(cascode_mirror("nfet", (0.42, 0.5, 1), (0.42, 0.15, 1), 1, "wide", 0),
                                             "mirror_nfet_short"),
        "ring_p": lambda: _ring("ring_p", "p"),
        "ring_n": lambda: _ring("ring_n", "n"),
        "bus_ref": lambda: shielded_bus(**BUS_REF, name="bus_ref"),
        "bus_single": lambda: shielded_bus(1, 20.0, "met3", name="bus_single"),
        "bus_eight": lambda: shielded_bus(8, 50.0, "met3", name="bus_eight"),
        "bus_met2": lambda: shielded_bus(4, 50.0, "met2", name="bus_met2"),
        "bus_wide": lambda: shielded_bus(2, 30.0, "met3", 1.0, 0.8, 1.0, name="bus_wide"),
        "bus_broad": lambda: shielded_bus(2, 20.0, "met3", 3.5, 0.4, 0.38, name="bus_broad"),
        "bus_short": lambda: shielded_bus(2, 1.0, "met3", name="bus_short"),
    }


def _ring(name, kind):
    return guard_ring((0, 0, 3.0, 2.0), kind, name=name)


CELLS = _cells()


def build(name):
    if name not in CELLS:
        raise KeyError(f"no reference cell is named {name!r}; known: {', '.join(sorted(CELLS))}")
    return CELLS[name]()
