"""Figures of the cascode mirror."""

import sys

import printed

NAMES = ("iin_ua", "iout_ua", "rise_pa", "step_mv", "vdd_v", "vin_v")


def read(text):
    return printed.read(text, NAMES, "value")


def ratio_error_pct(values):
    return 100.0 * (values["iout_ua"] / values["iin_ua"] - 1.0)


def rout_mohm(values):
    """Output resistance over the voltage step."""
    return values["step_mv"] * 1e-3 / (values["rise_pa"] * 1e-12) / 1e6


def headroom_mv(values):
    """Room left above the input node for the source that feeds it."""
    return (values["vdd_v"] - values["vin_v"]) * 1e3


def figures(values):
    return [f"ratio_error_pct = {ratio_error_pct(values):.4f}", f"rout_mohm = {rout_mohm(values):.4g}",
            f"headroom_mv = {headroom_mv(values):.1f}"]


if __name__ == "__main__":
    sys.exit(printed.main("mirror_figures", read, figures))
