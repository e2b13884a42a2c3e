"""Fully differential folded-cascode op-amp layout."""

import sys
from dataclasses import replace
from pathlib import Path

from tuplecolumn.block import Block, Instance
from tuplecolumn.kit.names import from_name

NAME = "opamp"
PORTS = ["inp", "inn", "outp", "outn", "vcm", "vbn", "vdd", "vss"]

# Instances of blocks/opamp/opamp.spice: name, primitive, nets in the primitive's port order
DEVICES = [
    ("core_p", "pair_pfet_w4_l16_f4_d1_abba_cs", "vbp vbn vbp vbp vdd vdd"),
    ("core_n1", "mos_nfet_w8_l4_f1_d1", "vbn vbn vss vss"),
    ("core_n4", "mos_nfet_w8_l4_f4_d1", "vbp vbn rs vss"),
    ("core_r", "res_xhigh_po_w2p85_l16p5_s4", "rs vss vss"),
    ("start_up1", "mos_pfet_w0p5_l20_f1_d1", "s3 vss vdd vdd"),
    ("start_up2", "mos_pfet_w0p5_l20_f1_d1", "st vss s3 vdd"),
    ("start_sense", "mos_nfet_w4_l0p5_f2_d1", "st vbn vss vss"),
    ("start_kick", "mos_nfet_w1_l1_f1_d1", "vbp st vss vss"),
    ("bias_pc", "mos_pfet_w1_l10_f1_d1", "vbpc vbpc vdd vdd"),
    ("bias_pc_sink", "mos_nfet_w4_l4_f1_d1", "vbpc vbn vss vss"),
    ("bias_nc", "mos_nfet_w1_l16_f1_d1", "vbnc vbnc vss vss"),
    ("bias_nc_source", "mos_pfet_w4_l16_f2_d1", "vbnc vbp vdd vdd"),
    ("bias_f", "mos_pfet_w4_l4_f1_d1", "vbpf vbpf vdd vdd"),
    ("bias_f_sink", "mos_nfet_w8_l4_f1_d1", "vbpf vbn vss vss"),
    ("tail", "mos_nfet_w8_l4_f18_d1", "tail vbn vss vss"),
    ("pair", "pair_nfet_w10_l1_f4_d1_abba_cs", "fn fp inp inn tail vss"),
    ("fold1", "mos_pfet_w4_l4_f14_d1", "fn vbpf vdd vdd"),
    ("fold2", "mos_pfet_w4_l4_f14_d1", "fp vbpf vdd vdd"),
    ("cascode_p", "pair_pfet_w4_l0p5_f2_d1_abab_ss", "outn outp vbpc vbpc fn fp vdd"),
    ("cascode_n", "pair_nfet_w4_l1_f2_d1_abab_ss", "outn outp vbnc vbnc sn sp vss"),
    ("sink", "pair_nfet_w2_l0p5_f10_d1_abab_cs", "sn sp cmfb cmfb vss vss"),
    ("sink_ref", "mos_nfet_w2_l0p5_f4_d1", "cmfb cmfb vss vss"),
    ("cm_tail1", "mos_nfet_w8_l4_f1_d1", "ct1 vbn vss vss"),
    ("cm_tail2", "mos_nfet_w8_l4_f1_d1", "ct2 vbn vss vss"),
    ("cm_pair1", "pair_nfet_w2_l1_f1_d1_abab_cs", "cd vdd outp vcm ct1 vss"),
    ("cm_pair2", "pair_nfet_w2_l1_f1_d1_abab_cs", "cd vdd outn vcm ct2 vss"),
    ("cm_mirror", "pair_pfet_w2_l1_f1_d1_abab_cs", "cd cmfb cd cd vdd vdd"),
    ("cm_mirror2", "mos_pfet_w2_l1_f1_d1", "cmfb cd vdd vdd"),
]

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
    """Instances of DEVICES, each with its primitive rebuilt from the cell name."""
    made = {}
    for name, cell, nets in DEVICES:
        primitive = from_name(cell)
        nets = nets.split()
        if len(nets) != len(primitive.ports):
            raise ValueError(f"{name}: {len(nets)} nets for the {len(primitive.ports)} ports of {cell}")
        made[name] = Instance(name, primitive, dict(zip(primitive.ports, nets)))
    return made


def block():
    made = instances()
    bands = []
    for band in BANDS:
        entries = []
        for name, role in band:
            instance = replace(made.pop(name), mirrored=role == "mirror",
                               sides={port: "bottom" for port in DOWN.get(name, ())})
            entries.append((instance, role))
        bands.append(entries)
    if made:
        raise ValueError(f"instances in no band: {', '.join(made)}")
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
