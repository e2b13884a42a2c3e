"""Column hand checks"""

import re
import subprocess
import sys

import pytest

from analysis import column_checks as checks

ROOT = checks.ROOT
SCRIPT = ROOT / "analysis" / "column_checks.py"

COLUMN_LINE = ("column_tran tt: col_reset=0.83377..0.83387, vin_0_mv=20.066, out_0_mv=36.4, fd_0_mv=34.76, "
               "vin_50_mv=36.93, out_50_mv=69.86, fd_50_mv=60.164, vin_300_mv=177.7, out_300_mv=351.46, "
               "fd_300_mv=246.8, offset_mv=36.4, gain_error_pct=0.02")
OPAMP_LINE = "opamp_ac tt: ibias_ua=1.11, dc_gain_db=75.037, ugbw_mhz=33.2, phase_margin_deg=70.3"
GOOD = f"{COLUMN_LINE}\n{OPAMP_LINE}\nNot a sign-off.\n"


def bench(output=GOOD):
    values = checks.read_bench(output, "column_tran", checks.COLUMN_FIGURES, signed=checks.column_figures.SIGNED)
    return values | checks.read_bench(output, "opamp_ac", checks.OPAMP_FIGURES, signed=checks.OPAMP_FIGURES)


# Comparisons

@pytest.mark.parametrize("band", [checks.HAND_BAND_PCT, checks.GAIN_BAND_PCT])
@pytest.mark.parametrize("side", [1, -1])
def test_band_edges(band, side):
    simulated = 36.93
    inside = simulated * (1 + side * 0.999 * band / 100)
    outside = simulated * (1 + side * 1.001 * band / 100)
    assert checks.compare(inside, simulated, band)[1]
    difference, passed = checks.compare(outside, simulated, band)
    assert not passed and difference == pytest.approx(side * 1.001 * band)


@pytest.mark.parametrize("band", [checks.HAND_BAND_PCT, checks.GAIN_BAND_PCT])
@pytest.mark.parametrize("factor", [2, 0.5, -1])
def test_factor_of_two_and_swapped_sign_fail(band, factor):
    assert not checks.compare(factor * 2.0, 2.0, band)[1]


@pytest.mark.parametrize("hand, simulated", [(float("nan"), 1.0), (1.0, float("inf")), (1.0, 0.0), ("1", 1.0)])
def test_unusable_numbers_fail(hand, simulated):
    with pytest.raises(ValueError):
        checks.compare(hand, simulated, 10)


def test_hand_vin():
    assert checks.hand_vin_mv(0.625e-15, 15e-15, 0.6) == pytest.approx(25.0)
    with pytest.raises(ValueError):
        checks.hand_vin_mv(0.625e-15, 0.0, 0.6)
    with pytest.raises(ValueError):
        checks.hand_vin_mv(0.625e-15, 15e-15, -0.6)


def test_formula_gain():
    assert checks.formula_gain(1000, 4.0, 2.0, 1.0) == pytest.approx(4000 / (2000 + 4 + 2 + 1))
    assert checks.formula_gain(1e12, 4.0, 2.0, 1.0) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        checks.formula_gain(1000, 4.0, 2.0, -1.0)


def test_integration_time():
    assert checks.integration_time(checks.TIMING.read_text()) == pytest.approx(12.5e-6)
    assert checks.integration_time(".param step = 1562.5n\n") == pytest.approx(12.5e-6)
    with pytest.raises(ValueError):
        checks.integration_time(".param stepp = 1.5625u\n")


# Bench figures

def test_bench_lines_are_read():
    values = bench()
    assert values["vin_50_mv"] == 36.93 and values["dc_gain_db"] == 75.037
    assert checks.column_figures.gain(values) == pytest.approx((351.46 - 69.86) / (177.7 - 36.93))


@pytest.mark.parametrize("output", [
    "",
    OPAMP_LINE,
    GOOD.replace("vin_50_mv=36.93, ", ""),
    GOOD.replace("vin_50_mv=36.93", "vin_50_mv="),
    GOOD.replace("vin_50_mv=36.93", "vin_50_mv=36.9.3"),
    GOOD.replace("vin_50_mv=36.93", "vin_50_mv=nan"),
    GOOD.replace("vin_50_mv=36.93", "vin_50_mv=36.92..36.94"),
    GOOD.replace("vin_50_mv=36.93", "vin_50_mv=-36.93"),
    GOOD.replace("out_300_mv=351.46", "out_300_mv 351.46"),
    GOOD.replace("fd_50_mv=60.164", "fd_50_mv=60.164, fd_50_mv=60.2"),
    GOOD.replace("dc_gain_db=75.037", "dc_gain_db=inf"),
    GOOD.replace("dc_gain_db=75.037, ", ""),
    GOOD + COLUMN_LINE,
], ids=["empty", "no column line", "missing", "empty value", "garbled", "nan", "range", "negative", "no equals",
        "repeated", "inf gain", "missing gain", "two lines"])
