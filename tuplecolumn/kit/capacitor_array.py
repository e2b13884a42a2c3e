"""Common-centroid MIM capacitor array."""

import math
import re
from dataclasses import dataclass

from ..layout import Canvas, snap, snap_up
from ..spice import number
from ..technology import given
from .cell import KitCell
from .checks import LARGEST_COUNT, cell_name

STRIP_LIMIT = 1.5           # widest side strip: two arrays at a 25 um pitch keep capm.2b between them
COLUMN_LIMIT = 2            # the bottom-plate lines of two columns join past the array without crossing
LANE = 1.0                  # height of a row's top-plate lane
BOTTOM_BAR = 0.5            # width of a bottom-plate join above or below the array
BOTTOM_SPACE = 0.3
STUB = 1.0                  # reach of an unjoined bottom-plate line past the ring, which carries its pin
NAME = re.compile(r"^[A-Za-z][A-Za-z0-9]*$")


@dataclass
class Placement:
    """Grid places (column, row) of each group's units, row 0 at the bottom."""

    columns: int
    rows: int
    places: dict

    @property
    def centre(self):
        return ((self.columns - 1) / 2, (self.rows - 1) / 2)

    def owner(self):
        return {place: name for name, places in self.places.items() for place in places}

    def row_groups(self):
        """The group of each row, bottom to top, where every row holds one group."""
        owner = self.owner()
        groups = []
        for row in range(self.rows):
            names = {owner.get((column, row)) for column in range(self.columns)}
            if len(names) != 1 or None in names:
                raise ValueError(f"row {row} does not hold exactly one group (array.rows)")
            groups.append(names.pop())
        return groups


def check_groups(groups):
    """An ordered copy of `groups`, name -> unit count, or ValueError (array.groups)."""
    if groups is None or not hasattr(groups, "items"):
        raise ValueError(f"groups must be a mapping of group name to unit count, not {groups!r} (array.groups)")
    if not groups:
        raise ValueError("an array needs at least one group (array.groups)")
    checked, seen = {}, set()
    for name, count in groups.items():
        if not isinstance(name, str) or not NAME.match(name):
            raise ValueError(f"group name {name!r} must be a letter followed by letters or digits (array.groups)")
        if name.lower() in seen:
            raise ValueError(f"group name {name!r} is given twice, ports ignore case (array.groups)")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"group {name} needs a whole number of units, at least 1, not {count!r} (array.groups)")
        if count > LARGEST_COUNT:
            raise ValueError(f"group {name} may hold at most {LARGEST_COUNT} units, not {count} (array.groups)")
        seen.add(name.lower())
        checked[name] = count
    return checked


def _check_count(value, what, rule, least=1):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise ValueError(f"{what} must be a whole number of at least {least}, not {value!r} ({rule})")
    if value > LARGEST_COUNT:
        raise ValueError(f"{what} must be at most {LARGEST_COUNT}, not {value} ({rule})")


