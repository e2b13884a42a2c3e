"""Corner crossing study"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "crossings.py"
CONFIG = ROOT / "signoff" / "crossings.toml"
sys.path.insert(0, str(ROOT / "benches"))
import crossings  # noqa: E402


def check(path):
    return subprocess.run([sys.executable, str(SCRIPT), "--check", "--config", str(path)],
                          capture_output=True, text=True, cwd=ROOT)


def without(name):
    """The configuration's text with the corner `name` taken out."""
    blocks = CONFIG.read_text().split("[[corner]]")
    kept = [block for block in blocks[1:] if f'name = "{name}"' not in block]
    assert len(kept) == len(blocks) - 2
    return "[[corner]]".join([blocks[0], *kept])


def test_configuration_defines_every_crossing():
    result = check(CONFIG)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("name", list(crossings.CROSSINGS))
def test_missing_crossing_fails(tmp_path, name):
    path = tmp_path / "crossings.toml"
    path.write_text(without(name))
    result = check(path)
    assert result.returncode == 2
    assert f"does not define the crossing {name}" in result.stderr


def test_crossing_at_another_temperature_fails(tmp_path):
    path = tmp_path / "crossings.toml"
    path.write_text(CONFIG.read_text().replace("temp = -40", "temp = -39", 1))
    result = check(path)
    assert result.returncode == 2
    assert "not ('ss', 1.62, -40" in result.stderr


def test_missing_and_garbled_configurations_fail(tmp_path):
    assert check(tmp_path / "none.toml").returncode == 2
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = ")
    assert check(garbled).returncode == 2


def test_summary_line_is_read():
    text = ("opamp_ac slow_cold mismatch: dc_gain_db=71.5..74.5(sigma 0.8), ugbw_mhz=21.657..24.418(sigma 0.7)\n"
            "opamp_ac slow_cold temp=-40.0 mismatch: dc_gain_db=1..2(sigma 0.1)\n"
            "row opamp_dc_gain, met\n")
    settings, figures = crossings.summary(text, "opamp_ac", "slow_cold")
    assert settings == ""
    assert figures == {"dc_gain_db": (71.5, 74.5, 0.8), "ugbw_mhz": (21.657, 24.418, 0.7)}


def test_line_with_settings_is_read_when_alone():
    text = "column_supply fast_hot vdd=1.8 mismatch: mean=-5e-05..-4e-05(sigma 1e-06), idd_ua=40..50(sigma 1)\n"
    settings, figures = crossings.summary(text, "column_supply", "fast_hot")
    assert settings == "vdd=1.8"
    assert figures["idd_ua"] == (40.0, 50.0, 1.0)


@pytest.mark.parametrize("text", [
    "",
    "opamp_ac tt mismatch: dc_gain_db=1..2(sigma 0.1)\n",
    "opamp_ac slow_cold mismatch: garbled\n",
    "opamp_ac slow_cold vdd=1.8 mismatch: a=1..2(sigma 0.1)\nopamp_ac slow_cold temp=85 mismatch: a=1..2(sigma 0.1)\n",
    "opamp_ac slow_cold mismatch: a=1..2(sigma 0.1)\nopamp_ac slow_cold mismatch: a=1..2(sigma 0.1)\n",
])
def test_missing_garbled_or_ambiguous_summary_fails(text):
    with pytest.raises(ValueError):
        crossings.summary(text, "opamp_ac", "slow_cold")


def test_bench_without_a_kept_figure_fails(monkeypatch, capsys):
    monkeypatch.setattr(crossings, "run", lambda *arguments: ("", {"dc_gain_db": (70.0, 72.0, 0.5)}))
    monkeypatch.setattr(sys, "argv", ["crossings.py", "--config", str(CONFIG)])
    assert crossings.main() == 2
    assert "printed no ugbw_mhz" in capsys.readouterr().err
