"""Routed rows of nfet_01v8 and pfet_01v8 fingers."""

from ..layout import Row, bbox, cut_positions, grow, snap, snap_down, snap_up
from . import via
from .rules import DEVICES, RULES as R

# Row geometry in um, derived from the rule table
LICON = R["licon.1"]
STRIP = snap(LICON + 2 * 0.07)            # diff between gates: licon.11 and licon.5c with margin
GATE_CONTACT = 0.32                        # diff edge to the gate licon, licon.14, licon.9 and li.3
PAD_WIDTH = snap(LICON + 2 * R["licon.8a"])
TRACK_WIDTH = 0.30
TRACK_PITCH = 0.45
STRAP_WIDTH = via.WIDTH["met2"]
IMPLANT = 0.13                             # implant enclosure of diff, nsd.5a rounded up
WELL = R["difftap.8"]


def validate(kind, width, length, rules=R):
    if not isinstance(kind, str) or kind not in DEVICES:
        raise ValueError(f"device kind {kind!r} is unknown: the kit offers {', '.join(sorted(DEVICES))} "
                         f"(device.kind)")
    if width < rules["difftap.2"] - 1e-9:
        raise ValueError(f"width {width} um is below the transistor width of {rules['difftap.2']} um (difftap.2)")
    if length < rules["poly.1a"] - 1e-9:
        raise ValueError(f"length {length} um is below the gate length of {rules['poly.1a']} um (poly.1a)")
    for name, value in (("width", width), ("length", length)):
        if abs(snap(value) - value) > 1e-9:
            raise ValueError(f"{name} {value} um is off the {rules['grid']} um grid (x.1b)")


def _track_y(row_width, side, index):
    """Centre of bus track `index` on one side; track 0 carries the gate contacts."""
    centre = GATE_CONTACT + LICON / 2 + index * TRACK_PITCH
    return row_width + centre if side == "top" else -centre


