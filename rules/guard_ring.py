#!/usr/bin/env python3
"""Guard-ring rule for MOS gates, poly resistors and photodiodes."""

import argparse
import sys
import traceback
from pathlib import Path

import klayout.db as db

# GDS layer and purpose numbers of SKY130
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "nsdm": (93, 44),
    "areaid.diode": (81, 23),
    "psdm": (94, 20),
}

# Exit codes
PASS = 0
UNGUARDED = 1
CANNOT_RUN = 2
NO_DEVICE = 3
UNEXPECTED_DEVICE = 4

RING_FOR = {"nfet": "p+", "pfet": "n+", "poly resistor": "p+", "photodiode": "p+"}

EPILOG = """\
An nfet is a gate (poly AND diff) under nsdm and outside nwell, and it needs a
closed p+ tap ring (tap under psdm, outside nwell). A pfet is a gate under psdm
inside nwell, and it needs a closed n+ tap ring (tap under nsdm, inside nwell).
A poly resistor is poly under the resistor marker (66/13), and it needs a
closed p+ tap ring. A photodiode is diff under the diode marker (81/23) and
nsdm, outside nwell, and it needs a closed p+ tap ring. A device is guarded when it lies within a hole of a merged
tap polygon of that kind. A gate of neither MOS kind counts as unguarded.

exit codes:
  0  every device is guarded, or with --no-devices the cell holds none
  1  at least one device is unguarded or a gate is of no known kind
  2  the check could not run: bad arguments, a missing or unreadable file,
     no such top cell, or several top cells and no --top
  3  the cell holds no gate, poly resistor or photodiode, and --no-devices was not given
  4  --no-devices was given and the cell holds devices
"""


class CannotRun(Exception):
    pass


def say(text):
    print(f"guard_ring: {text}", flush=True)


