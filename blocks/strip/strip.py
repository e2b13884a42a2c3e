"""Column strip layout."""

import math
import sys
from dataclasses import replace
from pathlib import Path

import gdstk

from tuplecolumn.block import Block, Instance, Terminal
from tuplecolumn.kit.names import from_name
from tuplecolumn.layout import Canvas, label, snap, write_gds
from tuplecolumn.spice import read
from tuplecolumn.technology import default

NAME = "strip"
PITCH = 25.0
ROOT = Path(__file__).resolve().parents[2]
SCHEMATICS = {name: ROOT / "blocks" / name / f"{name}.spice" for name in ("strip", "pixel", "sc_stage")}
PORTS = ["vdd", "vddpix", "vss", "pd", "col", "sel", "tx", "rst_n", "shr", "shs", "az", "amp",
         "inp", "inn", "outp", "outn", "vcm", "vbn"]

# Autozero T-switches below the array, bottom band first: the halves on the outputs at the bottom and
# those on the virtual grounds at the top, so that the two nets' wires never run side by side
AUTOZERO = [
    [("sc_azp_n2", ""), ("sc_azp_p2", ""), ("sc_azn_p2", "mirror"), ("sc_azn_n2", "mirror")],
    [("sc_azp_hold_n", ""), ("sc_az_inv_n", "centre"), ("sc_azn_hold_n", "mirror")],
    [("sc_azp_hold_p", ""), ("sc_az_inv_p", "centre"), ("sc_azn_hold_p", "mirror")],
    [("sc_azp_n1", ""), ("sc_azp_p1", ""), ("sc_azn_p1", "mirror"), ("sc_azn_n1", "mirror")],
]

# Sampling switches, column source, vcm divider and pixel above the array
UPPER = [
    [("sc_shr_n", ""), ("sc_shr_p", ""), ("sc_amp_n", "centre"), ("sc_shs_p", "mirror"), ("sc_shs_n", "mirror")],
    [("sc_shr_inv_n", ""), ("sc_shr_inv_p", ""), ("sc_amp_p", "centre"), ("sc_shs_inv_p", "mirror"),
     ("sc_shs_inv_n", "mirror")],
    [("sc_amp_inv_n", ""), ("sc_amp_inv_p", ""), ("pixel_diode", "")],
    [("load", "centre")],
    [("vcm_top", ""), ("vcm_bottom", "mirror")],
    [("pixel_transfer", ""), ("pixel_reset", ""), ("pixel_follower", ""), ("pixel_select", "")],
]


def subcircuits():
    """Ports and instances of each subcircuit that the strip's schematics define."""
    found = {}
    for path in SCHEMATICS.values():
        for subcircuit in read(path.read_text()).subcircuits.values():
            lines = []
            for instance in subcircuit.instances.values():
                if instance.parameters:
                    raise ValueError(f"{path}: {instance.name} carries parameters, which a primitive's name holds")
                lines.append([instance.name, *instance.nodes, instance.cell])
            found[subcircuit.name] = (list(subcircuit.ports), lines)
    return found


def flat_instances(top=NAME):
    """(name, cell, nets) of every primitive under `top`, nets named in the top's frame."""
    defined = subcircuits()
    flat = []

    def walk(cell, nets, prefix):
        ports, lines = defined[cell]
        for words in lines:
            name, nodes, child = words[0][1:], words[1:-1], words[-1]
            local = [nets.get(node, f"{prefix}{node}") for node in nodes]
            if child in defined:
                child_ports = defined[child][0]
                if len(child_ports) != len(local):
                    raise ValueError(f"{prefix}{name}: {len(local)} nets for the {len(child_ports)} ports of {child}")
                walk(child, dict(zip(child_ports, local)), f"{prefix}{name}_")
            else:
                flat.append((f"{prefix}{name}", child, local))

    ports = defined[top][0]
    walk(top, dict(zip(ports, ports)), "")
    return flat


def instances():
    made = {}
    for name, cell, nets in flat_instances():
        primitive = from_name(cell)
        if len(nets) != len(primitive.ports):
            raise ValueError(f"{name}: {len(nets)} nets for the {len(primitive.ports)} ports of {cell}")
        made[name] = Instance(name, primitive, dict(zip(primitive.ports, nets)))
    return made


