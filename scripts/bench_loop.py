#!/usr/bin/env python3
"""Loop bench at signoff's corner, with its margins: the figures of the loop rows.

The model and THD commands run the same deck at the same corner for the model's
bandwidths, so under one sign-off run it is simulated once and kept (model_params.py,
SHARED RUNS). The run lies in $SIGNOFF_DIR/loop, or in its half_step folder.
"""

import os
import sys

import model_params


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        figures, limit, run_folder = model_params.run_deck_step_limits("benches/loop.sp", os.path.join(folder, "loop"),
                                                                        ["op_distance_mv"])
        margins = model_params.run_script("loop_margin.py", run_folder)
        common = model_params.run_script("cm_loop_margin.py", run_folder)
    except (model_params.ParameterError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    for script, printed in (("loop_margin.py", margins), ("cm_loop_margin.py", common)):
        if not printed:
            print(f"loop bench failed: {script} printed no figure", file=sys.stderr)
            return 1
    print(f"op_distance_mv = {figures['op_distance_mv']:.9g}")
    for name, value in list(margins.items()) + list(common.items()):
        print(f"{name} = {value:.9g}")
    print(f"step_limit_ns = {limit * 1e9:.6g}")
    model_params.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
