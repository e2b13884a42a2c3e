"""Reference instances and the other sizes that are signed off."""

from .capacitor_array import capacitor_array
from .guard_ring import guard_ring, guarded
from .pair import matched_pair

# Reference parameters; the datasheet compares against these over time
PAIR_REF = dict(kind="nfet", width=2.0, length=1.0, fingers=4, dummies=1, pattern="ABBA", common_source=True)
CAP_ARRAY_REF = dict(unit=8.0, groups={"A": 4, "B": 4, "C": 2, "D": 2}, columns=2, dummy_ring=1, side_strip=1.5)


def _cells():
    return {
        "pair_ref": lambda: guarded(matched_pair(**PAIR_REF), "pair_ref"),
        "pair_nfet_short": lambda: guarded(matched_pair("nfet", 0.42, 0.15, 1, 1, "ABAB", True), "pair_nfet_short"),
        "pair_nfet_min": lambda: guarded(matched_pair("nfet", 0.42, 0.15, 4, 1, "ABBA", True), "pair_nfet_min"),
        "pair_pfet_long": lambda: guarded(matched_pair("pfet", 1.0, 2.0, 4, 1, "ABBA", True), "pair_pfet_long"),
        "pair_pfet_abab": lambda: guarded(matched_pair("pfet", 2.0, 0.15, 2, 1, "ABAB", False), "pair_pfet_abab"),
        "pair_nfet_wide": lambda: guarded(matched_pair("nfet", 4.0, 0.5, 8, 2, "ABBA", False), "pair_nfet_wide"),
        "ring_p": lambda: _ring("ring_p", "p"),
        "ring_n": lambda: _ring("ring_n", "n"),
        "cap_array_ref": lambda: capacitor_array(**CAP_ARRAY_REF, name="cap_array_ref"),
        "cap_array_small": lambda: capacitor_array(4.0, {"A": 4, "B": 2}, 2, 1, 1.0, name="cap_array_small"),
        "cap_array_units": lambda: capacitor_array(8.0, {"A": 4, "B": 4, "C": 2, "D": 2}, 2, 1, None,
                                                   name="cap_array_units"),
        "cap_array_odd": lambda: capacitor_array(6.0, {"A": 3, "B": 2, "C": 1}, 1, 2, 1.5, name="cap_array_odd"),
    }


def _ring(name, kind):
    return guard_ring((0, 0, 3.0, 2.0), kind, name=name)


CELLS = _cells()


def build(name):
    if name not in CELLS:
        raise KeyError(f"no reference cell is named {name!r}; known: {', '.join(sorted(CELLS))}")
    return CELLS[name]()
