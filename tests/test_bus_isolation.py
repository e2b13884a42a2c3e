"""Isolation of the shielded bus"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "bus_isolation.py"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import bus_isolation  # noqa: E402

OMEGA = 2 * math.pi * 10e6
HOLD = 10e3
LINE = 66.0583e-15


def log(aggressor, victim):
    return f"aggressor_v = {aggressor}\nvictim_v = {victim}\n"


def run(folder, text):
    (folder / "run.log").write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def printed(result):
    match = re.search(r"^isolation_db = (\S+)$", result.stdout, re.M)
    assert match, result.stdout + result.stderr
    return float(match[1])


def test_ratio_in_db():
    assert bus_isolation.isolation_db(bus_isolation.read(log(1, 1e-3))) == pytest.approx(60.0)
    assert bus_isolation.isolation_db(bus_isolation.read(log(0.5, 5e-6))) == pytest.approx(100.0)


@pytest.mark.parametrize("victim, above", [(1.0001e-3, False), (0.9999e-3, True)])
def test_just_past_the_limit_either_side(tmp_path, victim, above):
    result = run(tmp_path, log(1, victim))
    assert result.returncode == 0
    value = printed(result)
    assert value == pytest.approx(-20 * math.log10(victim), abs=1e-4)
    assert (value >= 60) == above


@pytest.mark.parametrize("text", [
    "",
    log(1, 1e-6).replace("victim_v = 1e-06\n", ""),
    log(1, 1e-6).replace("aggressor_v = 1\n", ""),
    log(1, 1e-6) + "victim_v = 2e-06\n",
    log(1, "1e-O6"),
    log(1, "nan"),
    log(1, "inf"),
    log(1, 0),
    log(1, "0.0"),
    log(1, "-1e-6"),
    log(0, 1e-6),
])
def test_missing_or_garbled_fails(tmp_path, text):
    result = run(tmp_path, text)
    assert result.returncode != 0
    assert "isolation_db" not in result.stdout


def test_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "absent")})
    assert result.returncode != 0


def bench(tmp_path, case):
    """isolation_db of the bench deck and its post script on a stand-in for bus_ref."""
    deck = (ROOT / "benches" / "bus_ac.sp").read_text().splitlines()
    stand_in = (CASES / case).read_text().splitlines()
    (tmp_path / "run.sp").write_text("\n".join([deck[0], ".param vdd=1.8", *stand_in, *deck[1:]]) + "\n")
    simulated = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert simulated.returncode == 0, simulated.stdout + simulated.stderr
    return printed(run(tmp_path, simulated.stdout))


def victim_over(coupling, ground):
    """Victim over a node it couples to by `coupling`, held by HOLD, with `ground` more to vss."""
    return OMEGA * HOLD * coupling / math.hypot(1, OMEGA * HOLD * (coupling + ground))


def shared_node(drive, resistance, load):
    """A node reached by `drive` from the aggressor and tied by `resistance`, with `load` on it."""
    return OMEGA * drive * resistance / math.hypot(1, OMEGA * resistance * load)


def test_bench_on_a_direct_coupling(tmp_path):
    hand = -20 * math.log10(victim_over(1.5e-15, LINE))
    assert hand == pytest.approx(60.52, abs=0.01)
    assert bench(tmp_path, "bus_direct.spice") == pytest.approx(hand, abs=0.01)


def test_bench_on_signoffs_capacitance_only_netlist(tmp_path):
    """The only path is the open ends' capacitance to the substrate and signoff's 1 mohm tie."""
    end = 0.02459e-15
    substrate = shared_node(end, 1e-3, 4 * end + 66.3966e-15)
    hand = -20 * math.log10(substrate * victim_over(end, LINE))
    assert hand == pytest.approx(332.45, abs=0.01)
    assert bench(tmp_path, "bus_substrate.spice") == pytest.approx(hand, abs=0.01)


def test_bench_through_the_shields_resistance(tmp_path):
    # The 200 um ground is tied at one end: the met2 and met4 planes and five met3 shields in parallel.
    # A current spread evenly along the bus and sensed evenly by the victim sees a third of it.
    planes = 1 / (1 / (0.125 * 200 / 5.5) + 1 / (0.047 * 200 / 5.5) + 5 / (0.047 * 200 / 0.38))
    assert planes == pytest.approx(0.99281, rel=1e-4)
    shield = shared_node(LINE, planes / 3, 4 * LINE)
    hand = -20 * math.log10(shield * victim_over(LINE, 0))
    assert hand == pytest.approx(144.89, abs=0.01)
    assert bench(tmp_path, "bus_shield.spice") == pytest.approx(hand, abs=0.01)
