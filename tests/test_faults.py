"""Planted-fault patches"""

import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ["signoff/primitives.toml", "signoff/column.toml"]


def faults():
    found = []
    for config in CONFIGS:
        for fault in tomllib.loads((ROOT / config).read_text()).get("fault", []):
            found.append(pytest.param(fault, id=fault["name"]))
    return found


@pytest.mark.parametrize("fault", faults())
def test_patch_applies_to_the_sources(fault):
    patch = ROOT / fault["patch"]
    print(f"checking {patch.relative_to(ROOT)}")
    result = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("fault", faults())
def test_patch_says_it_is_a_test_bug(fault):
    assert (ROOT / fault["patch"]).read_text().startswith("Deliberate test bug")


@pytest.mark.parametrize("name", ["cascode_cut", "startup_removed"])
def test_op_amp_faults_patch_schematic_and_layout(name):
    text = (ROOT / "tests" / "faults" / f"{name}.patch").read_text()
    touched = {line.split()[1] for line in text.splitlines() if line.startswith("+++ ")}
    assert touched == {"b/blocks/opamp/opamp.spice", "b/blocks/opamp/opamp.py"}


def test_stale_patch_is_seen(tmp_path):
    stale = tmp_path / "stale.patch"
    stale.write_text((ROOT / "tests" / "faults" / "cascode_cut.patch").read_text()
                     .replace("-Xpair fn fp inp inn", "-Xpair fx fp inp inn"))
    result = subprocess.run(["git", "apply", "--check", str(stale)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