def load(path, name):
    """The layout and the cell to check."""
    if not Path(path).is_file():
        raise CannotRun(f"{path} is missing or not a file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotRun(f"{path} cannot be read: {error}")
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise CannotRun(f"{path} has no cell named {name!r}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise CannotRun(f"{path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CannotRun(f"{path} has {len(tops)} top cells ({names}) and --top names none")
    return layout, tops[0]


def shapes(layout, cell):
    """Merged, flattened regions of the rule's layers."""
    regions = {}
    for name, (number, purpose) in LAYERS.items():
        index = layout.find_layer(number, purpose)
        if index is None:
            regions[name] = db.Region()
        else:
            regions[name] = db.Region(cell.begin_shapes_rec(index)).merged()
    return regions


def holes(region):
    """The holes of a merged region, each as a polygon of its own."""
    found = db.Region()
    for polygon in region.each():
        for index in range(polygon.holes()):
            found.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return found


def ring_count(region):
    return sum(1 for polygon in region.each() if polygon.holes())


def sorted_polygons(region):
    return sorted(region.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))


def place(polygon, dbu, what="gate"):
    box = polygon.bbox()
    x0, y0, x1, y1 = (value * dbu for value in (box.left, box.bottom, box.right, box.top))
    return f"{what} ({x0:.3f}, {y0:.3f})-({x1:.3f}, {y1:.3f}) um, centre ({(x0 + x1) / 2:.3f}, {(y0 + y1) / 2:.3f})"


def describe(polygon, layers):
    """Implant and well of a gate that is neither kind."""
    gate = db.Region(polygon)
    covered = {name: (gate - layers[name]).is_empty() for name in ("nsdm", "psdm", "nwell")}
    if covered["nsdm"] and covered["psdm"]:
        implant = "under nsdm and psdm"
    elif covered["nsdm"] or covered["psdm"]:
        implant = "under nsdm" if covered["nsdm"] else "under psdm"
    else:
        implant = "not wholly under nsdm or psdm"
    if covered["nwell"]:
        well = "inside nwell"
    elif (gate & layers["nwell"]).is_empty():
        well = "outside nwell"
    else:
        well = "across the nwell edge"
    return f"{implant}, {well}"


def check(layers):
    """Devices by kind, with those that no ring of their kind guards."""
    gates = (layers["poly"] & layers["diff"]).merged()
    kinds = {
        "nfet": gates.inside(layers["nsdm"]).not_overlapping(layers["nwell"]),
        "pfet": gates.inside(layers["psdm"]).inside(layers["nwell"]),
        "poly resistor": (layers["poly"] & layers["polyres"]).merged(),
        "photodiode": (layers["diff"] & layers["areaid.diode"]).merged().inside(layers["nsdm"])
                      .not_overlapping(layers["nwell"]),
    }
    unknown = gates - kinds["nfet"] - kinds["pfet"]

    # Merge the taps of each kind, so that a closed ring has a hole. Corners that
    # only touch are kept apart, because a ring joined at a point is open.
    taps = {
        "p+": ((layers["tap"] & layers["psdm"]) - layers["nwell"]).merged(True, 0),
        "n+": (layers["tap"] & layers["nsdm"] & layers["nwell"]).merged(True, 0),
    }

    unguarded = {kind: region.not_inside(holes(taps[RING_FOR[kind]])) for kind, region in kinds.items()}
    return gates, kinds, unknown, unguarded, taps


def run(args):
    layout, cell = load(args.gds, args.top)
    layers = shapes(layout, cell)
    gates, kinds, unknown, unguarded, taps = check(layers)
    dbu = layout.dbu
    resistors, diodes = kinds["poly resistor"], kinds["photodiode"]
    total = gates.count() + resistors.count() + diodes.count()
    bad = unknown.count() + sum(region.count() for region in unguarded.values())
    devices = f"{total} gates"
    if resistors.count() or diodes.count():
        parts = [f"{gates.count()} gates"] + [f"{region.count()} {what}" for region, what in
                                             ((resistors, "poly resistors"), (diodes, "photodiodes")) if region.count()]
        devices = f"{total} devices ({', '.join(parts)})"

    # Report one line per cell
    counts = ", ".join(f"{kinds[kind].count()} {kind}" for kind in ("nfet", "pfet"))
    found = f", {resistors.count()} poly resistors" if resistors.count() else ""
    found += f", {diodes.count()} photodiodes" if diodes.count() else ""
    rings = " and ".join(f"{ring_count(taps[kind])} {kind}" for kind in taps)
    say(f"{cell.name} ({args.gds}): {gates.count()} gates ({counts}, {unknown.count()} of no known kind){found}, "
        f"{total - bad} guarded, closed rings {rings}")

    # Check a cell that must hold no device
    if args.no_devices:
        if total:
            for polygon in sorted_polygons(gates):
                say(f"  device in a cell declared to hold none: {place(polygon, dbu)}")
            for polygon in sorted_polygons(resistors):
                say(f"  device in a cell declared to hold none: {place(polygon, dbu, 'poly resistor')}")
            for polygon in sorted_polygons(diodes):
                say(f"  device in a cell declared to hold none: {place(polygon, dbu, 'photodiode')}")
            say(f"{cell.name} FAILS: {devices}, but --no-devices was given")
            return UNEXPECTED_DEVICE
        say(f"{cell.name} passes: no gate, as declared")
        return PASS
    if not total:
        say(f"{cell.name} FAILS: no MOS gate found, no poly resistor and no photodiode (give --no-devices for a "
            f"cell that must hold none)")
        return NO_DEVICE

    # List devices without their ring
    for kind, region in unguarded.items():
        what = kind if kind in ("poly resistor", "photodiode") else "gate"
        for polygon in sorted_polygons(region):
            say(f"  unguarded {kind}, no closed {RING_FOR[kind]} tap ring around it: {place(polygon, dbu, what)}")
    for polygon in sorted_polygons(unknown):
        say(f"  gate of no known kind ({describe(polygon, layers)}): {place(polygon, dbu)}")
    if bad:
        say(f"{cell.name} FAILS: {bad} of {devices} unguarded")
        return UNGUARDED
    say(f"{cell.name} passes: {total} of {devices} guarded")
    return PASS


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check that every MOS gate and poly resistor of a GDS top cell lies inside a closed tap ring "
                    "of its kind.",
        epilog=EPILOG, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument("--top", help="cell to check, flattened (default: the single top cell)")
    parser.add_argument("--no-devices", action="store_true",
                        help="the cell must hold no MOS gate and no poly resistor, such as a lone ring or a "
                             "capacitor")
    args = parser.parse_args(argv)

    # Report a check that cannot run as such, so that a crash never reads as a pass or a plain failure
    try:
        return run(args)
    except CannotRun as error:
        print(f"guard_ring: {error}", file=sys.stderr, flush=True)
    except Exception:
        traceback.print_exc()
        print(f"guard_ring: the check of {args.gds} could not run", file=sys.stderr, flush=True)
    return CANNOT_RUN


if __name__ == "__main__":
    sys.exit(main())