def test_bad_bench_values_fail(output):
    with pytest.raises(ValueError):
        bench(output)


# Netlist

def test_column_is_read():
    column = checks.read_column(checks.NETLIST.read_text())
    assert (column.unit_width, column.unit_length, column.input_units, column.feedback_units) == (8, 8, 4, 2)
    assert any(line.startswith("Xload col vbn") for line in column.load)
    assert column.probe.startswith(".subckt pixel_probe pd col sel tx rst_n vddpix vss fd")
    assert column.bias.split()[1:5] == ["bias_a", "bias_b", "bias_b", "bias_a"]


@pytest.mark.parametrize("old, new", [
    ("Xfd_cap fd vss mim_w2p5_l2p5", "Xfd_cap fd vss mim_w3_l3"),
    ("XCC top_c bot_c sky130_fd_pr__cap_mim_m3_1 W=8 L=8 m=2", "XCC top_c bot_c sky130_fd_pr__cap_mim_m3_1 W=8 L=8 m=3"),
    ("XCB top_b bot_b sky130_fd_pr__cap_mim_m3_1 W=8 L=8 m=4", "XCB top_b bot_b sky130_fd_pr__cap_mim_m3_1 W=7 L=8 m=4"),
], ids=["stale build", "unequal feedback", "two unit sizes"])
def test_changed_netlist_fails(old, new):
    text = checks.NETLIST.read_text()
    assert old in text
    with pytest.raises(ValueError):
        checks.read_column(text.replace(old, new))


# Short simulations

DARK = {"fd_before": 1.7854, "col_before": 0.835, "fd_after": 1.7853, "col_after": 0.8357}


def test_pixel_figures():
    small = DARK | {"fd_after": DARK["fd_after"] - 0.004, "col_after": DARK["col_after"] - 0.0024}
    full = DARK | {"fd_after": DARK["fd_after"] - 0.04, "col_after": DARK["col_after"] - 0.025}
    pixel = checks.pixel_figures(DARK, small, full, 0.6e-15)
    assert pixel.capacitance == pytest.approx(15e-15)
    assert pixel.follower_gain == pytest.approx(0.6)
    assert pixel.large_gain == pytest.approx(0.625)


@pytest.mark.parametrize("small_step, full_step, col_step", [
    (0.004, 0.0, 0.0024),
    (0.004, -0.04, 0.0024),
    (0.05, 0.04, 0.03),
    (0.004, 0.04, 0.0048),
    (0.004, 0.04, -0.0024),
], ids=["no step", "rising fd", "small above full", "gain above one", "swapped gain"])
def test_bad_pixel_figures_fail(small_step, full_step, col_step):
    small = DARK | {"fd_after": DARK["fd_after"] - small_step, "col_after": DARK["col_after"] - col_step}
    full = DARK | {"fd_after": DARK["fd_after"] - full_step, "col_after": DARK["col_after"] - 10 * col_step}
    with pytest.raises(ValueError):
        checks.pixel_figures(DARK, small, full, 0.6e-15)


def deck(*lines):
    return "\n".join(["column_checks test", "Vone one 0 1", "Rone one 0 1", ".control", "op", *lines, ".endc", ".end", ""])


def test_simulation_is_read(tmp_path):
    figures = checks.simulate(deck("let unit_f = 1.3e-13", "print unit_f"), tmp_path / "run", "", ("unit_f",))
    assert figures == {"unit_f": pytest.approx(1.3e-13)}


@pytest.mark.parametrize("lines", [
    (),
    ('echo "unit_f = 1.3x-13"',),
    ('echo "unit_f = nan"',),
    ('echo "unit_f = -1.3e-13"',),
    ('echo "unit_f = 1.3e-13"', 'echo "unit_f = 1.3e-13"'),
    ("let unit_f = 1.3e-13", "print unit_f", "print no_such_vector"),
    ("let unit_f = 1.3e-13", "print unit_f", "let other = no_such_vector"),
    ("meas tran x find v(one) at=1u", "let unit_f = 1.3e-13", "print unit_f"),
], ids=["missing", "garbled", "nan", "negative", "repeated", "warning", "error line", "failed measurement"])
def test_bad_simulation_values_fail(tmp_path, lines):
    with pytest.raises(ValueError):
        checks.simulate(deck(*lines), tmp_path / "run", "", ("unit_f",))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(RuntimeError, match="ngspice did not run"):
        checks.simulate(deck(), tmp_path / "run", "", ("unit_f",))


# Whole runs with made-up figures

