"""Geometry of pairs and rings"""

import klayout.db as db

from layout import load, region
from tuplecolumn.kit import guard_ring, guarded, matched_pair


def fingers_by_side(pair):
    """Gate centres of each finger, split by the side their poly leaves the diffusion."""
    layout, top = load(pair)
    diff, poly = region(layout, top, "diff"), region(layout, top, "poly")
    diff_box = diff.bbox()
    sides = {"top": [], "bottom": []}
    for gate in (poly & diff).each():
        touching = poly.interacting(db.Region(gate))
        box = touching.bbox()
        side = "top" if box.top - diff_box.top > diff_box.bottom - box.bottom else "bottom"
        sides[side].append(gate.bbox().center().x * layout.dbu)
    return sides, (diff_box.left + diff_box.right) / 2 * layout.dbu


def test_abba_halves_mirror_about_the_axis():
    sides, axis = fingers_by_side(matched_pair("nfet", 2.0, 1.0, 4, 1, "ABBA", True))
    every = sides["top"] + sides["bottom"]
    dummies = {min(every), max(every)}
    a = sorted(x for x in sides["top"] if x not in dummies)
    b = sorted(x for x in sides["bottom"] if x not in dummies)
    assert len(a) == len(b) == 4
    for half in (a, b):
        mirrored = sorted(2 * axis - x for x in half)
        assert all(abs(p - q) < 1e-3 for p, q in zip(half, mirrored))
    assert abs(sum(a) / 4 - sum(b) / 4) < 1e-3


def test_abab_is_not_a_common_centroid():
    sides, axis = fingers_by_side(matched_pair("nfet", 2.0, 1.0, 2, 0, "ABAB", True))
    a, b = sorted(sides["top"]), sorted(sides["bottom"])
    assert abs(sum(a) / len(a) - sum(b) / len(b)) > 0.1


def test_ring_is_one_closed_polygon_around_its_box():
    box = (0.0, 0.0, 3.0, 2.0)
    for kind in ("p", "n"):
        layout, top = load(guard_ring(box, kind))
        tap = region(layout, top, "tap")
        assert tap.count() == 1
        polygon = next(tap.each())
        assert polygon.holes() == 1
        hole = db.Polygon(list(polygon.each_point_hole(0))).bbox()
        inner = db.Box(*(round(value / layout.dbu) for value in box))
        assert hole.contains(inner.p1) and hole.contains(inner.p2)
        assert hole == inner


def test_guarded_pair_sits_inside_its_ring():
    cell = guarded(matched_pair("pfet", 1.0, 0.5, 2, 1, "ABAB", True), "guarded_test")
    layout, top = load(cell)
    tap = next(region(layout, top, "tap").each())
    hole = db.Polygon(list(tap.each_point_hole(0))).bbox()
    assert region(layout, top, "diff").bbox().inside(hole)
    assert tap.bbox().inside(region(layout, top, "nwell").bbox())


def test_dummy_ends_are_contacted_on_opposite_sides():
    sides, _ = fingers_by_side(matched_pair("nfet", 2.0, 1.0, 4, 1, "ABBA", True))
    every = sides["top"] + sides["bottom"]
    left, right = min(every), max(every)
    assert (left in sides["top"]) != (right in sides["top"])
