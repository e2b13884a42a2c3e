"""Block layout from guarded primitive instances in bands."""

import math
from dataclasses import dataclass, field, replace

import gdstk

from .kit.guard_ring import RAIL, RING_FOR, guard_ring
from .layout import Canvas, label, snap, snap_up, write_gds
from .technology import default

# Room inside the ring: the row ends hold the gate risers
END_ROOM = 0.5
SIDE_ROOM = 0.4
RING_WIDTH = 0.34

# Gate risers stand this far past the end strips, clear of their straps (m2.2)
GATE_RISER = 0.43

# Cut sizes and the enclosures each metal keeps, the larger one along the wire
VIA1, VIA1_END = 0.15, 0.085
VIA2, VIA2_SIDE, VIA2_END = 0.20, 0.04, 0.085
VIA3, VIA3_END = 0.20, 0.09

RISER = 0.26
LANE = 0.34
LANE_PITCH = 0.65
LANE_SPACE = 0.30
LANE_END = 0.2
TRUNK = 0.34
TRUNK_PITCH = 0.70

# Room between a trunk and the edge of a bounded block, half the met4 spacing (m4.2)
TRUNK_EDGE = 0.15

# Least length of a lane or a trunk, above the met3 and met4 areas (m3.6, m4.4a)
SHORTEST = 0.8

# Spacing of rings in a band and the least channel, both above the n-well spacing (nwell.2a)
BAND_GAP = 1.4
CHANNEL_MARGIN = 0.5


@dataclass(frozen=True)
class Instance:
    """One primitive of the schematic: its instance name, its KitCell and the net on each port."""
    name: str
    cell: object
    nets: dict
    mirrored: bool = False
    sides: dict = field(default_factory=dict)     # port -> "top" or "bottom" where it leaves

    @property
    def kind(self):
        return self.cell.kind

    @property
    def rail(self):
        return RAIL[RING_FOR[self.kind]]

    @property
    def rail_net(self):
        """The ring's net: vss for a p+ ring, which ties the substrate, or the well's net."""
        return self.nets.get(self.rail, self.rail)


@dataclass(frozen=True)
class Placed:
    """An instance as placed: its shared cell, its ring and where it stands."""
    instance: Instance
    cell: object
    ring: object
    inner: tuple                                  # ring's inner box, local
    footprint: tuple                              # ring with its well, local
    origin: tuple = (0.0, 0.0)

    @property
    def name(self):
        return self.instance.name

    @property
    def mirrored(self):
        return self.instance.mirrored

    def x(self, local):
        return snap(self.origin[0] - local if self.mirrored else self.origin[0] + local)

    def y(self, local):
        return snap(self.origin[1] + local)

    def box(self, local):
        xs = sorted((self.x(local[0]), self.x(local[2])))
        return (xs[0], self.y(local[1]), xs[1], self.y(local[3]))


@dataclass(frozen=True)
class Port:
    """Metal of a net that a level above can join or label."""
    net: str
    layer: str
    box: tuple


@dataclass(frozen=True)
class Terminal:
    """A net brought in from outside at the block's bottom or top edge, on met2 at x."""
    net: str
    x: float
    side: str


def _span(low, high):
    """An interval widened about its middle to SHORTEST."""
    short = SHORTEST - (high - low)
    if short > 0:
        low, high = low - short / 2, high + short / 2
    return snap(low), snap(high)


@dataclass
class Riser:
    net: str
    x: float
    start: float          # where the met2 begins, in the owner's frame, or at the block's edge
    up: bool
    band: int
    owner: str = ""       # instance name, or "" for a terminal
    lane: int = 0
    span: tuple = ()      # the lane's ends


