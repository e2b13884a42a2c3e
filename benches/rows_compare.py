"""Rows of one cell, schematic against extracted"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

TITLES = {"opamp": "Op-amp", "column": "Column"}
HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"(\w+)((?: \S+=\S+)*) sample (\d+)")
SIGMA = re.compile(r"(\w+)((?: \S+=\S+)*), sigma of (\d+) samples")
STATISTICS = ("worst", "sigma")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
NETLIST = {"schematic": "schematic", "extracted": "layout"}


class Refused(Exception):
    pass


def rows(limits, cell):
    """The binding rows of one cell in the specification, each with its corners and sample count."""
    try:
        with open(limits, "rb") as file:
            table = tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Refused(f"{limits} cannot be read: {error}") from None
    found = []
    for row in table.get("spec", []):
        if row.get("cell") != cell or row.get("stretch"):
            continue
        name = row.get("name", "?")

        # Refuse rows that this table cannot give
        bounds = [row[key] for key in ("min", "max") if key in row]
        if not bounds:
            raise Refused(f"{limits}: row {name} has neither min nor max")
        if not all(isinstance(bound, (int, float)) and not isinstance(bound, bool) for bound in bounds):
            raise Refused(f"{limits}: row {name} has a limit that is not a number")
        if row.get("statistic", "worst") not in STATISTICS:
            raise Refused(f"{limits}: row {name} is judged by its {row['statistic']}, not by each sample or their sigma")
        if conditions(row) is None:
            raise Refused(f"{limits}: row {name} runs at several conditions, which this table does not split")
        if type(row.get("samples")) is not int or row["samples"] < 1:
            raise Refused(f"{limits}: row {name} has no mismatch samples")
        if not row.get("corners") or not all(isinstance(corner, str) for corner in row["corners"]):
            raise Refused(f"{limits}: row {name} lists no corners")
        found.append(row)
    if not found:
        raise Refused(f"{limits} has no binding row about {cell}")
    return found


def conditions(row):
    """The row's one set of conditions as signoff writes it after the corner (' vdd=1.8'), or None for several."""
    at = row.get("at", {})
    if not isinstance(at, dict):
        return None
    words = []
    for key, value in sorted(at.items()):
        if isinstance(value, list):
            if len(value) != 1:
                return None
            value = value[0]
        if isinstance(value, bool) or not isinstance(value, (int, float, str)):
            return None
        words.append(f" {key.lower()}={value}")
    return "".join(words)


