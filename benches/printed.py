"""Figures a bench printed."""

import math
import os
import re
import sys

LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read(text, names, what="value", signed=()):
    """The values of `names` as floats; a missing, repeated or unusable one raises ValueError.

    A name in `signed` may be zero or negative; every other one must be positive.
    """
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{name} is not a number: {value!r}") from None
        if name in signed:
            if not math.isfinite(number):
                raise ValueError(f"{name} is not a finite {what}: {value!r}")
        elif not math.isfinite(number) or number <= 0:
            raise ValueError(f"{name} is not a positive {what}: {value!r}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"missing from the run: {', '.join(missing)}")
    return found


def main(script, read_values, figures):
    """Read run.log in $SIGNOFF_DIR and print the lines `figures` makes of it; 1 on any fault."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as log:
            lines = figures(read_values(log.read()))
    except (OSError, ValueError) as error:
        print(f"{script}: {path}: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0