def _local_access(instance, cell, port, side):
    """Riser of one port in the instance's frame: (x, start y, up, shapes to draw in the wrapper)."""
    shapes = []
    if not cell.rows:
        layer, box = cell.pins[port]
        if layer != "met1":
            raise ValueError(f"{instance.name}.{port}: a pin without rows must be on met1, not {layer}")
        x, y = snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)
        shapes.append(("via", (x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)))
        shapes.append(("met1", (x - VIA1 / 2 - VIA1_END, y - VIA1 / 2 - VIA1_END,
                                x + VIA1 / 2 + VIA1_END, y + VIA1 / 2 + VIA1_END)))
        up = side != "bottom"
        return x, snap(y - VIA1 / 2 - VIA1_END if up else y + VIA1 / 2 + VIA1_END), up, shapes

    row = cell.rows[0]
    sides = [name for name in ("top", "bottom") if (name, port) in row.buses]
    if not sides:
        raise ValueError(f"{instance.name}.{port} has no bus in its row")
    chosen = side or sides[0]
    if chosen not in sides:
        raise ValueError(f"{instance.name}.{port} has no bus on the {chosen} side")
    up = chosen == "top"
    track = row.buses[(chosen, port)]
    centre = snap((track[1] + track[3]) / 2)

    # Gate: carry the track past the row end and rise there
    if row.gates.get(chosen) is track:
        if up:
            x = snap(row.strip_x[-1] + GATE_RISER)
            shapes.append(("met1", (track[2] - 0.01, track[1], x + VIA1 / 2 + VIA1_END, track[3])))
        else:
            x = snap(row.strip_x[0] - GATE_RISER)
            shapes.append(("met1", (x - VIA1 / 2 - VIA1_END, track[1], track[0] + 0.01, track[3])))
        shapes.append(("via", (x - VIA1 / 2, centre - VIA1 / 2, x + VIA1 / 2, centre + VIA1 / 2)))
        start = centre - VIA1 / 2 - VIA1_END if up else centre + VIA1 / 2 + VIA1_END
        return x, snap(start), up, shapes

    # Strip net: carry on its middle strap that reaches this side's track
    straps = [box for net, box in row.straps if net == port and (box[3] > row.width if up else box[1] < 0)]
    if not straps:
        raise ValueError(f"{instance.name}.{port} has no strap on the {chosen} side")
    middle = (row.strip_x[0] + row.strip_x[-1]) / 2
    strap = min(straps, key=lambda box: (abs((box[0] + box[2]) / 2 - middle), box[0]))
    x = snap((strap[0] + strap[2]) / 2)
    return x, snap(strap[3] - 0.05 if up else strap[1] + 0.05), up, shapes


