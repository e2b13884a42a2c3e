"""SKY130 layers and the design rules the generators use."""

# GDS layer and purpose numbers
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "urpm": (79, 20),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.label": (71, 5),
    "met4.pin": (71, 16),
    "via4": (71, 44),
    "met5": (72, 20),
    "met5.label": (72, 5),
    "met5.pin": (72, 16),
    "capm": (89, 44),
    "areaid.diode": (81, 23),
    "prbndry": (235, 4),
}

# Rule values in um, keyed by the rule ID of the SKY130 design rule manual
RULES = {
    "grid": 0.005,
    "nwell.1": 0.84,       # width
    "nwell.2a": 1.27,      # spacing
    "difftap.1": 0.15,     # diff or tap width
    "difftap.2": 0.42,     # transistor width
    "difftap.3": 0.27,     # diff and tap spacing
    "difftap.8": 0.18,     # nwell enclosure of p+ diff
    "difftap.9": 0.34,     # n+ diff spacing to nwell
    "difftap.10": 0.18,    # nwell enclosure of n+ tap
    "difftap.11": 0.13,    # p+ tap spacing to nwell
    "poly.1a": 0.15,       # poly width and least gate length
    "poly.2": 0.21,        # poly spacing
    "poly.4": 0.075,       # poly spacing to diff
    "poly.7": 0.25,        # diff extension beyond a gate
    "poly.8": 0.13,        # poly extension beyond diff
    "licon.1": 0.17,       # licon size
    "licon.1b": 0.19,      # poly resistor contact width
    "licon.1c": 2.0,       # poly resistor contact length
    "licon.2": 0.17,       # licon spacing
    "licon.2c": 0.51,      # poly resistor contact spacing, also licon.2d
    "licon.5a": 0.04,      # diff enclosure of licon
    "licon.5c": 0.06,      # diff enclosure of licon, one direction
    "licon.7": 0.12,       # tap enclosure of licon, one direction
    "licon.8": 0.05,       # poly enclosure of licon
    "licon.8a": 0.08,      # poly enclosure of licon, one direction
    "licon.9": 0.235,      # poly licon spacing to p+ diff, with psdm.5a
    "licon.11": 0.055,     # diff licon spacing to gate
    "licon.14": 0.19,      # poly licon spacing to diff
    "licon.15": 0.10,      # npc enclosure of poly licon
    "npc.1": 0.27,         # npc width
    "rpm.3": 0.20,         # urpm enclosure of a poly resistor
    "urpm.1a": 1.27,       # urpm width
    "nsd.1": 0.38,         # implant width and spacing
    "nsd.5a": 0.125,       # implant enclosure of diff or tap
    "li.1": 0.17,          # li1 width
    "li.3": 0.17,          # li1 spacing
    "li.5": 0.08,          # li1 enclosure of licon, one direction
    "li.6": 0.0561,        # li1 area
    "ct.1": 0.17,          # mcon size
    "ct.2": 0.19,          # mcon spacing
    "m1.1": 0.14,          # met1 width
    "m1.2": 0.14,          # met1 spacing
    "m1.4": 0.03,          # met1 enclosure of mcon
    "m1.5": 0.06,          # met1 enclosure of mcon, one direction
    "m1.6": 0.083,         # met1 area
    "m1.3ab": 0.28,        # spacing to met1 wider than 3 um
    "via.1a": 0.15,        # via1 size
    "via.2": 0.17,         # via1 spacing
    "via.4a": 0.055,       # met1 enclosure of via1
    "via.5a": 0.085,       # met1 enclosure of via1, one direction
    "m2.1": 0.14,          # met2 width
    "m2.2": 0.14,          # met2 spacing
    "m2.4": 0.055,         # met2 enclosure of via1
    "m2.5": 0.085,         # met2 enclosure of via1, one direction
    "m2.6": 0.0676,        # met2 area
    "m2.3ab": 0.28,        # spacing to met2 wider than 3 um
    "via2.1a": 0.20,       # via2 size
    "via2.2": 0.20,        # via2 spacing
    "via2.4": 0.04,        # met2 enclosure of via2
    "via2.4a": 0.085,      # met2 enclosure of via2, one direction
    "m3.1": 0.30,          # met3 width
    "m3.2": 0.30,          # met3 spacing
    "m3.3cd": 0.40,        # spacing to met3 wider than 3 um
    "m3.4": 0.065,         # met3 enclosure of via2
    "via2.5": 0.085,       # met3 enclosure of via2, one direction
    "m3.6": 0.24,          # met3 area
    "via3.1": 0.20,        # via3 size
    "via3.2": 0.20,        # via3 spacing
    "via3.4": 0.06,        # met3 enclosure of via3
    "via3.5": 0.09,        # met3 enclosure of via3, one direction
    "m4.1": 0.30,          # met4 width
    "m4.2": 0.30,          # met4 spacing
    "via4.1": 0.80,        # via4 size, exactly
    "via4.2": 0.80,        # via4 spacing
    "via4.4": 0.19,        # met4 enclosure of via4
    "m5.1": 1.60,          # met5 width
    "m5.2": 1.60,          # met5 spacing
    "m5.3": 0.31,          # met5 enclosure of via4
    "m5.4": 4.00,          # met5 area
    "m4.3": 0.065,         # met4 enclosure of via3
    "m4.4a": 0.24,         # met4 area
    "m4.5ab": 0.40,        # spacing to met4 wider than 3 um
    "capm.1": 1.0,         # capm width
    "capm.2a": 0.84,       # capm spacing
    "capm.2b": 1.2,        # spacing of met3 bottom plates
    "capm.3": 0.14,        # met3 enclosure of capm
    "capm.4": 0.14,        # capm enclosure of via3
    "capm.5": 0.14,        # capm spacing to via3
    "capm.8": 0.14,        # capm spacing to a via2 cut (Magic checks 0.1 um to the cut grown by via2.4)
    "capm.11": 1.34,       # capm spacing to unrelated met3, as Magic checks it (the KLayout deck asks 0.5)
}

# Rule IDs of each routing metal: width, spacing, spacing to wide metal, area
METAL_RULES = {
    "met1": ("m1.1", "m1.2", "m1.3ab", "m1.6"),
    "met2": ("m2.1", "m2.2", "m2.3ab", "m2.6"),
    "met3": ("m3.1", "m3.2", "m3.3cd", "m3.6"),
    "met4": ("m4.1", "m4.2", "m4.5ab", "m4.4a"),
}
WIDE = 3.0             # metal wider than this keeps the wide spacing

# Device models of the kit, by the names the primitives accept
DEVICES = {
    "nfet": {"model": "sky130_fd_pr__nfet_01v8", "implant": "nsdm", "well": None,
             "tap_implant": "psdm", "rail": "vss"},
    "pfet": {"model": "sky130_fd_pr__pfet_01v8", "implant": "psdm", "well": "nwell",
             "tap_implant": "nsdm", "rail": "vdd"},
}
