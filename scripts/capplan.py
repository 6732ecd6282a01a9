#!/usr/bin/env python3
"""Transfer of the capacitor plan, read from the integrator netlists."""

import math
import re
import sys

import numpy as np

import wrdata

CLOCK_HZ = 200e3
BRANCHES = {"c1": ("integ1", "xc1p"), "c5": ("integ1", "xc5p"), "ca": ("integ1", "xcap"),
            "c4": ("integ2", "xc4p"), "c6": ("integ2", "xc6p"), "cb": ("integ2", "xcbp")}


class PlanError(Exception):
    pass


# NETLIST
def read_units(paths):
    """Unit counts of each branch capacitor, from m= of its P-side instance."""
    text = {}
    for path in paths:
        with open(path) as handle:
            for match in re.finditer(r"^\.subckt\s+(\S+)(.*?)^\.ends", handle.read(), re.S | re.M | re.I):
                text[match.group(1).lower()] = match.group(2)
    units = {}
    for branch, (cell, instance) in BRANCHES.items():
        if cell not in text:
            raise PlanError(f"no subcircuit {cell}")
        found = re.search(rf"^{instance}\s.*?\bcap_cmim\b.*?\bm\s*=\s*(\d+)", text[cell], re.M | re.I)
        if not found:
            raise PlanError(f"no cap_cmim instance {instance} with m= in {cell}")
        units[branch] = int(found.group(1))
    return units


# TRANSFER
def coefficients(units):
    k1 = units["c1"] / units["ca"]
    k5 = units["c5"] / units["ca"]
    k4 = units["c4"] / units["cb"]
    k6 = units["c6"] / units["cb"]
    return k1, k4, k5, k6


def output_response(units, frequency):
    """v2 over the input; the crossed input branch makes the DC gain positive."""
    k1, k4, k5, k6 = coefficients(units)
    z = np.exp(2j * math.pi * np.asarray(frequency, dtype=float) / CLOCK_HZ)
    return k1 * k4 * z / ((1 + k6) * z ** 2 + (k4 * k5 - k6 - 2) * z + 1)


def first_response(units, frequency):
    k1, k4, k5, k6 = coefficients(units)
    z = np.exp(2j * math.pi * np.asarray(frequency, dtype=float) / CLOCK_HZ)
    return output_response(units, frequency) * ((1 + k6) * z - 1) / k4


def poles(units):
    k1, k4, k5, k6 = coefficients(units)
    return np.roots([1 + k6, k4 * k5 - k6 - 2, 1])


def swing_ratio_at(units, frequency):
    """Amplitude of v1 over that of v2 at one frequency."""
    return float(np.abs(first_response(units, frequency) / output_response(units, frequency)))


def figures(units):
    passband = np.linspace(10.0, 2000.0, 400)
    s_poles = np.log(poles(units).astype(complex)) * CLOCK_HZ
    omega = math.sqrt(abs((s_poles[0] * s_poles[1]).real))
    grid = np.linspace(1.0, CLOCK_HZ / 2, 20000)
    return {
        "dc_gain_db": 20 * math.log10(abs(output_response(units, 0.0))),
        "gain_2k_db": 20 * math.log10(abs(output_response(units, 2000.0))),
        "f0_hz": omega / (2 * math.pi),
        "q": omega / (-(s_poles[0] + s_poles[1]).real),
        "swing_ratio": float(np.max(np.abs(first_response(units, grid)))
                             / np.max(np.abs(output_response(units, grid)))),
        "swing_ratio_1k": swing_ratio_at(units, 1000.0),
        "swing_ratio_passband": float(np.max(np.abs(first_response(units, passband)
                                                     / output_response(units, passband)))),
    }


def main(argv):
    paths = argv[1:] or ["spice/integ1.spice", "spice/integ2.spice"]
    return wrdata.report("capacitor plan", lambda: figures(read_units(paths)), (OSError, PlanError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
