"""Four strips at the pixel pitch."""

import importlib.util
from pathlib import Path

SPEC = importlib.util.spec_from_file_location("blocks_strip", Path(__file__).resolve().parents[1] / "strip" / "strip.py")
STRIP = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(STRIP)


def layout():
    return STRIP.pitch_layout()
