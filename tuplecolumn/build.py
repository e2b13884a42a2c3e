"""Build of every listed cell."""

import argparse
import importlib.util
import sys
import tomllib
from pathlib import Path

from .kit.cell import subcircuits
from .kit.names import from_name
from .kit.reference import CELLS, build
from .spice import read

# Subcircuits that the PDK's own libraries define
KIT_DEVICES = ("sky130_fd_pr__",)


def listed_cells(config):
    """Cell names of a configuration's [library] cells and [[cell]] entries."""
    path = Path(config)
    if not path.is_file():
        raise SystemExit(f"build: configuration {config} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SystemExit(f"build: configuration {config} cannot be read: {error}")
    names = list(data.get("library", {}).get("cells", []))
    names += [entry["name"] for entry in data.get("cell", []) if "name" in entry]
    return list(dict.fromkeys(names))


def instances(text):
    """Names of the subcircuits a schematic defines and, in order, of those its X lines instantiate."""
    netlist = read(text)
    if netlist.ended:
        raise ValueError("it ends with .end, so the subcircuits written after it would be ignored")
    found = [instance for subcircuit in netlist.subcircuits.values() for instance in subcircuit.instances.values()]
    found += netlist.instances.values()
    return set(netlist.subcircuits), [instance.cell.lower() for instance in found if instance.name[:1] in "xX"]


def gather(name, blocks, found=None):
    """Schematics of a block and of the blocks it instantiates, each once, the block first."""
    found = {} if found is None else found
    path = Path(blocks) / name / f"{name}.spice"
    schematic = path.read_text()
    try:
        defined, named = instances(schematic)
    except ValueError as error:
        raise SystemExit(f"build: {path}: {error}")
    if name.lower() not in defined:
        raise SystemExit(f"build: {path} defines no subcircuit {name}")
    found[name.lower()] = None
    for wanted in dict.fromkeys(named):
        if wanted not in defined and wanted not in found and (Path(blocks) / wanted / f"{wanted}.spice").is_file():
            gather(wanted, blocks, found)
    found[name.lower()] = (path, schematic, defined, named)
    return found


def block_spice(name, blocks):
    """A block's schematic, those of the blocks it uses, and the subcircuits of the primitives they name."""
    found = gather(name, blocks)
    schematics = list(found.values())
    defined = set().union(*(entry[2] for entry in schematics))

    # Rebuild each primitive from its name
    cells = []
    for path, _, _, named in schematics:
        for wanted in dict.fromkeys(named):
            if wanted in defined or wanted.startswith(KIT_DEVICES) or any(cell.name == wanted for cell in cells):
                continue
            try:
                cells.append(from_name(wanted))
            except ValueError as error:
                raise SystemExit(f"build: {path} instantiates {wanted}, which the kit cannot build: {error}")

    own = Path(blocks) / name / f"{name}.spice"
    text = f"* {name}, written by tuplecolumn.build from {own}\n"
    text += "\n".join(schematic.rstrip("\n") + "\n" for _, schematic, _, _ in schematics)
    primitives = subcircuits(cells, defined)
    return text + ("\n" + primitives if primitives else "")


def block_layout(name, blocks):
    """The drawn block of blocks/NAME/NAME.py, or None for a block with a schematic only."""
    path = Path(blocks) / name / f"{name}.py"
    if not path.is_file():
        return None
    spec = importlib.util.spec_from_file_location(f"blocks_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not hasattr(module, "layout"):
        raise SystemExit(f"build: {path} has no layout()")
    return module.layout()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("configs", nargs="+", metavar="config", help="sign-off configuration that lists the cells")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("--blocks", default="blocks", help="folder of the blocks' schematics")
    args = parser.parse_args(argv)

    # Build only what the configurations name, and every name must be known
    names = list(dict.fromkeys(name for config in args.configs for name in listed_cells(config)))
    blocks = [name for name in names if name not in CELLS and (Path(args.blocks) / name / f"{name}.spice").is_file()]
    unknown = [name for name in names if name not in CELLS and name not in blocks]
    if unknown:
        raise SystemExit(f"build: {', '.join(args.configs)} name cells that are neither kit cells nor blocks "
                         f"in {args.blocks}: {', '.join(unknown)}")
    gds, spice = Path(args.out) / "gds", Path(args.out) / "spice"
    gds.mkdir(parents=True, exist_ok=True)
    spice.mkdir(parents=True, exist_ok=True)

    # Kit cells get a layout, blocks their netlist and the layout of their script where they have one
    for name in names:
        if name in blocks:
            (spice / f"{name}.spice").write_text(block_spice(name, args.blocks))
            drawn = block_layout(name, args.blocks)
            if drawn is None:
                print(f"build: {name} (block, netlist only)")
            else:
                drawn.write_gds(gds / f"{name}.gds")
                print(f"build: {name} (block)")
            continue
        cell = build(name)
        cell.write_gds(gds / f"{name}.gds")
        (spice / f"{name}.spice").write_text(f"* {name}, written by tuplecolumn.build\n" + cell.spice())
        print(f"build: {name}")
    if not names:
        print(f"build: {', '.join(args.configs)} list no cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