PIXEL = checks.Pixel(capacitance=15e-15, follower_gain=0.6, large_gain=0.62, fd_level=1.785, full_step=0.0417,
                     small_step=0.00417)


def fake(monkeypatch, output=GOOD, measured=None, failure=None):
    def benches(folder):
        if failure:
            raise RuntimeError(failure)
        return output, "* header", ""

    def measure(column, header, settings, charge, folder):
        if isinstance(measured, Exception):
            raise measured
        return measured

    monkeypatch.setattr(checks, "run_benches", benches)
    monkeypatch.setattr(checks, "measure", measure)


def run_for(vin_50, gain_shift):
    """Bench output, pixel and capacitances for a hand vin_50 and a formula gain `gain_shift` percent off."""
    unit, parasitic = 100e-15, 100e-15
    formula = checks.formula_gain(10 ** (75.037 / 20), 4 * unit, 2 * unit, parasitic)
    simulated = formula / (1 + gain_shift / 100)
    out_300 = 69.86 + simulated * (177.7 - 36.93)
    output = GOOD.replace("out_300_mv=351.46", f"out_300_mv={out_300!r}")
    pixel = checks.Pixel(capacitance=0.625e-15 * 0.6 / (vin_50 * 1e-3), follower_gain=0.6, large_gain=0.62,
                         fd_level=1.785, full_step=0.04, small_step=0.004)
    return output, (pixel, unit, 6 * unit + parasitic)


@pytest.mark.parametrize("vin_50, gain_shift, code", [
    (36.93 * 1.0999, 0.499, 0),
    (36.93 * 0.9001, -0.499, 0),
    (36.93 * 1.1001, 0.0, 1),
    (36.93 * 0.8999, 0.0, 1),
    (36.93, 0.501, 1),
    (36.93, -0.501, 1),
], ids=["hand high", "hand low", "hand past high", "hand past low", "gain past high", "gain past low"])
def test_verdict_of_a_whole_run(monkeypatch, capsys, vin_50, gain_shift, code):
    output, measured = run_for(vin_50, gain_shift)
    fake(monkeypatch, output=output, measured=measured)
    assert checks.main() == code
    printed = capsys.readouterr().out
    assert printed.count("OUTSIDE") == code
    assert ("checks done" in printed) == (code == 0)


@pytest.mark.parametrize("change", [
    {"output": GOOD.replace("vin_50_mv=36.93", "vin_50_mv=36.9.3")},
    {"output": GOOD.replace("dc_gain_db=75.037, ", "")},
    {"failure": "signoff sim exited with 1: column_tran tt: ngspice failed"},
    {"measured": ValueError("taking charge out of fd did not lower it")},
    {"measured": RuntimeError("ngspice exited with 1 in input")},
], ids=["garbled vin", "missing gain", "bench failed", "bad pixel run", "failed input run"])
def test_failed_run_prints_no_figure(monkeypatch, capsys, change):
    fake(monkeypatch, **({"measured": (PIXEL, 100e-15, 1e-12)} | change))
    assert checks.main() == 1
    output = capsys.readouterr().out
    assert "no comparison, because a run failed" in output
    assert "==" not in output and " fF" not in output and " mV" not in output


def test_capacitance_below_c1_and_c2_fails(monkeypatch, capsys):
    fake(monkeypatch, measured=(PIXEL, 100e-15, 500e-15))
    assert checks.main() == 1
    output = capsys.readouterr().out
    assert "comparison 2: inn carries 500.00 fF, less than C1 + C2" in output
    assert "formula gain" not in output


# The script at tt

@pytest.fixture(scope="module")
def run():
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True, timeout=1200)


FIGURES = ["C_FD", "follower gain", "hand vin_50", "simulated vin_50", "A", "unit", "C1", "C2", "Cp",
           "formula gain", "simulated gain"]


def test_script_prints_every_figure(run):
    for name in FIGURES:
        assert re.search(rf"^  {re.escape(name)} +[0-9.]+", run.stdout, re.M), f"{name} missing:\n{run.stdout}"
    assert run.stdout.count("difference") == 2
    assert "The hand figure leaves out:" in run.stdout


def test_script_gain_within_band(run):
    gain_part = run.stdout.split("== Column gain", 1)[1]
    assert re.search(r"^  difference .*, within$", gain_part, re.M), run.stdout


@pytest.mark.xfail(strict=True, reason="listed miss: the unpinned photodiode passes only about 62 % of its charge to "
                   "fd and leaves about 20 mV of dark signal, so vin_50_mv lies 37 % above the hand figure, "
                   "outside its 10 % band (written into block:cell:pixel:transfer in signoff/pending)")
def test_script_passes(run):
    assert run.returncode == 0, run.stdout + run.stderr