def place_units(groups, columns):
    """Common-centroid places of every group's units in a grid `columns` wide.

    Every row holds `columns` units of one group, so a group's count must be a multiple of
    `columns`. Rows r and R - 1 - r (R rows) mirror about the centre, and a group that takes
    both keeps its centroid there. Each group takes a band of such row pairs, outermost first,
    and the groups that also have one row left over take the innermost bands. The leftover
    rows go to the centre: the group with the fewest rows takes the middle row when R is odd,
    and the others share the row pairs nearest the middle, one row each.
    """
    groups = check_groups(groups)
    _check_count(columns, "columns", "array.columns")
    for name, count in groups.items():
        if count % columns:
            raise ValueError(f"group {name} has {count} units, which do not fill rows of {columns} "
                             f"(array.rows)")
    order = list(groups)
    rows = {name: count // columns for name, count in groups.items()}
    total = sum(rows.values())
    grid = [None] * total

    # Leftover rows at the centre, fewest-row groups nearest it
    singles = sorted((name for name in order if rows[name] % 2), key=lambda name: (rows[name], order.index(name)))
    if total % 2:
        grid[total // 2] = singles.pop(0)
    row = total // 2 - 1
    for lower, upper in zip(singles[::2], singles[1::2]):
        grid[row], grid[total - 1 - row] = lower, upper
        row -= 1

    # Bands of row pairs from the outside in
    row = 0
    banded = [name for name in order if not rows[name] % 2] + [name for name in order if rows[name] % 2]
    for name in banded:
        for _ in range(rows[name] // 2):
            grid[row] = grid[total - 1 - row] = name
            row += 1

    places = {name: [(column, index) for index, owner in enumerate(grid) if owner == name for column in range(columns)]
              for name in order}
    return Placement(columns, total, places)


def centroid_offsets(placement):
    """Distance of each group's centroid from the grid centre, in grid steps."""
    cx, cy = placement.centre
    offsets = {}
    for name, places in placement.places.items():
        if not places:
            raise ValueError(f"group {name} has no place (array.centroid)")
        x = sum(column for column, _ in places) / len(places)
        y = sum(row for _, row in places) / len(places)
        offsets[name] = math.hypot(x - cx, y - cy)
    return offsets


def check_centroid(placement, tolerance=1.0):
    """ValueError (array.centroid) unless every centroid is within `tolerance` grid steps of the centre."""
    taken = sorted(place for places in placement.places.values() for place in places)
    every = [(column, row) for column in range(placement.columns) for row in range(placement.rows)]
    if taken != every:
        raise ValueError("the placement does not fill its grid once (array.centroid)")
    far = {name: offset for name, offset in centroid_offsets(placement).items() if offset > tolerance + 1e-9}
    if far:
        listed = ", ".join(f"{name} {offset:.3f}" for name, offset in far.items())
        raise ValueError(f"centroids off the centre by more than {tolerance} grid steps: {listed} (array.centroid)")


def trunks(row_groups):
    """Position of each group's trunk on the left side, 0 nearest the array, for groups of several rows.

    A row's lane runs out to its group's trunk past the trunks inside it, so none of those may
    span that row; ValueError (array.routing) otherwise.
    """
    span = {}
    for row, name in enumerate(row_groups):
        low, high = span.get(name, (row, row))
        span[name] = (min(low, row), max(high, row))
    joined = sorted((name for name, (low, high) in span.items() if high > low),
                    key=lambda name: (span[name][1] - span[name][0], span[name][0]))
    position = {name: index for index, name in enumerate(joined)}
    for row, name in enumerate(row_groups):
        for inner in joined[:position.get(name, 0)]:
            if span[inner][0] <= row <= span[inner][1]:
                raise ValueError(f"the lane of {name} in row {row} would cross the trunk of {inner} (array.routing)")
    return position


def check_down(down, groups):
    """The groups of `down` in the order of `groups`, or ValueError (array.down)."""
    if isinstance(down, str) or not isinstance(down, (tuple, list)):
        raise ValueError(f"down must be a tuple of group names, not {down!r} (array.down)")
    seen = []
    for group in down:
        if not isinstance(group, str) or group not in groups:
            raise ValueError(f"{group!r} in down is none of the groups {', '.join(groups)} (array.down)")
        if group in seen:
            raise ValueError(f"group {group} is given twice in down (array.down)")
        seen.append(group)
    return tuple(name for name in groups if name in seen)


def check_shields(shields):
    """`shields`, or ValueError (array.shields) unless it is True or False."""
    if not isinstance(shields, bool):
        raise ValueError(f"shields must be True or False, not {shields!r} (array.shields)")
    return shields


def array_name(unit, groups, columns, dummy_ring, side_strip, down=(), shields=False):
    counts = "".join(f"{name.lower()}{count}" for name, count in groups.items())
    side = f"s{number(side_strip)}" if side_strip is not None else "units"
    leaving = f"_d{''.join(name.lower() for name in groups if name in down)}" if down else ""
    shielded = "_sh" if shields else ""
    return f"cap_array_u{number(unit)}_{counts}_c{columns}_r{dummy_ring}_{side}{leaving}{shielded}".replace(".", "p")


def _check_size(value, what, rule):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"the {what} must be a number in um, not {value!r} ({rule})")


def least_unit(tech):
    """Smallest unit whose side dummies hold a top-plate contact above and below their row's lane.

    The lane breaks the side shield, which keeps the wide-metal spacing from it, and each piece
    left over the dummy must hold a via3 array inside the capm.
    """
    mim = tech.mim
    return snap_up(LANE + 2 * (mim["wide_space"] + mim["inset"] + mim["lane_least"]))


def validate(unit, groups, columns, dummy_ring, side_strip, tech):
    """The checked group mapping, or ValueError naming the broken rule."""
    _check_size(unit, "unit side", "array.unit")
    tech.validate_mim(unit, "unit side")
    least = least_unit(tech)
    if side_strip is None and unit < least - 1e-9:
        raise ValueError(f"a unit of {number(unit)} um is below the {number(least)} um that leaves its side dummies "
                         f"room for a top-plate contact beside each row's lane, and a smaller unit needs a side "
                         f"strip (array.dummies)")
    groups = check_groups(groups)
    _check_count(columns, "columns", "array.columns")
    if columns > COLUMN_LIMIT:
        raise ValueError(f"the bottom-plate lines join at most {COLUMN_LIMIT} columns, not {columns} (array.columns)")
    _check_count(dummy_ring, "dummy_ring", "array.dummy_ring")
    if side_strip is not None:
        _check_size(side_strip, "side strip", "array.strip")
        tech.validate_mim(side_strip, "side strip")
        if side_strip > STRIP_LIMIT + 1e-9:
            raise ValueError(f"a side strip of {side_strip} um is wider than {STRIP_LIMIT} um (array.strip)")
    return groups


def _pieces(low, high, holes):
    """The parts of [low, high] outside the sorted `holes`."""
    pieces, start = [], low
    for hole_low, hole_high in holes:
        if hole_low > start:
            pieces.append((start, hole_low))
        start = max(start, hole_high)
    if high > start:
        pieces.append((start, high))
    return pieces


def _overlap(first, second):
    box = (max(first[0], second[0]), max(first[1], second[1]), min(first[2], second[2]), min(first[3], second[3]))
    return box if box[2] > box[0] and box[3] > box[1] else None


def capacitor_array(unit=8.0, groups=None, columns=2, dummy_ring=1, side_strip=None, tech=None, name=None,
                    down=(), shields=False):
    """MIM units in a common-centroid grid inside a ring of dummies, one capacitor per group.

    The bottom-plate lines of the groups in `down` leave below the array and those of the
    others above it. With `shields`, a vss line on met2 runs between every two neighbouring
    groups' lines and is tied to the bottom plates of the dummy row above the array.
    """
    tech = given("array", tech)
    groups = validate(unit, groups, columns, dummy_ring, side_strip, tech)
    down = check_down(down, groups)
    shields = check_shields(shields)
    cell_name("array", name)
    placement = place_units(groups, columns)
    check_centroid(placement)
    row_groups = placement.row_groups()
    position = trunks(row_groups)
    name = name or array_name(unit, groups, columns, dummy_ring, side_strip, down, shields)
    mim = tech.mim
    plate, top, under = mim["plate"], mim["top"], mim["under"]
    enclosure, space, inset, tie = mim["enclosure"], mim["space"], mim["inset"], mim["tie"]
    width, narrow, wide = mim["route_width"], mim["route_space"], mim["wide_space"]
    names = list(groups)
    count = len(names)
    canvas = Canvas(name, tech.layers)

    # Grid of capm boxes: active columns and rows, dummy rows below and above, sides
    pitch_x, pitch_y = snap(unit + space), snap(unit + mim["row_space"])
    rows = placement.rows
    column_x = [snap(column * pitch_x) for column in range(columns)]
    row_y = [snap(row * pitch_y) for row in range(rows)]
    below = [snap(-ring * pitch_y) for ring in range(dummy_ring, 0, -1)]
    above = [snap((rows - 1 + ring) * pitch_y) for ring in range(1, dummy_ring + 1)]
    last = column_x[-1] + unit
    if side_strip is not None:
        left = [(snap(-space - side_strip), -space)]
        right = [(snap(last + space), snap(last + space + side_strip))]
    else:
        left = [(snap(-ring * pitch_x), snap(-ring * pitch_x + unit)) for ring in range(dummy_ring, 0, -1)]
        right = [(snap(last + space + (ring - 1) * pitch_x), snap(last + space + (ring - 1) * pitch_x + unit))
                 for ring in range(1, dummy_ring + 1)]
    ring_x0, ring_x1 = left[0][0] - enclosure, right[-1][1] + enclosure
    ring_y0, ring_y1 = below[0] - enclosure, above[-1] + unit + enclosure
    bottom_region = (ring_x0, ring_y0, ring_x1, below[-1] + unit + enclosure)
    top_region = (ring_x0, above[0] - enclosure, ring_x1, ring_y1)
    left_inner, right_inner = left[-1][1], right[0][0]

    # Row lanes at mid-height; a row of a joined group leads out to its trunk on the left
    lane_y = [(snap(y + (unit - min(LANE, unit)) / 2), snap(y + (unit + min(LANE, unit)) / 2)) for y in row_y]
    trunk_x = {}
    for group, index in position.items():
        x1 = snap(left_inner - tie - narrow - index * (width + narrow))
        trunk_x[group] = (snap(x1 - width), x1)
    if trunk_x and min(x0 for x0, _ in trunk_x.values()) < ring_x0 - 1e-9:
        raise ValueError(f"{len(trunk_x)} trunks do not fit beside the array on a side {left_inner - left[0][0]} um "
                         f"wide (array.trunks)")
    lane_x = [(trunk_x[group][0] if group in trunk_x else snap(left_inner + wide), ring_x1) for group in row_groups]

    # Bottom-plate lines from each column's inner edge; the second column mirrors the first.
    # Shields take every other track, so that each one runs between two groups' lines.
    step = 2 if shields else 1
    tracks = step * (count - 1) + 1

    def track(column, place):
        offset = enclosure - mim["tab_width"] / 2 - (tracks - 1 - place) * mim["line_pitch"]
        return snap(column_x[column] + unit + offset) if column == 0 else snap(column_x[column] - offset)

    def line(column, index):
        return track(column, step * index)

    def shield(column, index):
        return track(column, step * index + 1)

    if shields and line(0, 0) - mim["tab_width"] / 2 < -enclosure - 1e-9:
        raise ValueError(f"{count} lines and their shields do not fit under a unit of {number(unit)} um "
                         f"(array.shields)")

    # Active units, contacted under their row's lane, each with a tab on its group's line
    for (column, row), group in placement.owner().items():
        x0, y0 = column_x[column], row_y[row]
        contact = (x0, lane_y[row][0], x0 + unit, lane_y[row][1])
        tech.draw_mim(canvas, (x0, y0, x0 + unit, y0 + unit), [contact], line(column, names.index(group)))

    # Met4 on the vss side: plates over the dummy rows, and shields along the sides broken where lanes pass
    wall = (snap(left_inner - tie), left_inner)
    left_holes = [(lane_y[row][0] - wide, lane_y[row][1] + wide) for row, group in enumerate(row_groups)
                  if group in trunk_x]
    right_holes = [(low - wide, high + wide) for low, high in lane_y]
    vss_metal = [(ring_x0 + enclosure, top_region[1], ring_x1 - enclosure, top_region[3]),
                 (ring_x0 + enclosure, bottom_region[1], ring_x1 - enclosure, bottom_region[3])]
    vss_metal += [(wall[0], low, wall[1], high) for low, high in _pieces(ring_y0, ring_y1, left_holes)]
    vss_metal += [(right_inner, low, right[-1][1], high) for low, high in _pieces(ring_y0, ring_y1, right_holes)]
    outermost = min([x0 for x0, _ in trunk_x.values()] + [wall[0]])
    if outermost - wide - tie >= left[0][0] - 1e-9:
        vss_metal.append((left[0][0], ring_y0, snap(outermost - wide), ring_y1))
    for box in vss_metal:
        canvas.rect(top, *box)

    # Dummy units and strips, contacted wherever vss met4 covers them. The side metal is contacted
    # only between the dummy rows, so that its cut arrays never meet those of the plates.
    dummies, tabs = [], {}
    for y in below + above:
        dummies += [(x0, y, x0 + unit, y + unit) for x0 in column_x]
    if shields:
        for column, x0 in enumerate(column_x):
            tabs[(x0, above[0])] = [shield(column, index) for index in range(count - 1)]
    if side_strip is not None:
        strips = [(x0, below[0], x1, above[-1] + unit) for x0, x1 in left + right]
    else:
        strips = []
        dummies += [(x0, y, x1, y + unit) for x0, x1 in left + right for y in below + row_y + above]
    low, high = bottom_region[3] + narrow, top_region[1] - narrow
    contact_metal = vss_metal[:2] + [(x0, max(y0, low), x1, min(y1, high)) for x0, y0, x1, y1 in vss_metal[2:]]
    for box in dummies + strips:
        inner = (box[0] + inset, box[1] + inset, box[2] - inset, box[3] - inset)
        contacts = [overlap for metal in contact_metal if (overlap := _overlap(inner, metal))
                    and min(overlap[2] - overlap[0], overlap[3] - overlap[1]) >= mim["lane_least"] - 1e-9]
        if not contacts:
            raise ValueError(f"the dummy at {box} has no room for a top-plate contact (array.dummies)")
        tech.draw_mim(canvas, box, contacts, tabs.get(box[:2]) or None)

    # Ring of met3 joining every dummy bottom plate, tied to the met4 plates between capms
    canvas.rect(plate, *bottom_region)
    canvas.rect(plate, *top_region)
    for x0, x1 in (left[0][0], left[-1][1]), (right[0][0], right[-1][1]):
        canvas.rect(plate, x0 - enclosure, ring_y0, x1 + enclosure, ring_y1)
    spans = sorted(left + right + [(x0, x0 + unit) for x0 in column_x])
    for region in bottom_region, top_region:
        for (_, x1), (x0, _) in zip(spans, spans[1:]):
            tech.via_array(canvas, (x1 + inset, region[1], x0 - inset, region[3]), plate)

    # Top plates: row lanes and trunks
    for (x0, x1), (y0, y1) in zip(lane_x, lane_y):
        canvas.rect(top, x0, y0, x1, y1)
    pins = {}
    for group in names:
        lanes = [lane_y[row] for row, owner in enumerate(row_groups) if owner == group]
        if group in trunk_x:
            canvas.rect(top, trunk_x[group][0], lanes[0][0], trunk_x[group][1], lanes[-1][1])
        pins[f"top_{group.lower()}"] = (top, (right_inner, lanes[0][0], ring_x1, lanes[0][1]))

    # Bottom plates: lines up or down past the ring, joined across the two columns by bars
    # that nest, innermost lines nearest the ring
    half = mim["line_width"] / 2
    for index, group in enumerate(names):
        rows_of = [row for row, owner in enumerate(row_groups) if owner == group]
        leaving_down = group in down
        side = [other for other in names if (other in down) == leaving_down]
        nest = len(side) - 1 - side.index(group)
        reach = nest * (BOTTOM_BAR + BOTTOM_SPACE)
        if leaving_down:
            edge = snap(ring_y0 - BOTTOM_SPACE - reach)
            bar = (edge - BOTTOM_BAR, edge)
            stub = (snap(ring_y0 - STUB), snap(ring_y0 - BOTTOM_SPACE))
        else:
            edge = snap(ring_y1 + BOTTOM_SPACE + reach)
            bar = (edge, edge + BOTTOM_BAR)
            stub = (snap(ring_y1 + BOTTOM_SPACE), snap(ring_y1 + STUB))
        if columns == 2:
            pin = (snap(line(0, index) - half), snap(bar[0]), snap(line(1, index) + half), snap(bar[1]))
            canvas.rect(under, *pin)
        else:
            pin = (snap(line(0, index) - half), stub[0], snap(line(0, index) + half), stub[1])

        # With every group above, each line runs from the lowest row. In a split array each
        # line ends at its group's last tab, so that it holds no stub.
        if not down:
            span = (snap(-mim["tab"]), pin[3])
        elif leaving_down:
            span = (pin[1], snap(row_y[rows_of[-1]] - mim["landing_top"]))
        else:
            span = (snap(row_y[rows_of[0]] - mim["tab"]), pin[3])
        for column in range(columns):
            centre = line(column, index)
            canvas.rect(under, centre - half, span[0], centre + half, span[1])
        pins[f"bot_{group.lower()}"] = (under, pin)
    pins["vss"] = (top, vss_metal[0])

    # Shields through the ring, clear of the bars beyond it
    if shields:
        for column in range(columns):
            for index in range(count - 1):
                centre = shield(column, index)
                canvas.rect(under, centre - half, ring_y0, centre + half, ring_y1)

    # Subcircuit: one capacitor per group, top plate first, then the shorted dummies
    model, size = mim["model"], number(unit)
    ports = [port for group in names for port in (f"top_{group.lower()}", f"bot_{group.lower()}")] + ["vss"]
    lines = [f"XC{group.upper()} top_{group.lower()} bot_{group.lower()} {model} W={size} L={size} m={groups[group]}"
             for group in names]
    lines.append(f"XDU vss vss {model} W={size} L={size} m={len(dummies)}")
    if strips:
        length = number(above[-1] + unit - below[0])
        lines.append(f"XDS vss vss {model} W={number(side_strip)} L={length} m={len(strips)}")
    return KitCell(name, canvas.cell, tech.layers, ports, pins, lines)
