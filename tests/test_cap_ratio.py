"""Ratio of the capacitor array"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "cap_ratio.py"
sys.path.insert(0, str(ROOT / "benches"))
import cap_ratio  # noqa: E402


def log(ca, cb, cc, cd):
    return f"ca_ff = {ca}\ncb_ff = {cb}\ncc_ff = {cc}\ncd_ff = {cd}\n"


def run(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})


def figures(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}


def test_exact_ratio_reads_zero(tmp_path):
    result = run(tmp_path, log(531.38, 531.38, 265.69, 265.69))
    assert result.returncode == 0
    assert figures(result.stdout) == {"ratio_error_pct": 0.0, "ratio_bd_pct": 0.0}


@pytest.mark.parametrize("ca, expected", [
    (2 * 265.0 * 1.00501, 0.501),                    # just above +0.5 %
    (2 * 265.0 * 0.99499, -0.501),                   # just below -0.5 %
    (2 * 265.0 * 1.00499, 0.499),
    (2 * 265.0 * 0.99501, -0.499),
])
def test_just_past_and_just_inside_each_limit(tmp_path, ca, expected):
    result = run(tmp_path, log(ca, 530.0, 265.0, 265.0))
    assert result.returncode == 0
    assert figures(result.stdout)["ratio_error_pct"] == pytest.approx(expected, abs=1e-4)


def test_both_orders_of_unequal_values():
    high = cap_ratio.read(log(540.0, 530.0, 265.0, 270.0))
    assert cap_ratio.ratio_error_pct(high["ca_ff"], high["cc_ff"]) == pytest.approx(100 * (540 / 530 - 1))
    assert cap_ratio.ratio_error_pct(high["cb_ff"], high["cd_ff"]) == pytest.approx(100 * (530 / 540 - 1))
    assert cap_ratio.ratio_error_pct(530.0, 270.0) < 0 < cap_ratio.ratio_error_pct(540.0, 265.0)


@pytest.mark.parametrize("text", [
    "",
    log(530, 530, 265, 265).replace("cc_ff = 265\n", ""),
    log(530, 530, 265, 265).replace("ca_ff = 530\n", ""),
    log(530, 530, "nan", 265),
    log(530, 530, "inf", 265),
    log(530, 530, 0, 265),
    log(530, 530, -265, 265),
    log(530, 530, "2b5", 265),
    log(530, 530, "265f", 265),
    log(530, 530, 265, 265) + "ca_ff = 531\n",
])
def test_missing_or_garbled_fails(tmp_path, text):
    result = run(tmp_path, text)
    print(f"refused: {result.stderr.strip()}")
    assert result.returncode != 0
    assert "ratio_error_pct" not in result.stdout


def test_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "absent")})
    assert result.returncode != 0


def test_bench_reads_known_capacitors(tmp_path):
    """The deck's method against ideal capacitors whose ratio is 2.02, through ngspice and the script."""
    deck = (ROOT / "benches" / "cap_ac.sp").read_text().splitlines()
    stand_in = [
        ".param vdd=1.8",
        ".subckt cap_array_ref top_a bot_a top_b bot_b top_c bot_c top_d bot_d vss",
        "C1 top_a bot_a 202f", "C2 top_b bot_b 200f", "C3 top_c bot_c 100f", "C4 top_d bot_d 100f",
        "C5 top_a bot_c 0.3f", "C6 top_d bot_b 0.2f", "C7 top_d bot_a 0.1f",
        "C8 top_a vss 50f", "C9 bot_c vss 70f", "C10 top_b top_c 5f",
        ".ends cap_array_ref",
    ]
    (tmp_path / "run.sp").write_text("\n".join([deck[0], *stand_in, *deck[1:]]) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    (tmp_path / "run.log").write_text(result.stdout)
    values = cap_ratio.read(result.stdout)
    assert values == pytest.approx({"ca_ff": 202, "cb_ff": 200, "cc_ff": 100, "cd_ff": 100}, rel=1e-4)
    assert "cross_ff = 0.3" in result.stdout
    post = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert post.returncode == 0
    printed = figures(post.stdout)
    print(f"stand-in of ratio 2.02: {printed}")
    assert printed["ratio_error_pct"] == pytest.approx(1.0, abs=1e-3)
    assert printed["ratio_bd_pct"] == pytest.approx(0.0, abs=1e-3)
