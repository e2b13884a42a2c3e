"""Ratio of the capacitor array's groups."""

import sys

import printed

NAMES = ("ca_ff", "cb_ff", "cc_ff", "cd_ff")
NOMINAL = 2.0


def read(text):
    return printed.read(text, NAMES, "capacitance")


def ratio_error_pct(large, small):
    """How far large / small lies from the nominal ratio of 2, in percent."""
    return 100.0 * (large / small / NOMINAL - 1.0)


def figures(values):
    return [f"ratio_error_pct = {ratio_error_pct(values['ca_ff'], values['cc_ff']):.4f}",
            f"ratio_bd_pct = {ratio_error_pct(values['cb_ff'], values['cd_ff']):.4f}"]


if __name__ == "__main__":
    sys.exit(printed.main("cap_ratio", read, figures))
