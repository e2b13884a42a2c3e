"""Write the GDS and SPICE of every cell a sign-off configuration lists."""

import argparse
import sys
import tomllib
from pathlib import Path

from .kit.reference import CELLS, build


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
    names = list(dict.fromkeys(names))
    if not names:
        raise SystemExit(f"build: configuration {config} lists no cells")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="sign-off configuration that lists the cells")
    parser.add_argument("--out", default="build", help="build folder")
    args = parser.parse_args(argv)

    # Build only what the configuration names, and every name must be known
    names = listed_cells(args.config)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        raise SystemExit(f"build: {args.config} names cells the kit cannot draw: {', '.join(unknown)}")
    gds, spice = Path(args.out) / "gds", Path(args.out) / "spice"
    gds.mkdir(parents=True, exist_ok=True)
    spice.mkdir(parents=True, exist_ok=True)
    for name in names:
        cell = build(name)
        cell.write_gds(gds / f"{name}.gds")
        (spice / f"{name}.spice").write_text(f"* {name}, written by tuplecolumn.build\n" + cell.spice())
        print(f"build: {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
