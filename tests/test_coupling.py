"""Coupling limits of the extracted column"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "rules" / "coupling.py"
CASES = ROOT / "tests" / "cases" / "coupling"
sys.path.insert(0, str(ROOT / "rules"))
import coupling  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+) fF(?: \((.*)\))?$", re.M)


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, cwd=ROOT)


def figures(result):
    return {name: (float(value), note) for name, value, note in FIGURE.findall(result.stdout)}


# Limits

def test_every_figure_just_under_its_limit_passes():
    result = run(CASES / "all_under.spice")
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result)
    for name, value in [("ratio_inn", 0.49), ("ratio_inp", 0.49), ("cross_largest", 0.49),
                        ("high_rst", 1.79), ("high_sig", 1.79)]:
        assert found[name][0] == pytest.approx(value, abs=1e-4), name
    assert found["high_rst_vdd"][0] == pytest.approx(1.0, abs=1e-4)
    assert found["high_rst_az"][0] == pytest.approx(0.79, abs=1e-4)
    assert found["high_sig_sel"][0] == pytest.approx(0.59, abs=1e-4)
    assert "coupling: PASS" in result.stdout


@pytest.mark.parametrize("case, name, value", [
    ("ratio_inn_over", "ratio_inn", 0.51),
    ("ratio_inp_over", "ratio_inp", 0.51),
    ("high_rst_over", "high_rst", 1.81),
    ("high_sig_over", "high_sig", 1.81),
])
def test_just_past_a_limit_fails(case, name, value):
    result = run(CASES / f"{case}.spice")
    assert result.returncode == 1, result.stdout + result.stderr
    assert figures(result)[name][0] == pytest.approx(value, abs=1e-4)
    verdict = result.stdout.strip().splitlines()[-1]
    assert verdict.startswith("coupling: FAIL") and name in verdict
    print(f"{case}: {name} = {value} fF fails")


@pytest.mark.parametrize("case, pair", [
    ("cross_inn_outn_larger", "inn to outn"),
    ("cross_inp_col_larger", "inp to col"),
])
def test_largest_cross_pair_is_reported_and_judged(case, pair):
    result = run(CASES / f"{case}.spice")
    assert result.returncode == 1, result.stdout + result.stderr
    value, note = figures(result)["cross_largest"]
    assert value == pytest.approx(0.51, abs=1e-4)
    assert note == pair
    assert "cross_largest" in result.stdout.strip().splitlines()[-1]


# Pieces and high nets

def test_pieces_are_held_driven_and_summed_with_their_net():
    result = run(CASES / "pieces.spice")
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result)
    assert found["c_inn_rst"][0] == pytest.approx(100.0, abs=1e-4)
    assert found["c_inn_outp"][0] == pytest.approx(50.3, abs=1e-4)
    assert found["ratio_inn"][0] == pytest.approx(0.3, abs=1e-4)
    assert found["c_inp_rst"][0] == pytest.approx(0.2, abs=1e-4)
    assert found["high_rst_vdd"][0] == pytest.approx(1.5, abs=1e-4)
    assert not any("__" in name for name in found)


def test_inverter_output_counts_as_a_high_net():
    result = run(CASES / "inverter_high.spice")
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result)
    assert found["high_rst_xstrip_xsc_shr_b"][0] == pytest.approx(0.5, abs=1e-3)
    assert found["high_rst"][0] == pytest.approx(1.3, abs=1e-3)


# Inputs that stop the check

@pytest.mark.parametrize("case, message", [
    ("unknown_element", "Linp is an element of a kind"),
    ("short_line", "Cinp_col has 3 fields"),
    ("no_ends", "has no .ends"),
    ("no_sig", "xstrip_xsc_sig"),
    ("no_az_port", "az missing from the ports"),
    ("floating_outn", "no level at DC for outn"),
    ("ngspice_error", "unknown subckt"),
])
def test_unreadable_or_incomplete_netlist_cannot_run(case, message):
    result = run(CASES / f"{case}.spice")
    assert result.returncode == 2, result.stdout + result.stderr
    assert "CANNOT RUN" in result.stdout and message in result.stdout
    assert not FIGURE.search(result.stdout)


def test_missing_netlist_cannot_run(tmp_path):
    result = run(tmp_path / "column.spice")
    assert result.returncode == 2
    assert "is missing" in result.stdout


@pytest.mark.parametrize("log, message", [
    ("r0_1 = 1e-9\n", "readings missing"),
    ("r0_1 = 1e-9\nr0_2 = 1e-9\nr0_1 = 2e-9\n", "printed twice"),
    ("r0_1 = 1e-9\nr0_2 = nan\n", "not a number"),
])
def test_missing_or_unusable_reading_cannot_run(log, message):
    with pytest.raises(coupling.CannotRun, match=message):
        coupling.numbers(log, ["r0_1", "r0_2"], "couplings")

