#!/usr/bin/env python3
"""Model output offset at zero input, fed with one mismatch sample's OTA offsets and charge mismatch."""

import os
import sys

import model_figures
import model_params
import model_run

LEAD = 600                 # periods ahead of the record, leaving under 1e-11 of the start
PERIODS = 100


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        # The model reads the charge rows at the corner's own fall, so the offset needs no other fall
        parameters = model_params.measure(os.path.join(folder, "params"), gate_loads=model_params.GATE_LOADS[:1])

        # this sample's OTA offsets and switch charge mismatch
        offsets = model_params.run_deck("benches/ota_offset.sp", os.path.join(folder, "ota_offset"),
                                        ["ota1_offset_mv", "ota2_offset_mv"])
        match = model_params.run_deck("benches/switch_match.sp", os.path.join(folder, "switch_match"), ["dq_pn_fc"])
        parameters["offset"] = {1: offsets["ota1_offset_mv"] * 1e-3, 2: offsets["ota2_offset_mv"] * 1e-3}
        parameters["charge_mismatch"] = model_params.switch_mismatch(match["dq_pn_fc"])

        params = os.path.join(folder, "params.txt")
        model_params.write(params, parameters)

        samples = model_run.simulate(params, os.path.join(folder, "model"), step=0.0, periods=PERIODS, lead=LEAD)
        offset = model_figures.offset_v(samples)
    except (model_params.ParameterError, model_run.ModelError, model_figures.FigureError, OSError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        return 1

    print(f"ota1_offset_mv = {offsets['ota1_offset_mv']:.6g}")
    print(f"ota2_offset_mv = {offsets['ota2_offset_mv']:.6g}")
    print(f"charge_mismatch_fc = {parameters['charge_mismatch'] * 1e15:.6g}")
    print(f"offset_mv = {offset * 1e3:.6g}")
    model_params.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
