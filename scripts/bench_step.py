#!/usr/bin/env python3
"""Step record at signoff's corner, with its fit: the figures of the step rows.

The model command runs the same deck at the same corner, so under one sign-off run the
record is simulated once and kept (model_params.py, SHARED RUNS). The record lies in
$SIGNOFF_DIR/step, as in the model command's folder, or in its half_step folder where ngspice
stopped on a NaN under the deck's own step limit (model_params.run_deck_step_limits).
"""

import os
import sys

import model_params


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        figures, limit = model_params.deck_and_scripts("benches/step.sp", os.path.join(folder, "step"), ["idd_ua"],
                                                       ["fit.py"])
    except (model_params.ParameterError, OSError) as error:
        print(f"step bench failed: {error}", file=sys.stderr)
        return 1
    model_params.print_figures(figures, limit)
    model_params.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
