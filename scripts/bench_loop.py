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
        figures, limit = model_params.deck_and_scripts("benches/loop.sp", os.path.join(folder, "loop"),
                                                       ["op_distance_mv"], ["loop_margin.py", "cm_loop_margin.py"])
    except (model_params.ParameterError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    model_params.print_figures(figures, limit)
    model_params.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
