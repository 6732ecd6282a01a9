#!/usr/bin/env python3
"""OTA offsets of one mismatch sample, from the offset deck on transistors.

The deck runs under its 100 ns step limit, and once more under 50 ns if ngspice stops on
'timestep too small' (model_params.run_deck_step_limits). A run that stops under both fails.
"""

import os
import sys

import model_params

NAMES = ["ota1_offset_mv", "ota2_offset_mv", "ota1_change_uv", "ota2_change_uv", "v1_offset_mv", "v2_offset_mv"]


def measure(folder):
    """The offset deck's figures, and the step limit and folder of the run that gave them."""
    return model_params.run_deck_step_limits("benches/ota_offset.sp", folder, NAMES)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        figures, limit, _ = measure(os.path.join(folder, "ota_offset"))
    except (model_params.ParameterError, OSError) as error:
        print(f"OTA offset bench failed: {error}", file=sys.stderr)
        return 1
    for name in NAMES:
        print(f"{name} = {figures[name]:.6g}")
    print(f"step_limit_ns = {limit * 1e9:.6g}")
    model_params.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
