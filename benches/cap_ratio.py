"""Ratio of the capacitor array's groups from the capacitances cap_ac printed."""

import math
import os
import re
import sys

NAMES = ("ca_ff", "cb_ff", "cc_ff", "cd_ff")
LINE = re.compile(r"^\s*(c[abcd]_ff)\s*=\s*(\S+)\s*$")
NOMINAL = 2.0


def read(text):
    """The four group capacitances in fF; a missing, repeated or unusable one raises ValueError."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number) or number <= 0:
            raise ValueError(f"{name} is not a positive capacitance: {value!r}")
        found[name] = number
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise ValueError(f"missing from the run: {', '.join(missing)}")
    return found


def ratio_error_pct(large, small):
    """How far large / small lies from the nominal ratio of 2, in percent."""
    return 100.0 * (large / small / NOMINAL - 1.0)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as log:
            values = read(log.read())
    except (OSError, ValueError) as error:
        print(f"cap_ratio: {path}: {error}", file=sys.stderr)
        return 1
    print(f"ratio_error_pct = {ratio_error_pct(values['ca_ff'], values['cc_ff']):.4f}")
    print(f"ratio_bd_pct = {ratio_error_pct(values['cb_ff'], values['cd_ff']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
