"""Op-amp AC and power-up benches"""

import math
import subprocess
from pathlib import Path

import pytest

from decks import two_pole_margin

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "opamp_ac.sp"


def two_pole(gain, first, second):
    """A stand-in op-amp of gain `gain` with poles at `first` and `second` Hz, and a 1 Mohm unit device."""
    return [
        ".param vdd=1.8",
        ".subckt opamp inp inn outp outn vcm vbn vdd vss",
        f"Gin vss x inp inn {gain / 1e3}", "Rx x vss 1k", f"Cx x vss {1 / (2 * math.pi * 1e3 * first)}",
        "Ebuffer y vss x vss 1", "Ry y z 1k", f"Cz z vss {1 / (2 * math.pi * 1e3 * second)}",
        "Eoutp outp vcm z vss 0.5", "Eoutn outn vcm z vss -0.5",
        "Vbias vbn vss 0.6", "Rload vdd vss 100k",
        ".ends opamp",
        ".subckt sky130_fd_pr__nfet_01v8 d g s b W=1 L=1 nf=1", "Rchannel d s 1meg", ".ends",
    ]


def run(tmp_path, stand_in):
    lines = DECK.read_text().splitlines()
    (tmp_path / "run.sp").write_text("\n".join([lines[0], *stand_in, *lines[1:]]) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    values = {}
    for line in result.stdout.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=" and parts[0].endswith(("_db", "_mhz", "_deg", "_ua")):
            values[parts[0]] = float(parts[2])
    return values


def hand(gain, first, second):
    return two_pole_margin(gain, first, second, lowest=first)


def lag_of_135(first, second):
    """Frequency where the two poles together lag by 135 deg, solved by bisection."""
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        lag = math.degrees(math.atan(middle / first) + math.atan(middle / second))
        low, high = (middle, high) if lag < 135 else (low, middle)
    return math.sqrt(low * high)


def test_bench_reads_a_known_second_pole(tmp_path):
    values = run(tmp_path, two_pole(3162.3, 10e3, 80e6))
    expected = lag_of_135(10e3, 80e6)
    print(f"pole2_mhz {values['pole2_mhz']:.3f} against {expected / 1e6:.3f} by hand")
    assert values["pole2_mhz"] == pytest.approx(expected / 1e6, rel=0.01)
    assert values["pole2_mhz"] == pytest.approx(80.0, rel=0.02)


def test_bench_reads_a_known_two_pole_gain(tmp_path):
    values = run(tmp_path, two_pole(3162.3, 10e3, 80e6))
    unity, margin = hand(3162.3, 10e3, 80e6)
    assert values["dc_gain_db"] == pytest.approx(70.0, abs=0.01)
    assert values["ugbw_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert values["phase_margin_deg"] == pytest.approx(margin, abs=0.5)


def test_supply_and_bias_currents_are_positive(tmp_path):
    values = run(tmp_path, two_pole(1000, 10e3, 80e6))
    assert values["idd_ua"] == pytest.approx(18, rel=1e-3)
    assert values["ibias_ua"] == pytest.approx(0.9, rel=1e-3)


def test_a_gain_that_never_reaches_unity_prints_no_figure(tmp_path):
    values = run(tmp_path, two_pole(0.5, 10e3, 80e6))
    assert "ugbw_mhz" not in values and "phase_margin_deg" not in values


def power_up(tmp_path, bias_line):
    """The power-up deck on a stand-in op-amp whose bias line is the source `bias_line`."""
    lines = (ROOT / "benches" / "opamp_powerup.sp").read_text().splitlines()
    stand_in = [
        ".param vdd=1.8",
        ".subckt opamp inp inn outp outn vcm vbn vdd vss",
        f"Vbias vbn vss {bias_line}", "Rinp inp vss 1meg", "Rinn inn vss 1meg",
        ".ends opamp",
        ".subckt sky130_fd_pr__nfet_01v8 d g s b W=1 L=1 nf=1", "Rchannel d s 1meg", ".ends",
    ]
    (tmp_path / "run.sp").write_text("\n".join([lines[0], *stand_in, *lines[1:]]) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return result.stdout


def test_power_up_bench_reads_a_known_settling(tmp_path):
    """A bias line that steps to 0.6 V at 2 us."""
    output = power_up(tmp_path, "pwl(0 0 2u 0 2.001u 0.6)")
    values = {parts[0]: float(parts[2]) for parts in (line.split() for line in output.splitlines())
              if len(parts) == 3 and parts[1] == "=" and parts[0] in ("vbn_v", "ibias_ua", "settle_us")}
    assert values["vbn_v"] == pytest.approx(0.6, abs=1e-6)
    assert values["ibias_ua"] == pytest.approx(1.8, rel=1e-3)
    assert values["settle_us"] == pytest.approx(2.0, abs=0.01)


def test_a_failed_measure_prints_no_figure(tmp_path):
    """A bias line that never moves leaves the settling measure with nothing to find."""
    printed = [line for line in power_up(tmp_path, "0.6").splitlines() if line.startswith("settle_us")]
    assert not any(line.split("=")[1].strip() for line in printed)