def banded(made, bands):
    result = []
    for band in bands:
        entries = []
        for name, role in band:
            entries.append((replace(made.pop(name), mirrored=role == "mirror"), role))
        result.append(entries)
    return result


# Met5 lines across the array, and the trunks they land on. The top plates' lines run over the array's side strips, where they cross no unit of another
# group (the extraction puts a line over a unit on that unit's bottom plate), vcm's over the gap
# between the unit columns, and vbn's and vss's over the units
LINES = {"inn": -10.5, "inp": 10.5, "vcm": 0.0, "vbn": -3.5}
VSS_TRUNK = 3.5
OUTPUT_TRUNK = 2.1
PLATE_TRUNK = 2.1
UPPER_VDD = -6.3

# Empty trunk places beside the quiet and the floating nets, so that no other trunk runs next to them
KEEP = {"vcm": 2, "inn": 2, "inp": 2, "col": 2, "pd": 1, "pixel_fd": 1, "sc_rst": 1, "sc_sig": 1}
FD_TRUNK = 4.9

# Array 0.60 um from the strip's left edge, with its groups' nets
ARRAY_MARGIN = 0.60
ARRAY = "sc_caps"

# Gaps between the parts, which hold the via4 pads and the bars' stubs
GAP = 2.0
CAP_GAP = 3.2

# Capacitors above the upper part: the bottom plates keep 0.60 um from the strip's edge, like the
# array, and capm.2b between the rows
CAP_ENCLOSURE = 0.14
CAP_SPACE = 1.3
FD_CAP_X = 4.0

# Via4 and its landings (via4.1, via4.4, m5.1)
VIA4 = 0.80
PAD = 1.18
LINE = 1.60

# Via1 and its metal, for a stub that passes under an outer bar
VIA1, VIA1_METAL = 0.15, 0.16


def sections(made, low, high):
    """The autozero part with terminals `low` at its top, and the upper part with `high` at its bottom."""
    autozero_nets = {net for name, _ in sum(AUTOZERO, []) for net in made[name].nets.values()}
    upper_nets = {net for name, _ in sum(UPPER, []) for net in made[name].nets.values()}
    autozero = Block("strip_autozero", banded(made, AUTOZERO), sorted(autozero_nets), width=PITCH, labels=False,
                     terminals=[Terminal(net, x, "top") for net, x in low],
                     exits={"inn": ("top",), "inp": ("top",), "vcm": ("bottom", "top"), "outp": ("bottom",),
                            "outn": ("bottom",), "vdd": ("bottom",), "vss": ("bottom", "top"), "az": ("bottom",)},
                     fixed={"inn": LINES["inn"], "inp": LINES["inp"], "vcm": LINES["vcm"], "vss": VSS_TRUNK,
                            "outp": -OUTPUT_TRUNK, "outn": OUTPUT_TRUNK},
                     keep=KEEP)
    upper = Block("strip_upper", banded(made, UPPER), sorted(upper_nets), width=PITCH, labels=False,
                  terminals=[Terminal(net, x, "bottom") for net, x in high],
                  exits={"vcm": ("bottom", "top"), "vbn": ("bottom", "top"), "vss": ("bottom", "top"),
                         "pixel_fd": ("top",)},
                  fixed={"vcm": LINES["vcm"], "vbn": LINES["vbn"], "vss": VSS_TRUNK, "pixel_fd": FD_TRUNK,
                         "sc_rst": -PLATE_TRUNK, "sc_sig": PLATE_TRUNK, "vdd": UPPER_VDD},
                  keep=KEEP)
    if made:
        raise ValueError(f"instances in no band of the strip: {', '.join(sorted(made))}")
    return autozero, upper