class Block:
    """Bands of instances, bottom band first, drawn into one top cell.

    `width` bounds the block about x = 0, `terminals` bring nets in at its edges, `exits` carry
    a net's trunk on to an edge ("bottom" or "top"), `fixed` sets a net's trunk x, and `keep` leaves
    a number of empty trunk places on each side of a net's trunk.
    """

    def __init__(self, name, bands, ports, pairs=(), tech=None, width=None, terminals=(), exits=None,
                 fixed=None, labels=True, keep=None):
        self.tech = tech or default()
        self.name = name
        self.bands = bands
        self.ports = ports
        self.pairs = pairs
        self.width = width
        self.terminals = list(terminals)
        self.exits = {net: set(sides) for net, sides in (exits or {}).items()}
        self.fixed = dict(fixed or {})
        self.keep = dict(keep or {})
        self.labels = labels
        self.instances = [instance for band in bands for instance, _ in band]
        names = [instance.name for instance in self.instances]
        if len(set(names)) != len(names):
            raise ValueError("two instances share a name")
        for terminal in self.terminals:
            if terminal.side not in ("bottom", "top"):
                raise ValueError(f"terminal {terminal.net} is on side {terminal.side!r}, not bottom or top")
        for net, sides in self.exits.items():
            if not sides or sides - {"bottom", "top"}:
                raise ValueError(f"exit of {net} names sides {sorted(sides)}, not bottom or top")
        self.cells = {}
        self.placed = {}
        self.wrappers = {}
        self.risers = []
        self.trunks = {}
        self.channels = {}
        self.port_records = []

    # Shapes shared by name, since two cells of one name would clash in the GDS
    def _shared(self, cell):
        return self.cells.setdefault(cell.name, cell)

    def _rings(self):
        placed = {}
        for instance in self.instances:
            cell = self._shared(instance.cell)
            x0, y0, x1, y1 = cell.box
            inner = (snap(x0 - END_ROOM), snap(y0 - SIDE_ROOM), snap(x1 + END_ROOM), snap(y1 + SIDE_ROOM))
            ring = self._shared(guard_ring(inner, RING_FOR[instance.kind], RING_WIDTH, self.tech))
            if RING_FOR[instance.kind] == "p" and instance.rail_net != instance.rail:
                raise ValueError(f"{instance.name}: its {instance.rail} must be on {instance.rail}, "
                                 f"not {instance.rail_net}")
            placed[instance.name] = Placed(instance, cell, ring, inner, ring.outer)
        return placed

    def _place_x(self, placed):
        """Each band about x = 0: the centre entry on the axis, the others packed outward."""
        moved = {}

        def put(name, x):
            moved[name] = replace(placed[name], origin=(snap(x), 0.0))
            return moved[name]

        for band in self.bands:
            centre = [index for index, (_, role) in enumerate(band) if role == "centre"]
            if len(centre) > 1:
                raise ValueError(f"a band has at most one centre entry: {[i.name for i, _ in band]}")
            if centre:
                middle = centre[0]
                record = placed[band[middle][0].name]
                x0, _, x1, _ = record.cell.box
                record = put(record.name, -(x0 + x1) / 2)
                left = record.box(record.footprint)[0]
                right = record.box(record.footprint)[2]
            else:
                middle, left = -1, 0.0
                total = sum(placed[i.name].footprint[2] - placed[i.name].footprint[0] for i, _ in band)
                total += (len(band) - 1) * BAND_GAP
                right = snap(-total / 2 - BAND_GAP)
            for instance, _ in reversed(band[:middle]):
                f = placed[instance.name].footprint
                edge = left - BAND_GAP
                left = put(instance.name, edge + f[0] if instance.mirrored else edge - f[2]).box(f)[0]
            for instance, _ in band[middle + 1:]:
                f = placed[instance.name].footprint
                edge = right + BAND_GAP
                right = put(instance.name, edge + f[2] if instance.mirrored else edge - f[0]).box(f)[2]
        if self.width is not None:
            half = self.width / 2 - BAND_GAP / 2
            for record in moved.values():
                box = record.box(record.footprint)
                if box[0] < -half - 1e-9 or box[2] > half + 1e-9:
                    raise ValueError(f"{record.name} spans x {box[0]} to {box[2]}, outside the block's "
                                     f"{self.width} um less {BAND_GAP / 2} um at each edge")
        return moved

    def _wrappers(self):
        """Per instance: the primitive, its ring, rails joined to the ring, and the access shapes."""
        for band_index, band in enumerate(self.bands):
            for instance, _ in band:
                record = self.placed[instance.name]
                canvas = Canvas(f"{self.name}_{instance.name}", self.tech.layers)
                canvas.place(record.cell.body)
                canvas.place(record.ring.body)
                inner = record.inner
                for row in record.cell.rows:
                    for (side, net), box in row.buses.items():
                        if net == instance.rail:
                            canvas.rect("met1", inner[0] - RING_WIDTH, box[1], inner[2] + RING_WIDTH, box[3])
                for port, net in instance.nets.items():
                    if port == instance.rail:
                        continue
                    x, start, up, shapes = _local_access(instance, record.cell, port, instance.sides.get(port))
                    for layer, box in shapes:
                        canvas.rect(layer, *box)
                    self.risers.append(Riser(net, record.x(x), start, up, band_index, instance.name))

                # Ring to its rail trunk, from the ring's left column
                side = instance.sides.get(instance.rail, "top")
                x = snap(inner[0] - RING_WIDTH / 2)
                y = snap(inner[3] + RING_WIDTH / 2 if side == "top" else inner[1] - RING_WIDTH / 2)
                canvas.rect("via", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
                up = side == "top"
                start = y - VIA1 / 2 - VIA1_END if up else y + VIA1 / 2 + VIA1_END
                self.risers.append(Riser(instance.rail_net, record.x(x), snap(start), up, band_index,
                                         instance.name))
                self.wrappers[instance.name] = canvas.cell

        # Terminals rise from the block's edges into the outer channels
        for terminal in self.terminals:
            bottom = terminal.side == "bottom"
            band = -1 if bottom else len(self.bands)
            self.risers.append(Riser(terminal.net, snap(terminal.x), 0.0, bottom, band))

    def _trunks(self):
        """A met4 trunk for each net, near the mean of its risers; pairs of nets mirrored."""
        wanted = {}
        for riser in self.risers:
            wanted.setdefault(riser.net, []).append(riser.x)
        taken = {}
        reach = None if self.width is None else self.width / 2 - TRUNK / 2 - TRUNK_EDGE

        def free(slot, net):
            inside = reach is None or abs(slot * TRUNK_PITCH) <= reach + 1e-9
            return inside and all(abs(slot - other) > max(self.keep.get(net, 0), self.keep.get(owner, 0))
                                  for other, owner in taken.items())

        def nearest(x, net, mirror=None):
            start = round(x / TRUNK_PITCH)
            for step in range(0, 2000):
                for slot in (start + step, start - step):
                    if free(slot, net) and (mirror is None or (free(-slot, mirror) and slot != -slot)):
                        return slot
            raise ValueError("no room for a trunk")

        for net, x in self.fixed.items():
            if net not in wanted:
                raise ValueError(f"the fixed trunk of {net} has no riser")
            slot = x / TRUNK_PITCH
            if abs(slot - round(slot)) > 1e-6 or not free(round(slot), net):
                raise ValueError(f"the fixed trunk of {net} at x = {x} is off the {TRUNK_PITCH} um pitch, "
                                 f"outside the block or beside another")
            taken[round(slot)] = net
            self.trunks[net] = round(slot)
        for first, second in self.pairs:
            if first not in wanted or second not in wanted:
                raise ValueError(f"the net pair {first}, {second} is not routed")
            middle = (sum(wanted[first]) / len(wanted[first]) - sum(wanted[second]) / len(wanted[second])) / 2
            slot = nearest(middle, first, mirror=second)
            taken[slot], taken[-slot] = first, second
            self.trunks[first], self.trunks[second] = slot, -slot
        for net in sorted(wanted, key=lambda net: (-len(wanted[net]), net)):
            if net in self.trunks:
                continue
            slot = nearest(sum(wanted[net]) / len(wanted[net]), net)
            taken[slot] = net
            self.trunks[net] = slot
        self.trunks = {net: snap(slot * TRUNK_PITCH) for net, slot in self.trunks.items()}
        missing = [net for net in self.exits if net not in self.trunks]
        if missing:
            raise ValueError(f"exits of nets with no trunk: {', '.join(missing)}")

    def _lanes(self):
        """Lanes in each channel: channel k lies above band k; risers from below take the lower lanes.

        The risers of one net on one side of a channel share a lane that runs past all of them
        to the trunk.
        """
        for channel in range(-1, len(self.bands)):
            below = [r for r in self.risers if r.up and r.band == channel]
            above = [r for r in self.risers if not r.up and r.band == channel + 1]
            count = 0
            for group in (below, above):
                nets = {}
                for riser in group:
                    nets.setdefault(riser.net, []).append(riser)
                clusters = []
                for net, members in nets.items():
                    xs = [r.x for r in members] + [self.trunks[net]]
                    clusters.append((_span(min(xs) - LANE_END, max(xs) + LANE_END), net, members))
                rows = []
                for (low, high), net, members in sorted(clusters, key=lambda c: (c[0], c[1])):
                    for index, last in enumerate(rows):
                        if last + LANE_SPACE <= low:
                            rows[index] = high
                            lane = count + index
                            break
                    else:
                        rows.append(high)
                        lane = count + len(rows) - 1
                    for riser in members:
                        riser.lane = lane
                        riser.span = (low, high)
                count += len(rows)
            self.channels[channel] = count

    def _place_y(self):
        self.channel_y = {}
        count = self.channels[-1]
        y = snap_up(max(BAND_GAP, 2 * CHANNEL_MARGIN + count * LANE_PITCH))
        self.channel_y[-1] = 0.0
        for index, band in enumerate(self.bands):
            bottom = y
            top = bottom
            for instance, _ in band:
                record = self.placed[instance.name]
                f = record.footprint
                record = self.placed[instance.name] = replace(record, origin=(record.origin[0], snap(bottom - f[1])))
                top = max(top, record.y(f[3]))
            self.channel_y[index] = top
            count = self.channels[index]
            y = snap_up(top + max(BAND_GAP, 2 * CHANNEL_MARGIN + count * LANE_PITCH))
        self.height = y

    def draw(self):
        self.placed = self._place_x(self._rings())
        self._wrappers()
        self._trunks()
        self._lanes()
        self._place_y()
        canvas = Canvas(self.name, self.tech.layers)
        for instance in self.instances:
            record, wrapper = self.placed[instance.name], self.wrappers[instance.name]
            if instance.mirrored:
                canvas.cell.add(gdstk.Reference(wrapper, record.origin, rotation=math.pi, x_reflection=True))
            else:
                canvas.place(wrapper, record.origin)

        # Risers to their lanes, lanes to the trunks
        spans = {}
        for riser in self.risers:
            if riser.owner:
                start = self.placed[riser.owner].y(riser.start)
            else:
                start = 0.0 if riser.up else self.height
            channel = riser.band if riser.up else riser.band - 1
            lane_y = snap(self.channel_y[channel] + CHANNEL_MARGIN + LANE / 2 + riser.lane * LANE_PITCH)
            x = riser.x
            low, high = sorted((start, lane_y + (VIA2 / 2 + VIA2_END) * (1 if riser.up else -1)))
            canvas.rect("met2", x - RISER / 2, low, x + RISER / 2, high)
            canvas.rect("met2", x - VIA2 / 2 - VIA2_SIDE, lane_y - VIA2 / 2 - VIA2_END,
                        x + VIA2 / 2 + VIA2_SIDE, lane_y + VIA2 / 2 + VIA2_END)
            canvas.rect("via2", x - VIA2 / 2, lane_y - VIA2 / 2, x + VIA2 / 2, lane_y + VIA2 / 2)
            trunk = self.trunks[riser.net]
            low, high = riser.span
            canvas.rect("met3", low, lane_y - LANE / 2, high, lane_y + LANE / 2)
            canvas.rect("via3", trunk - VIA3 / 2, lane_y - VIA3 / 2, trunk + VIA3 / 2, lane_y + VIA3 / 2)
            spans.setdefault(riser.net, []).append(lane_y)
        self.port_records = []
        for net, ys in spans.items():
            x = self.trunks[net]
            low, high = _span(min(ys) - LANE / 2, max(ys) + LANE / 2)
            sides = self.exits.get(net, set())
            low = 0.0 if "bottom" in sides else low
            high = self.height if "top" in sides else high
            box = canvas.rect("met4", x - TRUNK / 2, low, x + TRUNK / 2, high)
            if net in self.ports:
                self.port_records.append(Port(net, "met4", box))
                if self.labels:
                    label(canvas.cell, self.tech.layers, "met4", net, box)
        missing = [port for port in self.ports if port not in spans]
        if missing:
            raise ValueError(f"ports with no trunk: {', '.join(missing)}")
        self.top = canvas.cell
        return canvas.cell

    def write_gds(self, path):
        write_gds(self.top, path)


# Gate net of each device of a row primitive, by its subcircuit name
DEVICE_GATES = {"A": "g1", "B": "g2", "M": "g"}


def fingers(placed, device):
    """Centres of one device's gates in the block's frame, as (x, y), x ascending."""
    if device not in DEVICE_GATES:
        raise ValueError(f"device {device!r} is not one of {', '.join(DEVICE_GATES)}")
    gate = DEVICE_GATES[device]
    found = []
    for row in placed.cell.rows:
        for left, net in zip(row.finger_x, row.finger_gate):
            if net == gate:
                found.append((placed.x(left + row.length / 2), placed.y(row.width / 2)))
    if not found:
        raise ValueError(f"{placed.name} has no device {device}")
    return sorted(found)


def mirror_error(first, second):
    """Largest distance between the gates of `first` reflected about x = 0 and those of `second`."""
    if len(first) != len(second):
        raise ValueError(f"the halves have {len(first)} and {len(second)} gates")
    reflected = sorted((-x, y) for x, y in first)
    return max(max(abs(a[0] - b[0]), abs(a[1] - b[1])) for a, b in zip(reflected, sorted(second)))
