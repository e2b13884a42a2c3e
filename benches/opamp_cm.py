"""Common-mode loop gain of the op-amp."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import printed

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "opamp_cm.sp"
CELL = "opamp"
OPEN = "opamp_open"

# The sinks are the devices with a terminal on the sinks' gate line and one on their drains
GATE = "cmfb"
DRAINS = ("sn", "sp")
OPEN_NET = "cmfb_open"

NAMES = ("cm_low_phase_deg", "cm_gain_1mhz_db", "cm_ugbw_mhz", "cm_phase_margin_deg")
SIGNED = ("cm_low_phase_deg", "cm_gain_1mhz_db", "cm_phase_margin_deg")

# At 100 Hz the loop must be a negative feedback, within this of 0 deg
LOW_PHASE_DEG = 30.0


# signoff runs this with the system python3, which cannot import tuplecolumn, so the netlist is read here
def lines_of(text):
    """Netlist lines with their + continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def opened(text, cell=CELL):
    """The netlist with `cell` copied as OPEN, its sinks' gates moved to OPEN_NET and both nets made ports."""
    lines = lines_of(text)
    start = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.I)]
    if len(start) != 1:
        raise ValueError(f"the netlist defines .subckt {cell} {len(start)} times, not once")
    end = next((index for index in range(start[0] + 1, len(lines)) if re.match(r"\.ends", lines[index], re.I)), None)
    if end is None:
        raise ValueError(f".subckt {cell} has no .ends")
    header = lines[start[0]].split()
    if GATE in header or OPEN_NET in header:
        raise ValueError(f"{GATE} or {OPEN_NET} is a port of {cell}, so the loop cannot be opened inside it")
    body = []
    moved = 0
    seen = False
    for line in lines[start[0] + 1:end]:
        tokens = line.split()
        if tokens and GATE in tokens:
            seen = True
        if tokens and tokens[0][0] in "xXmM" and GATE in tokens and any(net in tokens for net in DRAINS):
            line = " ".join(OPEN_NET if token == GATE else token for token in tokens)
            moved += 1
        body.append(line)
    if not seen:
        raise ValueError(f"{cell} has no net {GATE}")
    if not moved:
        raise ValueError(f"no device of {cell} joins {GATE} to {' or '.join(DRAINS)}, so there is no sink to open")
    subckt = [" ".join([".subckt", OPEN, *header[2:], GATE, OPEN_NET]), *body, f".ends {OPEN}"]
    return "\n".join(lines + [""] + subckt) + "\n", moved


def figures(values):
    low = values["cm_low_phase_deg"]
    if abs(low) > LOW_PHASE_DEG:
        raise ValueError(f"the loop's phase at 100 Hz is {low:g} deg, so it is not a negative feedback there")
    return [f"cm_ugbw_mhz = {values['cm_ugbw_mhz']:.4f}",
            f"cm_phase_margin_deg = {values['cm_phase_margin_deg']:.3f}",
            f"cm_gain_1mhz_db = {values['cm_gain_1mhz_db']:.3f}"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        text, moved = opened(netlist)
        (folder / "opened.spice").write_text(text)
        deck = DECK.read_text().splitlines()
        (folder / "run.sp").write_text("\n".join([deck[0], f".include {header}", ".include opened.spice", *deck[1:]]) + "\n")
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
        (folder / "run.log").write_text(result.stdout + result.stderr)
        if result.returncode:
            raise ValueError(f"ngspice exited with {result.returncode}")
        lines = figures(printed.read(result.stdout, NAMES, "value", signed=SIGNED))
    except (KeyError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"opamp_cm: {error}", file=sys.stderr)
        return 1
    print(f"cm_sinks_opened = {moved}")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
