"""Printed figures of the benches"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import printed  # noqa: E402


def test_other_lines_are_left_alone():
    text = "Doing analysis at TEMP = 27\nother_v = -3\nfirst_v = 1.5\nsecond_v = 2e-3\n"
    assert printed.read(text, ("first_v", "second_v")) == {"first_v": 1.5, "second_v": 2e-3}


@pytest.mark.parametrize("text, message", [
    ("first_v = 1\n", "missing from the run: second_v"),
    ("first_v = 1\nsecond_v = 0\n", "not a positive voltage"),
    ("first_v = 1\nsecond_v = 1,5\n", "not a number"),
    ("first_v = 1\nsecond_v = 2\nfirst_v = 1\n", "printed twice"),
    ("first_v = inf\nsecond_v = 2\n", "not a positive voltage"),
])
def test_unusable_values_are_refused(text, message):
    with pytest.raises(ValueError, match=message):
        printed.read(text, ("first_v", "second_v"), "voltage")


def test_a_failing_figure_fails_the_script(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("first_v = 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def figures(values):
        raise ValueError("no figure")

    assert printed.main("probe", lambda text: printed.read(text, ("first_v",)), figures) == 1
    assert "no figure" in capsys.readouterr().err
