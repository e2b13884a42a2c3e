"""Balance of the matched pair"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "pair_balance.py"
sys.path.insert(0, str(ROOT / "benches"))
import pair_balance  # noqa: E402


def log(cd1, cd2, cg1, cg2):
    return f"cd1_ff = {cd1}\ncd2_ff = {cd2}\ncg1_ff = {cg1}\ncg2_ff = {cg2}\n"


def run(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})


def test_drain_larger_than_gate():
    values = pair_balance.read(log(10.1, 10.0, 40.0, 40.2))
    assert pair_balance.balance_pct(values) == pytest.approx(1.0)


def test_gate_larger_than_drain():
    values = pair_balance.read(log(10.0, 10.05, 40.0, 40.8))
    assert pair_balance.balance_pct(values) == pytest.approx(100 * (40.0 / 40.8 - 1))


def test_sign_follows_the_first_half():
    assert pair_balance.balance_pct(pair_balance.read(log(9.9, 10.0, 40, 40))) == pytest.approx(-1.0)


def test_just_past_the_limit_is_reported_past_it(tmp_path):
    result = run(tmp_path, log(10.101, 10.0, 40, 40))
    assert result.returncode == 0
    assert "balance_pct = 1.0100" in result.stdout


@pytest.mark.parametrize("text", [
    "",
    log(10, 10, 40, 40).replace("cg2_ff = 40\n", ""),
    log(10, 10, 40, "nan"),
    log(10, 10, 40, "-3.1"),
    log(10, 10, 40, "4o.0"),
    log(10, 10, 40, 40) + "cd1_ff = 11\n",
])
def test_missing_or_garbled_fails(tmp_path, text):
    result = run(tmp_path, text)
    assert result.returncode != 0
    assert "balance_pct" not in result.stdout


def test_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "absent")})
    assert result.returncode != 0


def test_bench_reads_known_capacitors(tmp_path):
    """The deck's AC method against capacitors whose values are known, through ngspice."""
    deck = (ROOT / "benches" / "pair_ac.sp").read_text().splitlines()
    stand_in = [
        ".param vdd=1.8",
        ".subckt pair_ref d1 d2 g1 g2 s vss",
        "C1 d1 s 10f", "C2 d2 vss 10.3f", "C3 g1 s 40f", "C4 g2 vss 40.2f",
        ".ends pair_ref",
    ]
    (tmp_path / "run.sp").write_text("\n".join([deck[0], *stand_in, *deck[1:]]) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    (tmp_path / "run.log").write_text(result.stdout)
    values = pair_balance.read(result.stdout)
    assert values["cd1_ff"] == pytest.approx(10.0, rel=1e-3)
    assert values["cd2_ff"] == pytest.approx(10.3, rel=1e-3)
    assert values["cg1_ff"] == pytest.approx(40.0, rel=1e-3)
    assert values["cg2_ff"] == pytest.approx(40.2, rel=1e-3)
    assert pair_balance.balance_pct(values) == pytest.approx(100 * (10 / 10.3 - 1), rel=1e-3)
