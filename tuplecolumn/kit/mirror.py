"""Cascode current mirror."""

from ..layout import Canvas, Gate, Island, bbox, snap
from ..spice import mos, number
from ..technology import given
from .cell import KitCell
from .checks import device_sizes, kind as check_kind, whole
from .dummies import OTHER, dummy_gates, dummy_lines

STYLES = ("self", "wide")
LANE_CLEAR = 0.8          # from the rows' tracks to the first met2 lane
LANE_SPACE = 0.3          # between met2 lanes
ROW_GAP = 0.6             # met1 clearance between the two rows' outer tracks


def validate(kind, mirror, cascode, ratio, style, dummies, tech):
    check_kind("mirror", kind, tech)
    for part, sizes in (("mirror", mirror), ("cascode", cascode)):
        width, length, _ = device_sizes("mirror", part, sizes)
        tech.validate_device(kind, width, length)
    whole("mirror", "ratio", ratio, 1)
    whole("mirror", "dummies", dummies, 0)
    if not isinstance(style, str) or style not in STYLES:
        raise ValueError(f"style {style!r} is unknown: 'self' (stacked diodes) or 'wide' (cascode gate as a port) "
                         f"(mirror.style)")


def mirror_name(kind, mirror, cascode, ratio, style, dummies):
    def part(width, length, fingers):
        return f"w{number(width)}_l{number(length)}_f{fingers}".replace(".", "p")
    return f"mirror_{kind}_{part(*mirror)}_c{part(*cascode)}_r{ratio}_{style}_d{dummies}"


