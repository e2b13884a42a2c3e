"""Column bench decks and their figures"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "column_figures.py"
sys.path.insert(0, str(ROOT / "benches"))
import column_figures  # noqa: E402
import printed  # noqa: E402
from decks import column, post, printed_log, simulate  # noqa: E402

# Figures of column_tran

def log(reverse=False, **change):
    values = dict(vin_0_mv=0.2, out_0_mv=-0.3, fd_0_mv=0.5, vcm_shr_v=0.9, vcm_step_uv=-2,
                  vin_50_mv=40, out_50_mv=80, fd_50_mv=50, vin_300_mv=240, out_300_mv=484.04, fd_300_mv=300)
    values.update(change)
    return printed_log(values, reverse)


def run(tmp_path, text):
    return post(SCRIPT, tmp_path, text)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("out_300, printed_line", [(484.04, "gain_error_pct = 1.0100"),
                                                   (475.96, "gain_error_pct = -1.0100")])
def test_gain_just_past_each_limit(tmp_path, reverse, out_300, printed_line):
    result = run(tmp_path, log(reverse, out_300_mv=out_300))
    assert result.returncode == 0, result.stderr
    assert printed_line in result.stdout.splitlines()


def test_offset_swing_and_vcm(tmp_path):
    result = run(tmp_path, log())
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["offset_mv = -0.3000", "gain_error_pct = 1.0100",
                                          "fd_swing_300_mv = 300.000", "vcm_step_ok = 1"]


def test_the_dark_run_and_the_outputs_may_be_zero_or_negative(tmp_path):
    result = run(tmp_path, log(vin_0_mv=0, fd_0_mv=-0.1, out_0_mv=0, out_50_mv=-10, out_300_mv=394.04, vcm_step_uv=0))
    assert result.returncode == 0, result.stderr
    assert "gain_error_pct = 1.0100" in result.stdout.splitlines()


@pytest.mark.parametrize("step, ok", [(99.9, 1), (-99.9, 1), (100, 0), (-150, 0)])
def test_vcm_step_against_100_uv(tmp_path, step, ok):
    result = run(tmp_path, log(vcm_step_uv=step))
    assert result.returncode == 0 and f"vcm_step_ok = {ok}" in result.stdout.splitlines()


@pytest.mark.parametrize("text", [
    "",
    log().replace("out_50_mv = 80\n", ""),
    log().replace("vcm_step_uv = -2\n", ""),
    log(out_0_mv="nan"),
    log(vcm_step_uv="inf"),
    log(out_300_mv="484.0.4"),
    log(fd_300_mv=""),
    log(vin_50_mv=0),
    log(vcm_shr_v=-0.9),
    log() + "out_300_mv = 484.04\n",
], ids=["empty", "missing output", "missing vcm", "nan", "inf", "garbled", "empty value", "zero vin",
        "negative vcm", "repeated"])
def test_missing_garbled_or_repeated_fails(tmp_path, text):
    result = run(tmp_path, text)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("out_300", [70, 80])
def test_light_that_lowers_the_output_fails(tmp_path, out_300):
    result = run(tmp_path, log(out_300_mv=out_300))
    assert result.returncode != 0 and "out_300_mv - out_50_mv" in result.stderr


@pytest.mark.parametrize("vin_300", [30, 40])
def test_input_of_the_wrong_sign_fails(tmp_path, vin_300):
    result = run(tmp_path, log(vin_300_mv=vin_300, out_300_mv=60))
    assert result.returncode != 0 and "vin_300_mv - vin_50_mv" in result.stderr


def test_missing_log_fails(tmp_path):
    result = post(SCRIPT, tmp_path / "absent")
    assert result.returncode != 0


def test_printed_keeps_its_positive_check_by_default():
    with pytest.raises(ValueError, match="not a positive value"):
        printed.read("first_v = -1\n", ("first_v",))
    assert printed.read("first_v = -1\n", ("first_v",), signed=("first_v",)) == {"first_v": -1.0}


# Decks on stand-in columns

def idd_ua(output):
    return printed.read(output, ("idd_ua",), "current")["idd_ua"]


def test_supply_reads_a_load_on_vdd(tmp_path):
    output = simulate(tmp_path, "column_supply.sp", column(
        "Rload vdd vss 36k", "Rpd pd vss 1meg", "Rcol col vss 1meg", "Routp outp vss 1meg", "Routn outn vss 1meg"))
    assert idd_ua(output) == pytest.approx(50, rel=0.01)


def test_supply_adds_vddpix(tmp_path):
    output = simulate(tmp_path, "column_supply.sp", column(
        "Rload vdd vss 72k", "Rpixel vddpix vss 72k",
        "Rpd pd vss 1meg", "Rcol col vss 1meg", "Routp outp vss 1meg", "Routn outn vss 1meg"))
    assert idd_ua(output) == pytest.approx(50, rel=0.01)


# The stand-in's outputs follow amp: at once (abrupt), or over the 0.8 V to 1.0 V part of its 5 ns edge
GATES = {"abrupt": "(v(amp) > 0.9 ? 1 : 0)", "ramped": "min(max((v(amp) - 0.8) / 0.2, 0), 1)"}

ABRUPT_MISS = pytest.mark.xfail(strict=True, reason=(
    "listed miss: with column_tran's 20 ns largest step, ngspice stops the 300 pA run with 'Timestep too "
    "small' at the amp edge when the stand-in's outputs jump there in zero time, so out_300_mv is empty"))


def known_column(fd=True, common=0.0, sign=1, left=(25e-6, -40e-6), gate="abrupt"):
    """col drops by 800 V/A x 1 Mohm x the photocurrent once tx and sel are high together, which happens
    only in step 10; the outputs carry 2.02 times the drop from col's reset level, less 0.3 mV, while amp is
    high (GATES); fd is 1.25 times col; vcm climbs 10 uV/us from half of vddpix; inn and inp sit `left` off
    outp and outn."""
    pixel = [".subckt pixel col vss", "Efd fd vss col vss 1.25" if fd else "Efd follower vss col vss 1.25",
             "Rfd fd vss 1meg" if fd else "Rfd follower vss 1meg", ".ends pixel",
             ".subckt strip col vss", "Xpixel col vss pixel", ".ends strip"]
    return pixel + column(
        f"Einn inn outp vcm vss {left[0] / 0.9}", f"Einp inp outn vcm vss {left[1] / 0.9}",
        "Rinn inn vss 1meg", "Rinp inp vss 1meg",
        "Rpd pd vss 1meg",
        "Bcharge vss latch i = (v(tx) > 0.9 && v(sel) > 0.9) ? 1u : 0", "Clatch latch vss 1p", "Rlatch latch vss 1e12",
        "Bcol col vss v = 1.2 + 800 * v(pd) * min(v(latch), 1)",
        "Xstrip col vss strip",
        "Bcm vcm vss v = v(vddpix) / 2 + 10 * (time - 5u)",
        f"Boutp outp vss v = v(vcm) + ({sign} * (1.01 * (1.2 - v(col)) - 0.15m) + {common}) * {GATES[gate]}",
        f"Boutn outn vss v = v(vcm) - ({sign} * (1.01 * (1.2 - v(col)) - 0.15m) - {common}) * {GATES[gate]}")


@pytest.mark.parametrize("gate", [pytest.param("abrupt", marks=ABRUPT_MISS), "ramped"])
def test_transient_reads_a_known_column(tmp_path, gate):
    output = simulate(tmp_path, "column_tran.sp", known_column(gate=gate))
    values = column_figures.read(output)

    # 50 pA and 300 pA give 40 mV and 240 mV on col, the dark run nothing
    assert values["vin_0_mv"] == pytest.approx(0, abs=1e-6)
    assert values["vin_50_mv"] == pytest.approx(40, rel=1e-5)
    assert values["vin_300_mv"] == pytest.approx(240, rel=1e-5)
    assert values["out_0_mv"] == pytest.approx(-0.3, abs=1e-5)
    assert values["out_50_mv"] == pytest.approx(80.5, rel=1e-5)
    assert values["out_300_mv"] == pytest.approx(484.5, rel=1e-5)
    assert values["fd_300_mv"] == pytest.approx(300, rel=1e-5)

    # vcm at the end of step 9, and its climb over two steps
    assert values["vcm_shr_v"] == pytest.approx(0.9 + 10 * 15.625e-6, abs=2e-6)
    assert values["vcm_step_uv"] == pytest.approx(31.25, abs=0.1)

    result = post(SCRIPT, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["offset_mv = -0.3000", "gain_error_pct = 1.0000",
                                          "fd_swing_300_mv = 300.000", "vcm_step_ok = 1"]


@pytest.mark.parametrize("common, sign, gate", [
    pytest.param(0.004, 1, "abrupt", marks=ABRUPT_MISS, id="above, outp high, abrupt"),
    pytest.param(-0.004, 1, "abrupt", id="below, outp high, abrupt"),
    pytest.param(0.004, -1, "abrupt", marks=ABRUPT_MISS, id="above, outn high, abrupt"),
    pytest.param(0.004, 1, "ramped", id="above, outp high, ramped"),
    pytest.param(-0.004, 1, "ramped", id="below, outp high, ramped"),
    pytest.param(0.004, -1, "ramped", id="above, outn high, ramped")])
def test_common_mode_and_top_during_amplify(tmp_path, common, sign, gate):
    """The outputs sit `common` off vcm during amplify and 242.25 mV apart at 300 pA, either way round."""
    output = simulate(tmp_path, "column_tran.sp", known_column(common=common, sign=sign, gate=gate))
    values = printed.read(output, ("cm_0_mv", "cm_300_mv", "top_300_v", "vcm_shr_v"),
                          signed=("cm_0_mv", "cm_300_mv"))
    assert values["cm_300_mv"] == pytest.approx(common * 1e3, abs=1e-3)
    assert values["cm_0_mv"] == pytest.approx(common * 1e3, abs=1e-3)

    # the higher output at the end of amplify, with vcm still climbing 10 uV/us
    half = 1.01 * 0.240 - 0.15e-3
    assert values["top_300_v"] == pytest.approx(0.9 + 10 * 15 * 1.5625e-6 + half + common, abs=5e-5)


@pytest.mark.parametrize("left, largest", [((25e-6, -40e-6), 40.0), ((-41e-6, 30e-6), 41.0)],
                         ids=["outn side larger", "outp side larger"])
def test_what_is_left_across_the_autozero_switches(tmp_path, left, largest):
    """inn and inp sit a fixed voltage off outp and outn, scaled by vcm; the larger one is printed."""
    output = simulate(tmp_path, "column_tran.sp", known_column(left=left))
    values = printed.read(output, ("az_left_0_uv", "az_left_300_uv", "vcm_shr_v"))

    # vcm has climbed 10 uV/us for 12 steps past the cycle's start when shs opens
    scale = (0.9 + 10 * 12 * 1.5625e-6) / 0.9
    assert values["az_left_0_uv"] == pytest.approx(largest * scale, rel=1e-3)
    assert values["az_left_300_uv"] == pytest.approx(largest * scale, rel=1e-3)


def test_a_failed_probe_fails_the_post_script(tmp_path):
    """A pixel without an fd net leaves the fd measures with nothing to read."""
    output = simulate(tmp_path, "column_tran.sp", known_column(fd=False))
    assert any(line.startswith("vin_300_mv = ") for line in output.splitlines())
    assert not any(line.split("=")[1].strip() for line in output.splitlines() if line.startswith("fd_300_mv"))
    result = post(SCRIPT, tmp_path)
    assert result.returncode != 0 and "fd_" in result.stderr


def test_long_form_reads_every_current_of_the_sweep(tmp_path):
    """column_sweep runs the dark run and 50 pA to 300 pA in steps of 50 pA on the same cycle."""
    output = simulate(tmp_path, "column_sweep.sp", known_column())
    names = tuple(f"vin_{current}_mv" for current in range(50, 301, 50))
    values = printed.read(output, names + ("vin_0_mv",), signed=("vin_0_mv",))
    for current in range(50, 301, 50):
        assert values[f"vin_{current}_mv"] == pytest.approx(0.8 * current, rel=1e-5)
    assert values["vin_0_mv"] == pytest.approx(0, abs=1e-6)
