"""Equation 3.6 and its simulation"""

import pytest
import sympy

from analysis import equation_3_6 as equation
from analysis.equation_3_6 import A, C1, C2, CP

TOLERANCE = equation.TOLERANCE_PCT


@pytest.fixture(scope="module")
def gain():
    return equation.derive()[0]


@pytest.fixture(scope="module")
def simulated():
    return {open_loop: equation.simulate(open_loop) for open_loop in (1000, 100)}


def test_reduces_to_equation_3_6(gain):
    assert equation.same(gain.subs(CP, 0), equation.thesis_gain())


def test_parasitic_form(gain):
    assert equation.same(gain, equation.parasitic_gain())
    assert not equation.same(gain, equation.thesis_gain())


def test_crowbar_moves_each_plate_by_half_the_difference():
    assert equation.derive()[1] == sympy.Rational(-1, 2)


def test_gain_error_matches_the_table(gain):
    for decibels, table in equation.TABLE_PCT.items():
        values = {**equation.STAGE, A: 10 ** (decibels / 20)}
        assert equation.gain_error_pct(gain, values) == pytest.approx(-table, abs=0.01)


@pytest.mark.parametrize("open_loop", [1000, 100])
def test_simulation_agrees(gain, simulated, open_loop):
    values = {**equation.STAGE, A: open_loop}
    assert abs(equation.difference_pct(gain, values, simulated[open_loop])) <= TOLERANCE


# C1 in place of C1 + Cp hides inside the tolerance at 60 dB, so it is tried at 40 dB
@pytest.mark.parametrize("wrong, open_loop", [
    ((C1 / C2) / (1 + (1 + C1 / C2) / A), 100),
    (C1 / C2, 1000),
    ((C1 / C2) / (1 + (C1 + CP) / C2 / A), 1000),
])
def test_wrong_formula_is_caught(simulated, wrong, open_loop):
    values = {**equation.STAGE, A: open_loop}
    assert abs(equation.difference_pct(wrong, values, simulated[open_loop])) > TOLERANCE


@pytest.mark.parametrize("log", [
    "",
    "g = \n",
    "g = 1.99x3\n",
    "g = nan\n",
    "g = -1.993\n",
    "g = 1.993\ng = 1.993\n",
    "g = 1.993\nError: measure  vout  find(AT) : out of interval\n",
    " meas tran vout find vd at=2u failed!\n",
])
def test_unusable_log_is_refused(log):
    with pytest.raises(ValueError):
        equation.read_gain(log)


def test_good_log_is_read():
    assert equation.read_gain("vout                =  3.986615e-01\ng = 1.9933075000e+00\n") == 1.9933075


def test_failed_simulation_prints_no_figure(monkeypatch, capsys):
    def fail(open_loop):
        raise ValueError("missing from the run: g")

    monkeypatch.setattr(equation, "simulate", fail)
    assert equation.main() == 1
    output = capsys.readouterr().out
    assert "simulation failed" in output
    assert "simulation 1" not in output


def test_missing_ngspice_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(RuntimeError, match="ngspice did not run"):
        equation.simulate(1000)


def test_aborted_run_fails(monkeypatch):
    monkeypatch.setattr(equation, "DECK", equation.DECK.replace("at=2u", "at=5u"))
    with pytest.raises((RuntimeError, ValueError)):
        equation.simulate(1000)
