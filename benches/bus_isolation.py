"""Isolation of the shielded bus."""

import math
import sys

import printed

NAMES = ("aggressor_v", "victim_v")


def read(text):
    return printed.read(text, NAMES, "voltage")


def isolation_db(values):
    return 20 * math.log10(values["aggressor_v"] / values["victim_v"])


def figures(values):
    return [f"isolation_db = {isolation_db(values):.4f}"]


if __name__ == "__main__":
    sys.exit(printed.main("bus_isolation", read, figures))
