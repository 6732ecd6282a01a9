#!/usr/bin/env python3
"""Model THD at 1 kHz and 0.8 Vpp differential output."""

import os
import sys

import capplan
import model_figures
import model_params
import model_run

SINE_HZ = 1000.0
OUTPUT_PEAK = 0.4          # differential, 0.8 Vpp
HARMONICS = 5
CLOCKS_PER_CYCLE = 200
LEAD = 600                 # periods ahead of the record, leaving under 1e-11 of the start
MEASURED_CYCLES = 16


def input_amplitude():
    """Input peak that gives the output peak through the capacitor plan at the sine frequency."""
    plan = [os.path.join(model_params.ROOT, "spice", name) for name in ("integ1.spice", "integ2.spice")]
    gain = abs(complex(capplan.output_response(capplan.read_units(plan), SINE_HZ)))
    return OUTPUT_PEAK / gain


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        amplitude = input_amplitude()
        params = os.path.join(folder, "params.txt")
        model_params.write(params, model_params.measure(os.path.join(folder, "params")))

        samples = model_run.simulate(params, os.path.join(folder, "model"), sine=(SINE_HZ, amplitude),
                                     periods=CLOCKS_PER_CYCLE * MEASURED_CYCLES, lead=LEAD)
        thd = model_figures.thd_db(samples, SINE_HZ, harmonics=HARMONICS)
    except (model_params.ParameterError, capplan.PlanError, model_run.ModelError, model_figures.FigureError,
            OSError) as error:
        print(f"THD bench failed: {error}", file=sys.stderr)
        return 1

    print(f"input_peak_v = {amplitude:.6g}")
    print(f"thd_db = {thd:.6g}")
    model_params.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