class Strip:
    """The strip's parts stacked from the op-amp side: autozero switches, array, upper devices, capacitors."""

    def __init__(self, tech=None):
        self.tech = tech or default()
        self.made = instances()
        self.array = self.made.pop(ARRAY)
        self.caps = {name: self.made.pop(name) for name in ("load_cap", "pixel_fd_cap", "vcm_cap")}
        self.ports = {}

    def _bars(self, array_x, array_y):
        """Bottom-plate bars of the array in the strip's frame: net -> box, nets as the schematic names them."""
        bars = {}
        for port, net in self.array.nets.items():
            if port.startswith("bot_"):
                layer, box = self.array.cell.pins[port]
                bars[net] = (box[0] + array_x, box[1] + array_y, box[2] + array_x, box[3] + array_y)
        return bars

    def draw(self):
        tech = self.tech
        canvas = Canvas(f"{NAME}_body", tech.layers)
        array = self.array.cell
        ax0, ay0, ax1, ay1 = array.box
        array_x = snap(-PITCH / 2 + ARRAY_MARGIN - ax0)

        # Autozero switches, their terminals under the bars below the array
        bars_local = self._bars(array_x, 0.0)
        below = sorted((net for net in bars_local if bars_local[net][1] < 0), key=lambda net: bars_local[net][1])
        above = sorted((net for net in bars_local if bars_local[net][1] >= 0), key=lambda net: -bars_local[net][3])
        outer_low, inner_low = below
        outer_high, inner_high = above
        terminal_x = {
            outer_low: snap(bars_local[outer_low][0] + 0.2),
            inner_low: snap((bars_local[inner_low][0] + bars_local[inner_low][2]) / 2),
            outer_high: snap(bars_local[outer_high][0] + 0.2),
            inner_high: snap((bars_local[inner_high][0] + bars_local[inner_high][2]) / 2),
        }
        autozero, upper = self._blocks(terminal_x, (outer_low, inner_low), (outer_high, inner_high))
        autozero.draw()
        canvas.place(autozero.top, (0, 0))
        low_top = autozero.height

        # Array above the autozero switches
        array_y = snap(low_top + GAP - ay0)
        canvas.place(array.body, (array_x, array_y))
        bars = self._bars(array_x, array_y)
        array_top = snap(ay1 + array_y)

        # Upper devices above the array
        upper.draw()
        upper_y = snap(array_top + GAP)
        canvas.place(upper.top, (0, upper_y))

        # Stubs from the bars to the terminals
        self._stub(canvas, terminal_x[outer_low], bars[outer_low][1], low_top)
        self._jog(canvas, terminal_x[inner_low], bars[inner_low], bars[outer_low][1] - 0.4, low_top)
        self._stub(canvas, terminal_x[outer_high], bars[outer_high][3], upper_y)
        self._jog(canvas, terminal_x[inner_high], bars[inner_high], bars[outer_high][3] + 0.4, upper_y)

        # Met5 lines: top plates down to the autozero trunks, vcm and vbn across the array
        lanes = {}
        for port, net in self.array.nets.items():
            if port.startswith("top_"):
                lanes.setdefault(net, []).append(self._lane(port, array_x, array_y))
        pad_low = snap(low_top + PAD / 2 + 0.1)
        pad_high = snap(upper_y - PAD / 2 - 0.1)
        for net in ("inn", "inp"):
            x = LINES[net]

            # Land on each lane, or where a lane stops short of the line, at its end with a met5 jog
            for low, high, y in lanes[net]:
                if low + PAD / 2 <= x <= high - PAD / 2:
                    self._via4(canvas, x, y)
                    continue
                end = snap(low + PAD / 2 + 0.01 if x < low else high - PAD / 2 - 0.01)
                self._via4(canvas, end, y)
                canvas.rect("met5", min(x, end) - LINE / 2, y - LINE / 2, max(x, end) + LINE / 2, y + LINE / 2)
            self._via4(canvas, x, pad_low)
            canvas.rect("met4", x - 0.17, low_top - 0.01, x + 0.17, pad_low)
            top = max(y for _, _, y in lanes[net])
            line = canvas.rect("met5", x - LINE / 2, 0.0, x + LINE / 2, top + LINE / 2)
            self.ports[net] = ("met5", (line[0], 0.0, line[2], LINE))
        for net in ("vcm", "vbn", "vss"):
            x = LINES.get(net, VSS_TRUNK)
            self._via4(canvas, x, pad_high)
            canvas.rect("met4", x - 0.17, pad_high, x + 0.17, upper_y + 0.01)
            bottom = pad_low - LINE / 2 if net in ("vss", "vcm") else 0.0
            if net in ("vcm", "vss"):
                self._via4(canvas, x, pad_low)
                canvas.rect("met4", x - 0.17, low_top - 0.01, x + 0.17, pad_low)
            line = canvas.rect("met5", x - LINE / 2, bottom, x + LINE / 2, pad_high + LINE / 2)
            if net == "vbn":
                self.ports[net] = ("met5", (line[0], 0.0, line[2], LINE))

        # Array vss from the upper part's vss trunk
        _, vss_plate = array.pins["vss"]
        canvas.rect("met4", VSS_TRUNK - 0.17, vss_plate[3] + array_y - 0.5, VSS_TRUNK + 0.17, upper_y + 0.01)

        # Capacitors above the upper devices
        top = self._capacitors(canvas, snap(upper_y + upper.height))

        # Ports: the autozero trunks at the bottom edge, the upper part's trunks where they run
        for record in autozero.port_records:
            if record.net in ("outp", "outn", "vcm", "vdd", "vss", "az"):
                self.ports.setdefault(record.net, (record.layer, record.box))
        for record in upper.port_records:
            if record.net in PORTS and record.net not in self.ports:
                box = (record.box[0], record.box[1] + upper_y, record.box[2], record.box[3] + upper_y)
                self.ports[record.net] = (record.layer, box)
        upper_vdd = [r for r in upper.port_records if r.net == "vdd"]
        missing = [net for net in PORTS if net not in self.ports]
        if missing:
            raise ValueError(f"the strip's ports {', '.join(missing)} have no metal")
        self.labels = [(net, *self.ports[net]) for net in PORTS]
        for record in upper_vdd:
            box = (record.box[0], record.box[1] + upper_y, record.box[2], record.box[3] + upper_y)
            self.labels.append(("vdd", record.layer, box))
        self.body = canvas.cell
        self.top = Canvas(NAME, tech.layers).cell
        self.top.add(gdstk.Reference(self.body))
        for net, layer, box in self.labels:
            label(self.top, tech.layers, layer, net, box)
        self.height = top
        self.sections = (autozero, upper)
        self.section_y = (0.0, upper_y)
        return canvas.cell

    def _blocks(self, terminal_x, low, high):
        return sections(self.made, [(net, terminal_x[net]) for net in low], [(net, terminal_x[net]) for net in high])

    def _lane(self, port, array_x, array_y):
        """x extent and centre height of the met4 lane that holds a top-plate pin, in the strip's frame."""
        _, pin = self.array.cell.pins[port]
        number, purpose = self.tech.layers["met4"]
        for polygon in self.array.cell.body.polygons:
            if (polygon.layer, polygon.datatype) != (number, purpose):
                continue
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if x0 <= pin[0] + 1e-6 and x1 >= pin[2] - 1e-6 and abs(y0 - pin[1]) < 1e-6 and abs(y1 - pin[3]) < 1e-6:
                return (x0 + array_x, x1 + array_x, (y0 + y1) / 2 + array_y)
        raise ValueError(f"the array has no met4 lane under its pin {port}")

    def _stub(self, canvas, x, bar_edge, block_edge):
        low, high = sorted((bar_edge, block_edge))
        canvas.rect("met2", x - 0.13, low - 0.01, x + 0.13, high + 0.01)

    def _jog(self, canvas, x, bar, beyond, block_edge):
        """A stub from an inner bar on met1 under the outer one, up or down to met2 beyond it."""
        middle = (bar[1] + bar[3]) / 2
        for y in (middle, beyond):
            canvas.rect("via", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
            canvas.rect("met2", x - VIA1_METAL, y - VIA1_METAL, x + VIA1_METAL, y + VIA1_METAL)
        low, high = sorted((middle, beyond))
        canvas.rect("met1", x - VIA1_METAL, low - VIA1_METAL, x + VIA1_METAL, high + VIA1_METAL)
        self._stub(canvas, x, beyond, block_edge)

    def _via4(self, canvas, x, y):
        canvas.rect("met4", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        canvas.rect("via4", x - VIA4 / 2, y - VIA4 / 2, x + VIA4 / 2, y + VIA4 / 2)
        canvas.rect("met5", x - LINE / 2, y - LINE / 2, x + LINE / 2, y + LINE / 2)

    def _capacitors(self, canvas, base):
        """The column source's and the floating diffusion's capacitors in a row, vcm's above; vss under them."""
        edge = snap(-PITCH / 2 + ARRAY_MARGIN + CAP_ENCLOSURE)
        row = snap(base + CAP_GAP)
        load, fd, vcm = (self.caps[name].cell for name in ("load_cap", "pixel_fd_cap", "vcm_cap"))
        upper_row = snap(row + load.box[3] + CAP_SPACE + CAP_ENCLOSURE)
        places = {"load_cap": (edge, row), "pixel_fd_cap": (FD_CAP_X, row), "vcm_cap": (edge, upper_row)}
        for name, origin in places.items():
            canvas.place(self.caps[name].cell.body, origin)

        # Top plates on the trunks that come up from the upper part
        for net, name in (("vbn", "load_cap"), ("pixel_fd", "pixel_fd_cap"), ("vcm", "vcm_cap")):
            x = LINES.get(net, FD_TRUNK)
            canvas.rect("met4", x - 0.17, base - 0.01, x + 0.17, places[name][1] + 1.0)

        # Bottom-plate leads down to one met3 bar, tied to the vss trunk
        bar_low, bar_high = snap(row - 2.0), snap(row - 1.5)
        leads = []
        for name, (x, y) in places.items():
            _, box = self.caps[name].cell.pins["bottom"]
            leads.append((snap(box[0] + x), snap(box[2] + x)))
            canvas.rect("met3", box[0] + x, bar_low, box[2] + x, box[1] + y + 0.01)
        canvas.rect("met3", min(low for low, _ in leads), bar_low, max(high for _, high in leads), bar_high)
        middle = snap((bar_low + bar_high) / 2)
        canvas.rect("met4", VSS_TRUNK - 0.17, base - 0.01, VSS_TRUNK + 0.17, middle + 0.2)
        canvas.rect("via3", VSS_TRUNK - 0.1, middle - 0.1, VSS_TRUNK + 0.1, middle + 0.1)
        return snap(upper_row + vcm.box[3])

    def write_gds(self, path):
        write_gds(self.top, path)


def layout():
    drawn = Strip()
    drawn.draw()
    return drawn


# Strips of the pitch cell: translated neighbours, then a mirrored one between two translated ones,
# so each edge meets each other edge once
PITCH_MIRRORED = (False, False, True, False)
PITCH_NAME = "strip_pitch"
BRIDGE = (-1.5, -1.0)


class Pitch:
    """Four strips at the pixel pitch for DRC between neighbours; their vss trunks joined below them."""

    def __init__(self, tech=None):
        self.strip = Strip(tech)
        self.tech = self.strip.tech

    def draw(self):
        self.strip.draw()
        body, tech = self.strip.body, self.tech
        canvas = Canvas(PITCH_NAME, tech.layers)
        vss_x = []
        for index, mirrored in enumerate(PITCH_MIRRORED):
            centre = snap(index * PITCH)
            if mirrored:
                canvas.cell.add(gdstk.Reference(body, (centre, 0), rotation=math.pi, x_reflection=True))
            else:
                canvas.place(body, (centre, 0))

            def place(box, centre=centre, mirrored=mirrored):
                if mirrored:
                    return (snap(centre - box[2]), box[1], snap(centre - box[0]), box[3])
                return (snap(centre + box[0]), box[1], snap(centre + box[2]), box[3])

            for net, layer, box in self.strip.labels:
                if net != "vss":
                    label(canvas.cell, tech.layers, layer, f"{net}{index}", place(box))
            vss = place(dict((net, box) for net, _, box in self.strip.labels)["vss"])
            vss_x.append((vss[0] + vss[2]) / 2)
            canvas.rect("met4", vss[0], BRIDGE[0], vss[2], 0.01)
        bridge = canvas.rect("met4", min(vss_x) - 0.17, BRIDGE[0], max(vss_x) + 0.17, BRIDGE[1])
        label(canvas.cell, tech.layers, "met4", "vss", bridge)
        self.top = canvas.cell
        return canvas.cell

    def write_gds(self, path):
        write_gds(self.top, path)


def pitch_layout():
    drawn = Pitch()
    drawn.draw()
    return drawn


if __name__ == "__main__":
    path = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/strip.gds")
    drawn = layout()
    drawn.write_gds(path)
    print(f"strip: {path}, {drawn.height} um tall")
