#!/usr/bin/env python3
"""Switched capacitance of integ1's summing-side plates and the gain from OTA1's offset to the
output, at signoff's corner.

The model and THD commands run the same deck at the same corner, so under one sign-off run it
is simulated once and kept (model_params.py, SHARED RUNS).
"""

import os
import sys

import model_params


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        figures, limit = model_params.deck_and_scripts("benches/plate_charge.sp", os.path.join(folder, "plate_charge"),
                                                       ["record_end"], ["plate_charge.py"])
    except (model_params.ParameterError, OSError) as error:
        print(f"offset gain bench failed: {error}", file=sys.stderr)
        return 1
    model_params.print_figures(figures, limit)
    model_params.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
