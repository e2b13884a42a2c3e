"""Balance of the matched pair."""

import sys

import printed

NAMES = ("cd1_ff", "cd2_ff", "cg1_ff", "cg2_ff")


def read(text):
    return printed.read(text, NAMES, "capacitance")


def mismatch_pct(first, second):
    return 100.0 * (first / second - 1.0)


def balance_pct(values):
    """The larger, by magnitude, of the drain and the gate mismatch, with its sign."""
    drain = mismatch_pct(values["cd1_ff"], values["cd2_ff"])
    gate = mismatch_pct(values["cg1_ff"], values["cg2_ff"])
    return drain if abs(drain) >= abs(gate) else gate


def figures(values):
    drain = mismatch_pct(values["cd1_ff"], values["cd2_ff"])
    gate = mismatch_pct(values["cg1_ff"], values["cg2_ff"])
    return [f"drain_mismatch_pct = {drain:.4f}", f"gate_mismatch_pct = {gate:.4f}",
            f"balance_pct = {balance_pct(values):.4f}"]


if __name__ == "__main__":
    sys.exit(printed.main("pair_balance", read, figures))
