"""Column PSRR"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "psrr_figures.py"
sys.path.insert(0, str(ROOT / "benches"))
import printed  # noqa: E402
import psrr_figures  # noqa: E402
from decks import column, post, printed_log, simulate  # noqa: E402


# Figures of column_psrr from printed values

def log(reverse=False, **change):
    values = dict(out_fine_uv=100005, out_clean_uv=100000, out_0_uv=100300, vcm_move_0_uv=-30, ripple_0_mv=20,
                  out_90_uv=99600, vcm_move_90_uv=12, ripple_90_mv=20)
    values.update(change)
    return printed_log(values, reverse)


def run(tmp_path, text):
    return post(SCRIPT, tmp_path, text)


def printed_figures(result):
    assert result.returncode == 0, result.stderr
    return printed.read(result.stdout, ("psrr_db", "error_uv", "floor_uv", "vcm_move_uv"), signed=("vcm_move_uv", "floor_uv"))


@pytest.mark.parametrize("reverse", [False, True])
def test_errors_of_300_and_400_uv_give_500_uv(tmp_path, reverse):
    # 2 x 20 mV over 500 uV is 80, 38.06 dB
    figures = printed_figures(run(tmp_path, log(reverse)))
    assert figures["error_uv"] == pytest.approx(500, abs=0.01)
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(80), abs=1e-3)
    assert figures["floor_uv"] == pytest.approx(5, abs=0.01)


def test_swapping_the_two_phases_gives_the_same_figure(tmp_path):
    first = printed_figures(run(tmp_path, log()))
    second = printed_figures(run(tmp_path, log(out_0_uv=99600, out_90_uv=100300)))
    assert first == second


@pytest.mark.parametrize("error, db", [(400, "40.000"), (399.9, "40.002"), (400.1, "39.998")])
def test_figure_about_the_40_db_row(tmp_path, error, db):
    result = run(tmp_path, log(out_0_uv=100000 + error, out_90_uv=100000))
    assert f"psrr_db = {db}" in result.stdout.splitlines(), result.stderr


@pytest.mark.parametrize("fine", [100019.99, 99980.01])
def test_a_floor_just_below_20_uv_passes(tmp_path, fine):
    assert printed_figures(run(tmp_path, log(out_fine_uv=fine)))["floor_uv"] == pytest.approx(19.99)


@pytest.mark.parametrize("fine", [100020, 99980, 100035.5])
def test_a_floor_of_20_uv_or_more_fails(tmp_path, fine):
    result = run(tmp_path, log(out_fine_uv=fine))
    assert result.returncode != 0 and result.stdout == ""
    assert "numerical floor" in result.stderr


@pytest.mark.parametrize("first, second, worst", [(-30, 12, -30.0), (12, -30, -30.0), (30, -12, 30.0), (-12, 30, 30.0)])
def test_vcm_move_is_the_larger_of_the_two_runs(tmp_path, first, second, worst):
    figures = printed_figures(run(tmp_path, log(vcm_move_0_uv=first, vcm_move_90_uv=second)))
    assert figures["vcm_move_uv"] == worst


@pytest.mark.parametrize("name", ["ripple_0_mv", "ripple_90_mv"])
@pytest.mark.parametrize("peak, ok", [(20.19, True), (19.81, True), (20.21, False), (19.79, False), (2, False)])
def test_the_ripple_must_be_20_mv_within_1_percent(tmp_path, name, peak, ok):
    result = run(tmp_path, log(**{name: peak}))
    assert (result.returncode == 0) == ok, result.stderr
    if not ok:
        assert "ripple" in result.stderr


def test_no_error_at_all_fails(tmp_path):
    result = run(tmp_path, log(out_0_uv=100000, out_90_uv=100000))
    assert result.returncode != 0 and "no ripple reached the output" in result.stderr


@pytest.mark.parametrize("text", [
    "",
    log().replace("out_fine_uv = 100005\n", ""),
    log().replace("out_90_uv = 99600\n", ""),
    log().replace("ripple_0_mv = 20\n", ""),
    log(out_0_uv="nan"),
    log(out_clean_uv="1e5.2"),
    log(vcm_move_90_uv=""),
    log(ripple_90_mv=-20),
    log() + "out_0_uv = 100300\n",
], ids=["empty", "missing fine run", "missing phase 90", "missing ripple", "nan", "garbled", "empty value",
        "negative ripple", "repeated"])
def test_missing_garbled_or_repeated_fails(tmp_path, text):
    result = run(tmp_path, text)
    assert result.returncode != 0 and result.stdout == ""


def test_missing_log_fails(tmp_path):
    result = post(SCRIPT, tmp_path / "absent")
    assert result.returncode != 0


# The decks on a linear stand-in column: the ripple of a supply reaches a node through a capacitive
# divider of 1 pF over 100 pF, and the differential output is 2 times that node, so an output error
# of 2 x 0.01 x 20 mV = 400 uV is 40 dB referred to the input through C1/C2 = 2.

# The output is read at the end of step 14, 5 us + 15 x 1.5625 us = 28.4375 periods of 1 MHz, where
# the ripple of phase p stands at sin(157.5 deg + p)
READ_DEG = 157.5


def linear_column(vdd_coupling, vddpix_coupling, lag=False):
    """A stand-in column whose output takes `vdd_coupling` and `vddpix_coupling` of each supply's ripple
    through capacitive dividers, times 2; with `lag`, through a first-order low-pass at 1 MHz as well."""
    def divider(supply, node, fraction):
        return [f"C{node}_top {supply} {node} 1p", f"C{node}_bottom {node} vss {1 / fraction - 1:g}p",
                f"R{node} {node} vss 1g"]
    body = [*divider("vdd", "from_vdd", vdd_coupling), *divider("vddpix", "from_vddpix", vddpix_coupling),
            "Esum sum vss poly(2) from_vdd vss from_vddpix vss 0 1 1"]
    if lag:
        body += ["Rlag sum lagged 1k", f"Clag lagged vss {1 / (2 * math.pi * 1e3 * 1e6):.6g}"]
    node = "lagged" if lag else "sum"
    return column(*body,
                  "Rvcm_top vddpix vcm 1meg", "Rvcm_bottom vcm vss 1meg",
                  f"Boutp outp vss v = v(vcm) + v({node})", f"Boutn outn vss v = v(vcm) - v({node})",
                  "Rpd pd vss 1meg", "Rcol col vss 1meg")


def deck_figures(tmp_path, deck, stand_in):
    output = simulate(tmp_path, deck, stand_in)
    values = psrr_figures.read(output)
    result = post(SCRIPT, tmp_path)
    return values, printed_figures(result)


@pytest.mark.parametrize("lag, amplitude_uv, shift_deg", [(False, 400, 0), (True, 400 / math.sqrt(2), -45)],
                         ids=["in phase", "lagging 45 deg"])
def test_psrr_deck_reads_a_known_divider(tmp_path, lag, amplitude_uv, shift_deg):
    values, figures = deck_figures(tmp_path, "column_psrr.sp", linear_column(0.01, 0.001, lag))
    expected_db = 20 * math.log10(2 * 20e3 / amplitude_uv)
    assert figures["psrr_db"] == pytest.approx(expected_db, abs=0.5)

    # each phase on its own, so that a swapped phase or a wrong sign shows
    for phase in (0, 90):
        error = values[f"out_{phase}_uv"] - values["out_clean_uv"]
        hand = amplitude_uv * math.sin(math.radians(READ_DEG + phase + shift_deg))
        assert error == pytest.approx(hand, abs=0.03 * amplitude_uv)
    assert values["ripple_0_mv"] == pytest.approx(20, rel=1e-3)
    assert figures["floor_uv"] < 1


def test_long_form_puts_the_ripple_on_vddpix_alone(tmp_path):
    # vddpix couples ten times more than vdd in this stand-in, so the long form reads 20 dB less
    _, figures = deck_figures(tmp_path, "column_psrr_vddpix.sp", linear_column(0.001, 0.01))
    assert figures["psrr_db"] == pytest.approx(40, abs=0.5)
    _, figures = deck_figures(tmp_path, "column_psrr.sp", linear_column(0.001, 0.01))
    assert figures["psrr_db"] == pytest.approx(60, abs=0.5)
