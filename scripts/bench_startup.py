#!/usr/bin/env python3
"""Bias start-up bench at signoff's corner, on the schematic or the drawn bias cell.

The deck probes the start-up leg's current at its pull-up (xm11 in the schematic). An
extracted cell's devices are renumbered, so the command finds the pull-up in signoff's
netlist by its length, the only PMOS of the bias cell over 50 um long, and probes it there.
"""

import os
import re
import sys

import model_params
import symmetry

DECK = "benches/startup.sp"
PROBE = "xop.xm11."
LEG_LENGTH = 50e-6          # the pull-up is 100 um long; every other device is 4 um or less
FIGURES = ["idd_op_ua", "leg_na", "ramp_us", "enable_us", "ramp_ratio", "enable_ratio"]
LENGTH = re.compile(r"^l=(.+)$", re.I)


def leg_device(netlist):
    """Instance name of the bias cell's start-up pull-up in the netlist."""
    found = []
    for fields in symmetry.cell_lines(netlist, "bias"):
        if fields[0][0] not in "xX":
            continue
        positional = [field for field in fields if "=" not in field]
        if not positional or positional[-1].lower() != "sg13_lv_pmos":
            continue
        for field in fields:
            match = LENGTH.match(field)
            if match and model_params.spice_number(match.group(1)) > LEG_LENGTH:
                found.append(fields[0].lower())
    if len(found) != 1:
        raise model_params.ParameterError(f"{len(found)} PMOS over 50 um long in the bias cell, not one")
    return found[0]


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        name = leg_device(os.environ.get("SIGNOFF_NETLIST", ""))
        figures = model_params.run_deck(DECK, os.path.join(folder, "startup"), FIGURES,
                                        edit=lambda text: text.replace(PROBE, f"xop.{name}."))
    except (model_params.ParameterError, symmetry.NetlistError, OSError) as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        return 1
    print(f"start-up leg probed at {name}", file=sys.stderr)
    for key in FIGURES:
        print(f"{key} = {figures[key]:.9g}")
    model_params.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
