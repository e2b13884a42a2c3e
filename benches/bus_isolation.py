"""Isolation of the shielded bus from the voltages bus_ac printed."""

import math
import os
import re
import sys

NAMES = ("aggressor_v", "victim_v")
LINE = re.compile(r"^\s*(aggressor_v|victim_v)\s*=\s*(\S+)\s*$")


def read(text):
    """The two magnitudes in V; a missing, repeated or unusable one raises ValueError."""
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
            raise ValueError(f"{name} is not a positive voltage: {value!r}")
        found[name] = number
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise ValueError(f"missing from the run: {', '.join(missing)}")
    return found


def isolation_db(values):
    return 20 * math.log10(values["aggressor_v"] / values["victim_v"])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as log:
            values = read(log.read())
    except (OSError, ValueError) as error:
        print(f"bus_isolation: {path}: {error}", file=sys.stderr)
        return 1
    print(f"isolation_db = {isolation_db(values):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
