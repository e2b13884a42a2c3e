"""Offset and gain error of the column."""

import sys

import printed

LEVELS = (0, 50, 300)
NAMES = tuple(f"{kind}_{level}_mv" for level in LEVELS for kind in ("vin", "out", "fd")) + ("vcm_shr_v", "vcm_step_uv")

# The dark run and the outputs may sit at or below zero
SIGNED = ("vin_0_mv", "fd_0_mv", "out_0_mv", "out_50_mv", "out_300_mv", "vcm_step_uv")

# C1 over C2 as counted in units, 4 over 2
RATIO = 2.0

# Largest vcm change between the two samples that passes as settled
VCM_STEP_UV = 100.0


def read(text):
    return printed.read(text, NAMES, "value", signed=SIGNED)


def gain(values):
    """Output difference over input difference from 50 pA to 300 pA."""
    rise = values["vin_300_mv"] - values["vin_50_mv"]
    if rise <= 0:
        raise ValueError(f"vin_300_mv - vin_50_mv is {rise:g} mV: more light must lower the column line further")
    swing = values["out_300_mv"] - values["out_50_mv"]
    if swing <= 0:
        raise ValueError(f"out_300_mv - out_50_mv is {swing:g} mV: more light must raise the output difference")
    return swing / rise


def error_pct(gain_value):
    """A gain's error against C1/C2, in percent."""
    return 100.0 * (gain_value / RATIO - 1.0)


def gain_error_pct(values):
    return error_pct(gain(values))


def vcm_step_ok(values):
    return 1 if abs(values["vcm_step_uv"]) < VCM_STEP_UV else 0


def figures(values):
    return [f"offset_mv = {values['out_0_mv']:.4f}", f"gain_error_pct = {gain_error_pct(values):.4f}",
            f"fd_swing_300_mv = {values['fd_300_mv']:.3f}", f"vcm_step_ok = {vcm_step_ok(values)}"]


if __name__ == "__main__":
    sys.exit(printed.main("column_figures", read, figures))
