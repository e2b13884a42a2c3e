"""Corner crossings of the column."""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

# Crossings: name, process, supply, temperature, resistor and capacitor corner
CROSSINGS = {
    "slow_cold": ("ss", 1.62, -40, "high"),
    "fast_hot_low": ("ff", 1.62, 85, "low"),
    "slow_low_rc": ("ss", 1.62, 85, "low"),
    "fast_high_rc": ("ff", 1.98, -40, "high"),
    "fast_hot": ("ff", 1.8, 85, "low"),
}

# Benches of the study, each on the extracted netlist or the schematic, and the figures kept
BENCHES = [
    ("opamp_ac", "", ("dc_gain_db", "ugbw_mhz", "phase_margin_deg", "pole2_mhz", "idd_ua")),
    ("opamp_cm", "", ("cm_ugbw_mhz", "cm_phase_margin_deg", "cm_gain_1mhz_db")),
    ("column_tran", "--schematic", ("offset_mv", "gain_error_pct", "cm_0_mv", "cm_300_mv", "top_300_v")),
    ("column_supply", "--schematic", ("idd_ua",)),
    ("column_psrr", "--schematic", ("psrr_db", "floor_uv")),
]

SUMMARY = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*) mismatch: (.*)$")
FIGURE = re.compile(r"(\w+)=([-+\d.e]+)\.\.([-+\d.e]+)\(sigma ([-+\d.e]+)\)")


def corners(config):
    """The crossings as the configuration defines them; a missing or different one raises ValueError."""
    text = Path(config).read_text()
    defined = {corner["name"]: corner for corner in tomllib.loads(text).get("corner", [])}
    for name, (process, vdd, temp, passives) in CROSSINGS.items():
        if name not in defined:
            raise ValueError(f"{config} does not define the crossing {name}")
        corner = defined[name]
        found = (corner.get("process"), corner.get("vdd"), corner.get("temp"), corner.get("res"), corner.get("cap"))
        wanted = (process, vdd, temp, passives, passives)
        if found != wanted:
            raise ValueError(f"{config}: crossing {name} is {found}, not {wanted}")
    return list(CROSSINGS)


def summary(text, bench, corner):
    """Least, greatest and sigma of each figure from the summary line that signoff sim printed.

    A bench whose row sets a supply or temperature prints its line with those settings after the corner;
    the plain line is taken where there is one, else the only line with settings.
    """
    plain, settled = [], []
    for line in text.splitlines():
        match = SUMMARY.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            (settled if match.group(3) else plain).append((match.group(3).strip(), match.group(4), line))
    found = plain or settled
    if len(found) != 1:
        raise ValueError(f"{bench} at {corner}: signoff sim printed {len(plain)} plain summary lines and "
                         f"{len(settled)} with settings, so none can be chosen")
    settings, body, line = found[0]
    figures = {name: (float(low), float(high), float(sigma)) for name, low, high, sigma in FIGURE.findall(body)}
    if not figures:
        raise ValueError(f"{bench} at {corner}: no figure in {line!r}")
    return settings, figures


def run(config, bench, option, corner, samples):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", str(samples)]
    if option:
        command.append(option)
    print(f"crossings: {' '.join(command)}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode:
        raise ValueError(f"{bench} at {corner}: signoff sim exited with {result.returncode}: {result.stdout[-500:]}")
    return summary(result.stdout, bench, corner)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/crossings.toml")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--check", action="store_true", help="only check that the configuration defines the crossings")
    parser.add_argument("--out", help="a Markdown page of the results")
    parser.add_argument("--run", default="", help="what made the run, for the page's first line")
    args = parser.parse_args()
    try:
        names = corners(args.config)
        if args.check:
            print(f"crossings: {args.config} defines {', '.join(names)}")
            return 0
        rows = []
        for bench, option, kept in BENCHES:
            for corner in names:
                settings, figures = run(args.config, bench, option, corner, args.samples)
                missing = [figure for figure in kept if figure not in figures]
                if missing:
                    raise ValueError(f"{bench} at {corner} printed no {', '.join(missing)}")
                for figure in kept:
                    low, high, sigma = figures[figure]
                    where = f"{corner} {settings}".strip()
                    rows.append(f"| {bench} | {where} | {figure} | {low:.4g} | {high:.4g} | {sigma:.3g} |")
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    table = "\n".join(["| bench | crossing | figure | least | greatest | sigma |", "|---|---|---|---|---|---|", *rows])
    print(table)
    if args.out:
        title = (f"# Corner crossings\n\nGenerated by `make crossings` (`benches/crossings.py`) from {args.config} "
                 f"with {args.samples} mismatch samples at each crossing, {args.run}. The op-amp benches ran on the "
                 "extracted netlist and the column benches on the schematic.\n\n")
        Path(args.out).write_text(title + table + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
