"""Balance of the matched pair from the capacitances pair_ac printed."""

import math
import os
import re
import sys

NAMES = ("cd1_ff", "cd2_ff", "cg1_ff", "cg2_ff")
LINE = re.compile(r"^\s*(c[dg][12]_ff)\s*=\s*(\S+)\s*$")


def read(text):
    """The four capacitances in fF; a missing, repeated or unusable one raises ValueError."""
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


def mismatch_pct(first, second):
    return 100.0 * (first / second - 1.0)


def balance_pct(values):
    """The larger, by magnitude, of the drain and the gate mismatch, with its sign."""
    drain = mismatch_pct(values["cd1_ff"], values["cd2_ff"])
    gate = mismatch_pct(values["cg1_ff"], values["cg2_ff"])
    return drain if abs(drain) >= abs(gate) else gate


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as log:
            values = read(log.read())
    except (OSError, ValueError) as error:
        print(f"pair_balance: {path}: {error}", file=sys.stderr)
        return 1
    drain = mismatch_pct(values["cd1_ff"], values["cd2_ff"])
    gate = mismatch_pct(values["cg1_ff"], values["cg2_ff"])
    print(f"drain_mismatch_pct = {drain:.4f}")
    print(f"gate_mismatch_pct = {gate:.4f}")
    print(f"balance_pct = {balance_pct(values):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
