"""PSRR of the column."""

import math
import sys

import printed
from column_figures import RATIO

PHASES = (0, 90)
NAMES = ("out_fine_uv", "out_clean_uv") + tuple(
    f"{kind}_{phase}_{unit}" for phase in PHASES for kind, unit in (("out", "uv"), ("vcm_move", "uv"), ("ripple", "mv")))

# The outputs and the movement of vcm may sit at or below zero; the ripple peak may not
SIGNED = ("out_fine_uv", "out_clean_uv") + tuple(f"{kind}_{phase}_uv" for phase in PHASES for kind in ("out", "vcm_move"))

# Ripple peak on the supply, in mV, and how far the printed peak may lie from it
RIPPLE_MV = 20.0
RIPPLE_BAND = 0.01

# The clean run at 2 ns against 1 ns maximum step must stay below this, in uV
FLOOR_UV = 20.0


def read(text):
    return printed.read(text, NAMES, "value", signed=SIGNED)


def errors(values):
    """Output error at phase 0 and at phase 90 deg, in uV, after checking that the ripple was there."""
    for phase in PHASES:
        peak = values[f"ripple_{phase}_mv"]
        if abs(peak / RIPPLE_MV - 1.0) > RIPPLE_BAND:
            raise ValueError(f"the ripple at phase {phase} deg has a peak of {peak:g} mV, not {RIPPLE_MV:g} mV")
    return tuple(values[f"out_{phase}_uv"] - values["out_clean_uv"] for phase in PHASES)


def worst_error_uv(e0, e90):
    error = math.hypot(e0, e90)
    if error == 0:
        raise ValueError("the ripple runs equal the clean run exactly: no ripple reached the output")
    return error


def psrr_db(error_uv):
    return 20.0 * math.log10(RATIO * RIPPLE_MV * 1e3 / error_uv)


def floor_uv(values):
    floor = abs(values["out_clean_uv"] - values["out_fine_uv"])
    if not floor < FLOOR_UV:
        raise ValueError(f"the numerical floor is {floor:g} uV, not below {FLOOR_UV:g} uV: the clean run moves "
                         "that much between 2 ns and 1 ns maximum step")
    return floor


def vcm_move_uv(values):
    """The movement of vcm between the shr and shs edges in the ripple run where it is larger."""
    return max((values[f"vcm_move_{phase}_uv"] for phase in PHASES), key=abs)


def measure(values):
    """PSRR in dB, the worst-phase error and the floor in uV, and the movement of vcm in uV."""
    floor = floor_uv(values)
    error = worst_error_uv(*errors(values))
    return psrr_db(error), error, floor, vcm_move_uv(values)


def figures(values):
    db, error, floor, move = measure(values)
    return [f"psrr_db = {db:.3f}", f"error_uv = {error:.2f}", f"floor_uv = {floor:.2f}", f"vcm_move_uv = {move:.2f}"]


if __name__ == "__main__":
    sys.exit(printed.main("psrr_figures", read, figures))
