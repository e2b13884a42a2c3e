"""Ratio error and output resistance of the cascode mirror from what mirror_dc printed."""

import math
import os
import re
import sys

NAMES = ("iin_ua", "iout_ua", "rise_pa", "step_mv", "vdd_v", "vin_v")
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read(text):
    """The printed values; a missing, repeated or unusable one raises ValueError."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in NAMES:
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number) or number <= 0:
            raise ValueError(f"{name} is not a positive value: {value!r}")
        found[name] = number
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise ValueError(f"missing from the run: {', '.join(missing)}")
    return found


def ratio_error_pct(values):
    return 100.0 * (values["iout_ua"] / values["iin_ua"] - 1.0)


def rout_mohm(values):
    """Output resistance over the voltage step."""
    return values["step_mv"] * 1e-3 / (values["rise_pa"] * 1e-12) / 1e6


def headroom_mv(values):
    """Room left above the input node for the source that feeds it."""
    return (values["vdd_v"] - values["vin_v"]) * 1e3


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as log:
            values = read(log.read())
        ratio, rout, headroom = ratio_error_pct(values), rout_mohm(values), headroom_mv(values)
    except (OSError, ValueError) as error:
        print(f"mirror_figures: {path}: {error}", file=sys.stderr)
        return 1
    print(f"ratio_error_pct = {ratio:.4f}")
    print(f"rout_mohm = {rout:.4g}")
    print(f"headroom_mv = {headroom:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
