"""Parameters of pairs and rings"""

import pytest

from tuplecolumn.kit import guard_ring, matched_pair


def pair(**change):
    values = dict(kind="nfet", width=2.0, length=1.0, fingers=4, dummies=1, pattern="ABBA", common_source=True)
    values.update(change)
    return matched_pair(**values)


@pytest.mark.parametrize("change, rule", [
    (dict(width=0.415), "difftap.2"),
    (dict(length=0.145), "poly.1a"),
    (dict(fingers=0), "pair.fingers"),
    (dict(fingers=5), "pair.abba"),
    (dict(fingers=3), "pair.abba"),
    (dict(fingers=2), "pair.abba"),
    (dict(pattern="ABAB", fingers=3), "pair.abab"),
    (dict(dummies=-1), "pair.dummies"),
    (dict(width=2.001), "x.1b"),
])
def test_illegal_pair_names_its_rule(change, rule):
    with pytest.raises(ValueError, match=rule.replace(".", r"\.")):
        pair(**change)


@pytest.mark.parametrize("change", [
    dict(width=0.42), dict(length=0.15), dict(fingers=4), dict(fingers=8),
    dict(pattern="ABAB", fingers=1), dict(pattern="ABAB", fingers=2), dict(dummies=0),
])
def test_pair_at_its_limit_is_drawn(change):
    assert pair(**change).cell.polygons


def test_unknown_kind_is_refused():
    with pytest.raises(ValueError, match="nokit"):
        pair(kind="nokit")


def test_ring_around_an_empty_box_is_refused():
    with pytest.raises(ValueError, match="empty"):
        guard_ring((1.0, 1.0, 1.0, 3.0))


@pytest.mark.parametrize("box, width, passes", [
    ((0, 0, 0.27, 2.0), 0.34, True),
    ((0, 0, 0.265, 2.0), 0.34, False),
    ((0, 0, 2.0, 2.0), 0.29, True),
    ((0, 0, 2.0, 2.0), 0.285, False),
])
def test_ring_limits(box, width, passes):
    if passes:
        assert guard_ring(box, "p", width).cell.polygons
    else:
        with pytest.raises(ValueError, match=r"difftap\.3|licon\.5c"):
            guard_ring(box, "p", width)


def test_unknown_ring_kind_is_refused():
    with pytest.raises(ValueError, match="nokit"):
        guard_ring((0, 0, 2, 2), "nokit")
