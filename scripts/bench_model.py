#!/usr/bin/env python3
"""Model gain at 2 kHz from a sine against the transistor step fit at the same corner."""

import os
import sys

import model_figures
import model_params
import model_run

SINE_HZ = 2000.0
AMPLITUDE = 0.2            # differential peak at the input, the step record's level
CLOCKS_PER_CYCLE = 100
LEAD = 600                 # periods ahead of the record, leaving under 1e-11 of the start
MEASURED_CYCLES = 10


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        # the model's parameters and the transistor step record, side by side
        step_folder = os.path.join(folder, "step")
        done = model_params.parallel({
            "parameters": (model_params.measure, (os.path.join(folder, "params"),)),
            "step": (model_params.run_deck_step_limits, ("benches/step.sp", step_folder, ["idd_ua"])),
        })
        params = os.path.join(folder, "params.txt")
        model_params.write(params, done["parameters"])

        fit_gain = model_params.run_script("fit.py", done["step"][2]).get("gain_2k_db")
        if fit_gain is None:
            raise model_params.ParameterError("fit.py printed no gain_2k_db")

        # model sine
        samples = model_run.simulate(params, os.path.join(folder, "model"), sine=(SINE_HZ, AMPLITUDE),
                                     periods=CLOCKS_PER_CYCLE * MEASURED_CYCLES, lead=LEAD)
        model_gain = model_figures.sine_gain_db(samples, SINE_HZ)
    except (model_params.ParameterError, model_run.ModelError, model_figures.FigureError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    print(f"model_gain_2k_db = {model_gain:.6g}")
    print(f"fit_gain_2k_db = {fit_gain:.6g}")
    print(f"gain_error_db = {model_gain - fit_gain:.6g}")
    model_params.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
