"""Bench decks on stand-in cells."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = re.compile(r"^\.include \$ROOT/(\S+)\s*$")

PORTS = "vdd vddpix vss pd col sel tx rst_n shr shs az amp outp outn"


def inline(text):
    """The deck with each `.include $ROOT/...` line replaced by that file's text, as signoff writes its run deck."""
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        lines.extend(inline((ROOT / match.group(1)).read_text()).splitlines() if match else [line])
    return "\n".join(lines)


def simulate(tmp_path, deck, stand_in, text=None):
    """Run a bench deck (or `text` in its place) on the stand-in lines at 1.8 V; run.log gets ngspice's output."""
    lines = inline(text if text is not None else (ROOT / "benches" / deck).read_text()).splitlines()
    (tmp_path / "run.sp").write_text("\n".join([lines[0], ".param vdd=1.8", *stand_in, *lines[1:]]) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    (tmp_path / "run.log").write_text(result.stdout)
    return result.stdout


def column(*body):
    """A stand-in column subcircuit with the column's ports."""
    return [f".subckt column {PORTS}", *body, ".ends column"]


def printed_log(values, reverse=False):
    """A run.log holding `values` as `name = value` lines, in order or reversed."""
    lines = [f"{name} = {value}" for name, value in values.items()]
    return "\n".join(reversed(lines) if reverse else lines) + "\n"


def post(script, folder, text=None):
    """Run a bench's post script on run.log in `folder`, writing `text` there first when given."""
    if text is not None:
        (folder / "run.log").write_text(text)
    return subprocess.run([sys.executable, str(script)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def two_pole_margin(gain, first, second, lowest=1.0):
    """Unity-gain frequency and phase margin of a gain with poles at `first` and `second` Hz, by bisection."""
    def magnitude(f):
        return gain / math.sqrt((1 + (f / first) ** 2) * (1 + (f / second) ** 2))
    low, high = lowest, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    unity = math.sqrt(low * high)
    return unity, 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