def margin(row, value):
    """Distance inside the nearer limit, negative when the value lies past it."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def values_file(path):
    """The values.csv of a signoff run folder, its spec folder, or the file itself."""
    path = Path(path)
    if path.is_dir():
        for candidate in (path / "spec" / "values.csv", path / "values.csv"):
            if candidate.is_file():
                return candidate
        raise Refused(f"{path} holds no spec/values.csv")
    if path.suffix == ".json":
        raise Refused(f"{path}: report.json gives only each row's worst value, so give the run's spec/values.csv")
    if not path.is_file():
        raise Refused(f"{path} does not exist")
    return path


def samples(path, kind, wanted):
    """{(row, corner): {sample: value}} for the wanted rows, from one values.csv.

    A row judged by its sigma has one entry a corner, {'sigma of N': value}.
    """
    path = values_file(path)
    try:
        with open(path, newline="") as file:
            lines = list(csv.reader(file))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise Refused(f"{path} cannot be read: {error}") from None
    if not lines or lines[0] != HEADER:
        raise Refused(f"{path} does not start with the header {','.join(HEADER)}")

    found = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise Refused(f"{path} line {number} has {len(line)} fields, not {len(HEADER)}")
        name, where, text, unit, netlist = line
        if name not in wanted:
            continue
        row = wanted[name]

        # Check that the line belongs to this kind of run and this row
        if netlist != NETLIST[kind]:
            raise Refused(f"{path} line {number}: {name} was simulated on the {netlist} netlist, "
                          f"and the {kind} run must be on the {NETLIST[kind]} one")
        if unit != row.get("unit", ""):
            raise Refused(f"{path} line {number}: {name} is in {unit!r}, and the limits give {row.get('unit', '')!r}")
        sigma = row.get("statistic") == "sigma"
        pattern, form = (SIGMA, ", sigma of N samples") if sigma else (WHERE, " sample N")
        match = pattern.fullmatch(where)
        if not match or match.group(2) != conditions(row):
            raise Refused(f"{path} line {number}: {where!r} is not 'CORNER{conditions(row)}{form}'")
        corner = match.group(1)
        if corner not in row["corners"]:
            raise Refused(f"{path} line {number}: {name} has no corner {corner} in the limits")

        # Parse the value strictly, since float() also takes nan, inf, blanks and 1_000
        value = float(text) if NUMBER.fullmatch(text) else math.nan
        if not math.isfinite(value):
            raise Refused(f"{path} line {number}: {name} at {where} is not a finite number: {text!r}")

        # Keep a sample, or the corner's one sigma over the row's own count of samples
        group = found.setdefault((name, corner), {})
        if sigma:
            count = int(match.group(3))
            if group:
                raise Refused(f"{path} line {number}: {name} has its sigma at {corner} twice")
            if count != row["samples"]:
                raise Refused(f"{path} line {number}: {name} at {corner} is the sigma of {count} samples, "
                              f"and the row asks for {row['samples']}")
            group[f"sigma of {count}"] = value
        else:
            sample = int(match.group(3))
            if sample in group:
                raise Refused(f"{path} line {number}: {name} has {corner} sample {sample} twice")
            group[sample] = value

    # Check every row and corner, and its count of samples
    for name, row in wanted.items():
        if not any(key[0] == name for key in found):
            raise Refused(f"{path} has no values of row {name}")
        for corner in row["corners"]:
            count = len(found.get((name, corner), {}))
            if count == 0:
                raise Refused(f"{path} has no values of row {name} at corner {corner}")
            if row.get("statistic") != "sigma" and count != row["samples"]:
                raise Refused(f"{path} has {count} samples of {name} at {corner}, and the row asks for {row['samples']}")
    print(f"rows_compare: {kind}: {sum(map(len, found.values()))} values of {len(wanted)} rows from {path}")
    return found


def worst(row, group):
    """(sample, value) nearest to or furthest past the limits; the lower sample number on a tie."""
    return min(group.items(), key=lambda item: (margin(row, item[1]), item[0]))


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def heading(cell, wanted, run_schematic, run_extracted):
    words = ["Written by `benches/rows_compare.py` from the two runs named below; regenerate it rather than edit it. Each "
             "row's worst sample per corner is the one with the least margin. Samples are numbered as signoff numbers "
             "them. The extracted netlist holds its devices in another order, so a sample number need not be the same "
             "mismatch draw in both runs."]
    if any(row.get("statistic") == "sigma" for row in wanted.values()):
        words.append("A row judged by the sigma of its samples gives that sigma at each corner in place of a worst "
                     "sample, with its margin to the limit.")
    if any(conditions(row) for row in wanted.values()):
        words.append("A row run at conditions of its own, such as a fixed supply, names them after the corner as signoff does.")
    return [f"# {TITLES.get(cell, cell)} rows before and after layout", "", " ".join(words), "",
            f"Schematic: {run_schematic}. Extracted: {run_extracted}.", "",
            "| Row | Corner | Limit | Schematic worst | Sample | Margin | Extracted worst | Sample | Margin | Change |",
            "|---|---|---|---|---|---|---|---|---|---|"]


def table(cell, wanted, schematic, extracted, run_schematic, run_extracted):
    lines = heading(cell, wanted, run_schematic, run_extracted)
    for name, row in wanted.items():
        for corner in row["corners"]:
            before = worst(row, schematic[name, corner])
            after = worst(row, extracted[name, corner])
            cells = [name, corner + conditions(row), limit_text(row)]
            for sample, value in (before, after):
                cells += [f"{value:.5g}", str(sample), f"{margin(row, value):+.5g}"]
            cells.append(f"{after[1] - before[1]:+.4g}")
            lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limits", required=True, help="the specification")
    parser.add_argument("--cell", required=True, help="the cell whose rows are compared, such as opamp or column")
    parser.add_argument("--schematic", required=True, help="values.csv of a schematic run, or its run folder")
    parser.add_argument("--extracted", required=True, help="values.csv of an extracted run, or its run folder")
    parser.add_argument("--run-schematic", required=True, help="words naming the schematic run")
    parser.add_argument("--run-extracted", required=True, help="words naming the extracted run")
    parser.add_argument("--out", required=True, help="the Markdown file to write")
    args = parser.parse_args(argv)

    # Read both runs before writing anything
    try:
        wanted = {row["name"]: row for row in rows(args.limits, args.cell)}
        schematic = samples(args.schematic, "schematic", wanted)
        extracted = samples(args.extracted, "extracted", wanted)
    except Refused as error:
        print(f"rows_compare: {error}", file=sys.stderr)
        return 1

    Path(args.out).write_text(table(args.cell, wanted, schematic, extracted, args.run_schematic, args.run_extracted))
    print(f"rows_compare: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