def draw_row(canvas, kind, width, length, islands, buses):
    """Draw islands of fingers with strip straps and met1 buses.

    `buses` maps "top" and "bottom" to the strip nets routed on that side, inner track first.
    A gate net that is not tied gets track 0 of its side.
    """
    validate(kind, width, length)
    device = DEVICES[kind]
    row = Row(width, length)

    # Fingers and strips, left to right
    x = 0.0
    fingers = []
    for number, island in enumerate(islands):
        if len(island.strips) != len(island.gates) + 1:
            raise ValueError("an island needs one strip more than its fingers (row.islands)")
        if number:
            x += R["difftap.3"]
        start = x
        for index, net in enumerate(island.strips):
            row.strip_x.append(snap(x + STRIP / 2))
            row.strip_net.append(net)
            x += STRIP
            if index < len(island.gates):
                fingers.append((snap(x), island.gates[index], len(row.strip_x) - 1))
                row.finger_x.append(snap(x))
                row.finger_gate.append(island.gates[index].net)
                x += length
        row.diffs.append(canvas.rect("diff", start, 0, x, width))

    # Strip contacts, and straps up to met2
    licon_y = cut_positions(0, width, LICON, R["licon.2"], 0.06)
    li_strap = (licon_y[0] - R["li.5"], licon_y[-1] + LICON + R["li.5"])
    for sx in row.strip_x:
        for y in licon_y:
            canvas.rect("licon", sx - LICON / 2, y, sx + LICON / 2, y + LICON)
        strap_span = via.column(canvas, sx, *li_strap, "li1", "met2")

    # Gate contacts: runs of neighbouring fingers on one net share a poly bar, and so do two
    # dummies on one side that tie to the strip between them, whose own pads would be too close
    runs = []
    for finger in fingers:
        fx, gate, strip = finger
        last = runs[-1] if runs else None
        if last and last[-1][1].net == gate.net and last[-1][1].side == gate.side and last[-1][2] + 1 == strip:
            before = last[-1][1]
            if not gate.tie and not before.tie:
                last.append(finger)
                continue
            if len(last) == 1 and before.tie == "right" and gate.tie == "left":
                last.append(finger)
                continue
        runs.append([finger])
    gate_nets = {"top": set(), "bottom": set()}
    npc = {"top": [], "bottom": []}
    for run in runs:
        gate = run[0][1]
        x0, x1 = run[0][0], run[-1][0] + length
        # Widen a short run's pad outward onto the grid, so that the contacts placed from its
        # edges keep licon.8a after the canvas snaps them
        if x1 - x0 < PAD_WIDTH:
            middle = (x0 + x1) / 2
            x0, x1 = snap_down(middle - PAD_WIDTH / 2), snap_up(middle + PAD_WIDTH / 2)
        bottom = width + GATE_CONTACT if gate.side == "top" else -GATE_CONTACT - LICON
        canvas.rect("poly", x0, bottom - R["licon.8"], x1, bottom + LICON + R["licon.8"])
        licons = cut_positions(x0, x1, LICON, R["licon.2"], R["licon.8a"])
        for lx in licons:
            canvas.rect("licon", lx, bottom, lx + LICON, bottom + LICON)
        pad = [licons[0] - R["li.5"], bottom - 0.01, licons[-1] + LICON + R["li.5"], bottom + LICON + 0.01]
        npc[gate.side].append((licons[0], bottom, licons[-1] + LICON, bottom + LICON))
        if gate.tie:
            strip = run[0][2] + (0 if gate.tie == "left" else 1)
            sx = row.strip_x[strip]
            pad[0], pad[2] = min(pad[0], sx - LICON / 2), max(pad[2], sx + LICON / 2)
            reach = (li_strap[1], pad[1]) if gate.side == "top" else (pad[3], li_strap[0])
            canvas.rect("li1", sx - LICON / 2, reach[0], sx + LICON / 2, reach[1])
        else:
            gate_nets[gate.side].add(gate.net)
            for mx in cut_positions(pad[0], pad[2], R["ct.1"], R["ct.2"], 0):
                canvas.rect("mcon", mx, bottom, mx + LICON, bottom + LICON)
        canvas.rect("li1", *pad)
        for fx, _, _ in run:
            if gate.side == "top":
                canvas.rect("poly", fx, -R["poly.8"], fx + length, bottom)
            else:
                canvas.rect("poly", fx, bottom + LICON, fx + length, width + R["poly.8"])
    for side, boxes in npc.items():
        if boxes:
            canvas.rect("npc", *grow(bbox(boxes), R["licon.15"]))

    # Buses: the gate net on track 0, strip nets outward
    left, right = row.strip_x[0] - 0.16, row.strip_x[-1] + 0.16
    for side in ("top", "bottom"):
        if len(gate_nets[side]) > 1:
            raise ValueError(f"only one gate net can be contacted on the {side} side (row.gates)")
        tracks = [(0, net) for net in gate_nets[side]]
        tracks += [(index + 1, net) for index, net in enumerate(buses.get(side, []))]
        for index, net in tracks:
            y = _track_y(width, side, index)
            box = canvas.rect("met1", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
            row.buses[(side, net)] = box
            if index == 0:
                row.gates[side] = box

    # Strip nets up and down on met2
    for sx, net in zip(row.strip_x, row.strip_net):
        reach = list(strap_span)
        routed = False
        for side in ("top", "bottom"):
            if (side, net) in row.buses and net in buses.get(side, []):
                y = _track_y(width, side, buses[side].index(net) + 1)
                canvas.rect("via", sx - 0.075, y - 0.075, sx + 0.075, y + 0.075)
                reach = [min(reach[0], y - 0.16), max(reach[1], y + 0.16)]
                routed = True
        if not routed:
            raise ValueError(f"strip net {net!r} has no bus on either side (row.buses)")
        box = canvas.rect("met2", sx - STRAP_WIDTH / 2, reach[0], sx + STRAP_WIDTH / 2, reach[1])
        row.straps.append((net, box))

    # Implant and well
    diff = bbox(row.diffs)
    canvas.rect(device["implant"], *grow(diff, IMPLANT))
    if device["well"]:
        well = grow(diff, WELL)
        short = R["nwell.1"] - (well[3] - well[1])
        if short > 0:
            well = (well[0], well[1] - short / 2, well[2], well[3] + short / 2)
        canvas.rect(device["well"], *well)
    return row