def arrangement(first, second):
    """Unit order of two devices in a row, a palindrome where the counts allow.

    Returns the order as a string of 'a' and 'b' and whether its centroids coincide.
    """
    if first % 2 and second % 2:
        return "a" * first + "b" * second, False
    odd = "a" if first % 2 else "b"
    counts = {"a": first, "b": second}
    half = []
    placed = {"a": 0, "b": 0}

    # Spread each device's half of the units evenly over the half row
    wanted = {"a": counts["a"] // 2, "b": counts["b"] // 2}
    for _ in range(wanted["a"] + wanted["b"]):
        score = {device: (placed[device] + 0.5) / wanted[device] if wanted[device] else 2.0
                 for device in ("a", "b")}
        device = min(("a", "b"), key=lambda name: (score[name], name))
        half.append(device)
        placed[device] += 1
    middle = odd if counts[odd] % 2 else ""
    order = "".join(half) + middle + "".join(reversed(half))
    return order, True


def centroid_offset(order):
    """Distance of each device's unit centroid from the row's centre, in units."""
    centre = (len(order) - 1) / 2
    offsets = {}
    for device in set(order):
        places = [index for index, name in enumerate(order) if name == device]
        offsets[device] = sum(places) / len(places) - centre
    return offsets


def _unit_strips(size, source, drain, previous):
    if size == 2:
        return [source, drain, source]
    if previous == drain:
        return [drain, source]
    return [source, drain]


def row_islands(order, size, sources, drains, gate, side, rail, dummies):
    """Islands of one row: units in `order`, their gates on net `gate` contacted on `side`."""
    islands = []
    for device in order:
        previous = islands[-1].strips[-1] if islands else None
        strips = _unit_strips(size, sources[device], drains[device], previous)
        gates = [Gate(gate, side)] * size
        if previous == strips[0]:
            islands[-1].strips += strips[1:]
            islands[-1].gates += gates
        elif islands and dummies:
            island = islands[-1]
            island.strips += [rail] * (2 * dummies - 1) + strips
            island.gates += (dummy_gates(rail, dummies, OTHER[side], "right")
                             + dummy_gates(rail, dummies, OTHER[side], "left")[::-1] + gates)
        else:
            islands.append(Island(list(strips), gates))

    # End dummies, contacted on the side away from the gates, where a short pad has room
    first, last = islands[0], islands[-1]
    first.strips[:0] = [rail] * dummies
    first.gates[:0] = dummy_gates(rail, dummies, OTHER[side], "left")[::-1]
    last.strips += [rail] * dummies
    last.gates += dummy_gates(rail, dummies, OTHER[side], "right")
    return islands


def cascode_mirror(kind="nfet", mirror=(4.0, 8.0, 4), cascode=(4.0, 1.0, 2), ratio=1, style="self",
                   dummies=1, tech=None):
    """A cascode mirror of ratio 1:`ratio`, the mirror row below and the cascode row above.

    `mirror` and `cascode` are (width per finger, length, fingers) of the input side, and the
    output side has `ratio` times the fingers. Style "self" stacks two diodes at the input, and
    "wide" takes the cascode gate from the port `vcas`.
    """
    tech = given("mirror", tech)
    validate(kind, mirror, cascode, ratio, style, dummies, tech)
    mirror, cascode = tuple(mirror), tuple(cascode)
    name = mirror_name(kind, mirror, cascode, ratio, style, dummies)
    rail = tech.devices[kind]["rail"]
    model = tech.devices[kind]["model"]

    # Plan both rows: x and y join the mirror drains to the cascode sources
    gates = {"mirror": "x" if style == "self" else "in", "cascode": "in" if style == "self" else "vcas"}
    nets = {"mirror": ({"a": rail, "b": rail}, {"a": "x", "b": "y"}),
            "cascode": ({"a": "x", "b": "y"}, {"a": "in", "b": "out"})}
    plans = {}
    for part, (width, length, fingers) in (("mirror", mirror), ("cascode", cascode)):
        size = 2 if fingers % 2 == 0 else 1
        order, centred = arrangement(fingers // size, ratio * fingers // size)
        sources, drains = nets[part]
        plans[part] = dict(width=width, length=length, fingers=fingers, size=size, order=order,
                           centred=centred, sources=sources, drains=drains, gate=gates[part])

    # Draw each row in a cell of its own, gates contacted on the upper side
    buses = {"mirror": {"top": ["x", "y"], "bottom": [rail]},
             "cascode": {"top": ["in", "out"], "bottom": ["x", "y"] + ([rail] if dummies else [])}}
    rows, islands, cells = {}, {}, {}
    for part, plan in plans.items():
        cells[part] = Canvas(f"{name}_{part}", tech.layers)
        islands[part] = row_islands(plan["order"], plan["size"], plan["sources"], plan["drains"], plan["gate"],
                                    "top", rail, dummies)
        rows[part] = tech.draw_row(cells[part], kind, plan["width"], plan["length"], islands[part], buses[part])

    # Stack the cascode row over the mirror row, centred, tracks ROW_GAP apart
    low, high = rows["mirror"], rows["cascode"]
    low_top = bbox(low.buses.values())[3]
    high_bottom = bbox(high.buses.values())[1]
    middle = (low.strip_x[0] + low.strip_x[-1] - high.strip_x[0] - high.strip_x[-1]) / 2
    shift = (snap(middle), snap(low_top - high_bottom + ROW_GAP))
    canvas = Canvas(name, tech.layers)
    canvas.place(cells["mirror"].cell)
    canvas.place(cells["cascode"].cell, shift)

    def moved(box):
        return (box[0] + shift[0], box[1] + shift[1], box[2] + shift[0], box[3] + shift[1])

    tracks = {("mirror", side, net): box for (side, net), box in low.buses.items()}
    tracks.update({("cascode", side, net): moved(box) for (side, net), box in high.buses.items()})
    tracks[("mirror", "gate")] = low.gates["top"]
    tracks[("cascode", "gate")] = moved(high.gates["top"])

    # Join the tracks of each inner net on a met2 lane beside the rows
    joins = {"x": [("mirror", "top", "x"), ("cascode", "bottom", "x")],
             "y": [("mirror", "top", "y"), ("cascode", "bottom", "y")],
             "in": [("cascode", "top", "in")]}
    joins[gates["mirror"]].append(("mirror", "gate"))
    if style == "self":
        joins["in"].append(("cascode", "gate"))
    lane_x = max(box[2] for box in tracks.values()) + LANE_CLEAR
    for net, ends in joins.items():
        boxes = [tracks[end] for end in ends]
        ys = [(box[1] + box[3]) / 2 for box in boxes]
        size, margin = 0, 0
        for box, y in zip(boxes, ys):
            size, margin = tech.via_cut(canvas, lane_x, y, "met1")
            canvas.rect("met1", box[2] - 0.01, box[1], lane_x + size / 2 + margin, box[3])
        half = size / 2 + margin
        canvas.rect("met2", lane_x - half, min(ys) - half, lane_x + half, max(ys) + half)
        lane_x = snap(lane_x + 2 * half + LANE_SPACE)

    # Ports on the cascode row's tracks, the rail on the mirror row's rail bus
    ports = ["in", "out"] + (["vcas"] if style == "wide" else []) + [rail]
    pins = {"in": tracks[("cascode", "top", "in")], "out": tracks[("cascode", "top", "out")],
            rail: tracks[("mirror", "bottom", rail)]}
    if style == "wide":
        pins["vcas"] = tracks[("cascode", "gate")]
    rails = [tracks[("mirror", "bottom", rail)]] + ([tracks[("cascode", "bottom", rail)]] if dummies else [])

    # Subcircuit: mirror then cascode, input before output, then the dummies
    lines = []
    for part, prefix in (("mirror", "M"), ("cascode", "C")):
        plan = plans[part]
        for device, side, fingers in (("a", "IN", plan["fingers"]), ("b", "OUT", ratio * plan["fingers"])):
            lines.append(mos(f"{prefix}{side}", plan["drains"][device], plan["gate"], plan["sources"][device],
                             rail, model, plan["width"], plan["length"], fingers))
    count = 0
    for part, plan in plans.items():
        extra, count = dummy_lines(islands[part], rail, model, plan["width"], plan["length"], count)
        lines += extra
    return KitCell(name, canvas.cell, tech.layers, ports, {port: ("met1", box) for port, box in pins.items()},
                   lines, rails=rails, kind=kind)
