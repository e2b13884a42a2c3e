"""Column layout: the strip over the op-amp."""

import importlib.util
import sys
from pathlib import Path

import gdstk

from tuplecolumn.layout import Canvas, label, snap, write_gds

NAME = "column"
BLOCKS = Path(__file__).resolve().parents[1]
PORTS = ["vdd", "vddpix", "vss", "pd", "col", "sel", "tx", "rst_n", "shr", "shs", "az", "amp", "outp", "outn"]

# Strip ports that the column passes on as they are
PASSED = ["vddpix", "pd", "col", "sel", "tx", "rst_n", "shr", "shs", "az", "amp"]

# Inner nets that the benches probe, labelled so that a faulty layout's netlist keeps their names
PROBED = {"vcm": "vcm", "inp": "inp", "inn": "inn", "pixel_fd": "xstrip_xpixel_fd"}


def _module(name):
    spec = importlib.util.spec_from_file_location(f"blocks_{name}", BLOCKS / name / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


OPAMP = _module("opamp")
STRIP = _module("strip")

# Junction between the op-amp's top edge and the strip's bottom edge, heights above the op-amp.
# Met3 lanes carry the nets sideways, met4 runs up, and met5 takes the strip's inn, inp and vbn lines.
LANE_VBN = 0.8
LANE_VSS = 1.45
VIA4_ROW = 3.2
LANE_HIGH = 4.6
JUNCTION = 5.6

# Side vdd, 17.5 um left of the strip, up to the via4 on the upper part's vdd trunk (strip frame).
# At 5.5 um it coupled 0.9 fF onto the ends of the array's inn lanes. It joins the op-amp's vdd trunk
# at JOG, where no met3 lane and no device lies under its met5, because a jog at the trunk's end ran
# along an inn lane and coupled 1.3 fF of vdd onto inn
SIDE_VDD = -30.0
JOG = 97.0
UPPER_VDD = (-6.3, 144.3)

# Wire and cut sizes (met3 and met4 0.34 um, via3 0.2 um, via4 0.8 um in a 1.18 um met4 pad)
WIRE = 0.34
VIA3, VIA3_END = 0.20, 0.09
VIA4, PAD, LINE = 0.80, 1.18, 1.60


class Column:
    """The op-amp, flipped so its input pair faces the strip, the junction, and the strip above."""

    def __init__(self, tech=None):
        self.strip = STRIP.Strip(tech)
        self.tech = self.strip.tech
        self.opamp = OPAMP.block()
        self.opamp.labels = False

    def draw(self):
        tech = self.tech
        self.opamp.draw()
        self.strip.draw()
        canvas = Canvas(NAME, tech.layers)
        self.canvas = canvas

        # Op-amp upside down, its input pair at the top
        base = snap(self.opamp.height)
        canvas.cell.add(gdstk.Reference(self.opamp.top, (0, base), x_reflection=True))
        ends = {}
        for record in self.opamp.port_records:
            x = snap((record.box[0] + record.box[2]) / 2)
            ends[record.net] = (x, snap(base - record.box[1]))

        # Strip above the junction
        strip_y = snap(base + JUNCTION)
        canvas.place(self.strip.body, (0, strip_y))
        self.strip_y = strip_y
        at = {name: snap(base + height) for name, height in
              (("vbn", LANE_VBN), ("vss", LANE_VSS), ("via4", VIA4_ROW), ("high", LANE_HIGH))}
        shapes = {}

        def rise(net, x, low, high):
            shapes.setdefault(net, []).append(canvas.rect("met4", x - WIRE / 2, low, x + WIRE / 2, high))

        def lane(x0, x1, y):
            low, high = sorted((x0, x1))
            canvas.rect("met3", low - VIA3 / 2 - VIA3_END, y - WIRE / 2, high + VIA3 / 2 + VIA3_END, y + WIRE / 2)
            for x in (x0, x1):
                self._via3(x, y)

        def via4(x, y):
            canvas.rect("met4", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
            canvas.rect("via4", x - VIA4 / 2, y - VIA4 / 2, x + VIA4 / 2, y + VIA4 / 2)
            canvas.rect("met5", x - LINE / 2, y - LINE / 2, x + LINE / 2, y + LINE / 2)

        def line(x0, y0, x1, y1):
            canvas.rect("met5", min(x0, x1) - LINE / 2, min(y0, y1) - LINE / 2,
                        max(x0, x1) + LINE / 2, max(y0, y1) + LINE / 2)

        overlap = VIA3 / 2 + VIA3_END

        # Outputs straight up
        for net in ("outp", "outn"):
            x, top = ends[net]
            rise(net, x, top, strip_y + 0.01)

        # Inputs up to the via4 row, then on met5 out to the strip's lines
        strip_lines = {net: snap((box[0] + box[2]) / 2) for net, layer, box in self.strip.labels
                       if layer == "met5"}
        row = at["via4"]
        for net in ("inn", "inp"):
            x, top = ends[net]
            rise(net, x, top, row)
            via4(x, row)
            via4(strip_lines[net], row)
            line(x, row, strip_lines[net], row)
            line(strip_lines[net], row, strip_lines[net], strip_y + LINE / 2)

        # vbn: a lane under everything to the strip's vbn line
        x, top = ends["vbn"]
        rise("vbn", x, top, at["vbn"] + overlap)
        lane(x, strip_lines["vbn"], at["vbn"])
        rise("vbn", strip_lines["vbn"], at["vbn"] - overlap, row)
        via4(strip_lines["vbn"], row)
        line(strip_lines["vbn"], row, strip_lines["vbn"], strip_y + LINE / 2)

        # vcm and vss change places: vcm over on met5, vss round on two lanes
        strip_trunks = {net: snap((box[0] + box[2]) / 2) for net, layer, box in self.strip.labels
                        if layer == "met4" and box[1] == 0.0}
        x, top = ends["vcm"]
        rise("vcm", x, top, row)
        via4(x, row)
        via4(strip_trunks["vcm"], row)
        line(x, row, strip_trunks["vcm"], row)
        rise("vcm", strip_trunks["vcm"], row, strip_y + 0.01)
        x, top = ends["vss"]
        detour = snap(strip_trunks["vss"] + 1.4)
        rise("vss", x, top, at["vss"] + overlap)
        lane(x, detour, at["vss"])
        rise("vss", detour, at["vss"] - overlap, at["high"] + overlap)
        lane(detour, strip_trunks["vss"], at["high"])
        rise("vss", strip_trunks["vss"], at["high"] - overlap, strip_y + 0.01)

        # vdd: the side line from the op-amp's trunk, which stays clear of inn, and the strip's lower
        # piece on a lane
        x, _ = ends["vdd"]
        low = JOG
        via4(x, low)
        via4(SIDE_VDD, low)
        line(x, low, SIDE_VDD, low)
        lane(SIDE_VDD, strip_trunks["vdd"], at["high"])
        rise("vdd", strip_trunks["vdd"], at["high"] - overlap, strip_y + 0.01)

        # Side vdd up past the array to the upper part's vdd trunk
        upper_x, upper_y = UPPER_VDD[0], snap(strip_y + UPPER_VDD[1])
        rise("vdd", SIDE_VDD, low, upper_y)
        via4(SIDE_VDD, upper_y)
        via4(upper_x, upper_y)
        line(SIDE_VDD, upper_y, upper_x, upper_y)

        # Labels: ports on the junction and the strip, probed inner nets
        self.labels = []
        for net in ("outp", "outn", "vss", "vdd", "vcm", "inp", "inn"):
            box = max(shapes[net], key=lambda box: box[3] - box[1])
            self.labels.append((PROBED.get(net, net), "met4", box))
        for net, layer, box in self.strip.labels:
            if net in PASSED and net not in [text for text, _, _ in self.labels]:
                self.labels.append((net, layer, (box[0], box[1] + strip_y, box[2], box[3] + strip_y)))
        _, upper = self.strip.sections
        fd = next(record for record in upper.port_records if record.net == "pixel_fd")
        offset = strip_y + self.strip.section_y[1]
        self.labels.append((PROBED["pixel_fd"], fd.layer,
                            (fd.box[0], fd.box[1] + offset, fd.box[2], fd.box[3] + offset)))
        for text, layer, box in self.labels:
            label(canvas.cell, tech.layers, layer, text, box)
        missing = [net for net in PORTS if net not in [text for text, _, _ in self.labels]]
        if missing:
            raise ValueError(f"the column's ports {', '.join(missing)} have no label")

        self.top = canvas.cell
        (x0, y0), (x1, y1) = self.top.bounding_box()
        self.width, self.height = snap(x1 - x0), snap(y1 - y0)
        return canvas.cell

    def _via3(self, x, y):
        self.canvas.rect("via3", x - VIA3 / 2, y - VIA3 / 2, x + VIA3 / 2, y + VIA3 / 2)

    def write_gds(self, path):
        write_gds(self.top, path)


def layout():
    drawn = Column()
    drawn.draw()
    return drawn


if __name__ == "__main__":
    path = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/column.gds")
    drawn = layout()
    drawn.write_gds(path)
    print(f"column: {path}, {drawn.width} um x {drawn.height} um")
