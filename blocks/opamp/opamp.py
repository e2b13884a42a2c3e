"""Fully differential folded-cascode op-amp layout."""

import sys
from dataclasses import replace
from pathlib import Path

from tuplecolumn.block import Block, Instance
from tuplecolumn.kit.names import from_name
from tuplecolumn.spice import read

NAME = "opamp"
PORTS = ["inp", "inn", "outp", "outn", "vcm", "vbn", "vdd", "vss"]

SCHEMATIC = Path(__file__).with_name("opamp.spice")

# Bands from the bottom: (instance, role), role "centre" on the axis, "mirror" drawn reflected;
# a band with no centre entry is centred as a whole
BANDS = [
    [("cm_tail1", ""), ("tail", "centre"), ("cm_tail2", "mirror")],
    [("core_n4", ""), ("cm_pair1", ""), ("pair", "centre"), ("cm_pair2", "mirror"), ("core_n1", ""),
     ("core_r", "")],
    [("fold1", ""), ("fold2", "mirror")],
    [("bias_nc_source", ""), ("cascode_p", "centre"), ("cm_mirror", ""), ("cm_mirror2", ""), ("bias_f", "")],
    [("bias_nc", ""), ("cascode_n", "centre"), ("bias_pc", "")],
    [("bias_pc_sink", ""), ("sink_ref", ""), ("sink", "centre"), ("start_sense", ""), ("start_kick", ""),
     ("bias_f_sink", "")],
    [("core_p", "centre")],
    [("start_up1", ""), ("start_up2", "")],
]

# Ports that leave their instance downward; the others leave upward
DOWN = {"core_r": ("a", "b")}

# Devices of the two halves, (instance, device) against its mirror image about the axis. The
# input pair is ABBA, so each of its devices is its own mirror image.
HALVES = [
    (("pair", "A"), ("pair", "A")),
    (("pair", "B"), ("pair", "B")),
    (("fold1", "M"), ("fold2", "M")),
    (("cascode_p", "A"), ("cascode_p", "B")),
    (("cascode_n", "A"), ("cascode_n", "B")),
    (("sink", "A"), ("sink", "B")),
    (("cm_pair1", "A"), ("cm_pair2", "A")),
    (("cm_pair1", "B"), ("cm_pair2", "B")),
    (("cm_tail1", "M"), ("cm_tail2", "M")),
]

# Nets whose trunks mirror each other
PAIRS = [("inp", "inn"), ("outp", "outn"), ("fn", "fp"), ("sn", "sp"), ("ct1", "ct2")]


def instances():
    """Instances of SCHEMATIC without their X, each with its primitive rebuilt from the cell name."""
    made = {}
    for instance in read(SCHEMATIC.read_text()).subcircuit(NAME).instances.values():
        name = instance.name[1:]
        if instance.name[0] not in "xX" or instance.parameters:
            raise ValueError(f"{instance.name}: only a kit primitive without parameters can be drawn")
        primitive = from_name(instance.cell)
        if len(instance.nodes) != len(primitive.ports):
            raise ValueError(f"{name}: {len(instance.nodes)} nets for the {len(primitive.ports)} ports "
                             f"of {instance.cell}")
        made[name] = Instance(name, primitive, dict(zip(primitive.ports, instance.nodes)))
    return made


def block():
    made = instances()

    # every instance of the schematic in exactly one band
    placed = [name for band in BANDS for name, _ in band]
    problems = []
    for what, names in (("in no band", [name for name in made if name not in placed]),
                        (f"in a band but not in {SCHEMATIC.name}", [name for name in placed if name not in made]),
                        ("in two bands", sorted({name for name in placed if placed.count(name) > 1})),
                        (f"in DOWN but not in {SCHEMATIC.name}", [name for name in DOWN if name not in made])):
        if names:
            problems.append(f"instances {what}: {', '.join(names)}")
    if problems:
        raise ValueError("; ".join(problems))

    bands = []
    for band in BANDS:
        entries = []
        for name, role in band:
            instance = replace(made[name], mirrored=role == "mirror",
                               sides={port: "bottom" for port in DOWN.get(name, ())})
            entries.append((instance, role))
        bands.append(entries)
    return Block(NAME, bands, PORTS, PAIRS)


def layout():
    """The drawn block, its top cell named after the op-amp."""
    drawn = block()
    drawn.draw()
    return drawn


if __name__ == "__main__":
    path = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/opamp.gds")
    drawn = layout()
    drawn.write_gds(path)
    print(f"opamp: {path}")
