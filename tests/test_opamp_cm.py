"""Common-mode loop bench"""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "opamp_cm.py"
sys.path.insert(0, str(ROOT / "benches"))
import opamp_cm  # noqa: E402
from decks import two_pole_margin  # noqa: E402
from tuplecolumn.spice import read  # noqa: E402

# Loop of the stand-in: sense, sink and the two poles
SENSE = 1e-5          # S into cmfb per volt of output common mode
RX = 1e5              # the sink reference's resistance on cmfb
CX = 20e-15           # its capacitance
CY = 60e-15           # the sinks' gate capacitance, on the opened side
SINK = 1e-4           # S out of each output per volt on the sinks' gate
RO = 1e6              # each output's resistance
CO = 0.1e-12          # each output's own capacitance, beside the bench's 1 pF


def stand_in(sense=SENSE):
    """A stand-in op-amp whose common-mode loop is the product of two known poles."""
    return "\n".join([
        "* stand-in of the op-amp's common-mode loop",
        ".subckt sink d1 d2 g s",
        f"Cgate g s {CY}", f"G1 d1 s g s {SINK}", f"G2 d2 s g s {SINK}",
        ".ends sink",
        ".subckt opamp inp inn outp outn vcm vbn vdd vss",
        "Rinp inp vss 1g", "Rinn inn vss 1g",
        f"Rop outp vss {RO}", f"Ron outn vss {RO}", f"Cop outp vss {CO}", f"Con outn vss {CO}",
        "Rsp outp sp 1", "Rsn outn sn 1",
        "Xsink sn sp cmfb vss sink",
        f"Gsensep vss cmfb outp vcm {sense / 2}", f"Gsensen vss cmfb outn vcm {sense / 2}",
        f"Rref cmfb vss {RX}", f"Cref cmfb vss {CX}",
        "Rbias vbn vss 1meg",
        ".ends opamp",
    ]) + "\n"


def hand():
    """Unity-gain frequency and phase margin of the stand-in's loop."""
    first = 1 / (2 * math.pi * RO * (CO + 1e-12))
    second = 1 / (2 * math.pi * RX * (CX + CY))
    return two_pole_margin(SENSE * RX * SINK * RO, first, second)


def run(tmp_path, netlist):
    (tmp_path / "cells.spice").write_text(netlist)
    (tmp_path / "header.spice").write_text("* stand-in header\n.param vdd=1.8\n")
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
           "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env, timeout=300)
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return result, values


def test_stand_in_loop_reads_its_hand_margin(tmp_path):
    result, values = run(tmp_path, stand_in())
    assert result.returncode == 0, result.stderr
    unity, margin = hand()
    print(f"hand {unity / 1e6:.4f} MHz {margin:.3f} deg, bench {values['cm_ugbw_mhz']} MHz "
          f"{values['cm_phase_margin_deg']} deg")
    assert 40 < margin < 70
    assert values["cm_phase_margin_deg"] == pytest.approx(margin, abs=1.0)
    assert values["cm_ugbw_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert values["cm_sinks_opened"] == 1


def test_positive_feedback_fails(tmp_path):
    result, _ = run(tmp_path, stand_in(sense=-SENSE))
    assert result.returncode == 1
    assert "not a negative feedback" in result.stderr


def test_netlist_without_the_cell_fails(tmp_path):
    result, _ = run(tmp_path, stand_in().replace(".subckt opamp ", ".subckt other "))
    assert result.returncode == 1
    assert ".subckt opamp 0 times" in result.stderr


def test_netlist_without_sinks_fails(tmp_path):
    result, _ = run(tmp_path, stand_in().replace("Xsink sn sp cmfb vss sink", "Xsink vss vss cmfb vss sink"))
    assert result.returncode == 1
    assert "no sink to open" in result.stderr


def test_missing_netlist_fails(tmp_path):
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "x", "SIGNOFF_NETLIST": str(tmp_path / "none")}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env, timeout=60)
    assert result.returncode == 1


def test_garbled_run_fails(tmp_path):
    broken = stand_in().replace(f"Rref cmfb vss {RX}", "Rref cmfb vss ohms")
    result, _ = run(tmp_path, broken)
    assert result.returncode == 1


def test_sinks_moved_and_others_kept():
    text, moved = opamp_cm.opened(stand_in())
    opened_cell = read(text).subcircuit("opamp_open")
    assert opened_cell.instances["Xsink"].nodes == ("sn", "sp", "cmfb_open", "vss")
    assert f"Rref cmfb vss {RX}" in opened_cell.body
    assert opened_cell.ports[-2:] == ("cmfb", "cmfb_open")
    assert read(text).subcircuit("opamp").instances["Xsink"].nodes[2] == "cmfb"
    assert moved == 1


def test_continued_lines_are_joined():
    text, moved = opamp_cm.opened(stand_in().replace("Xsink sn sp cmfb vss sink", "Xsink sn sp\n+ cmfb vss sink"))
    assert moved == 1
