#!/usr/bin/env python3
"""Model output offset at zero input, fed with one mismatch sample's OTA offsets and charge mismatch.

Every bench runs under the sample's seed in this command, side by side: the model's
parameter benches, the OTA offset deck and the switch charge-mismatch deck. The OTA offsets
and the charge mismatch are printed as well, for the mismatch rows of the transistors.
"""

import os
import sys

import model_figures
import model_params
import model_run

LEAD = 600                 # periods ahead of the record, leaving under 1e-11 of the start
PERIODS = 100
# The offset is judged at tt, where the driver releases about 11 us after EN and the common
# mode settles about 34 us later. The charge sweep counts the sixth phase 1 after EN, and the
# loop bench ties its operating point after 12 periods, in place of the twelfth phase and the
# 20 periods that slow_cold's 50 us release needs.
SWEEP_EDGE = {"t_edge": "29.925u"}
LOOP_STOP = {"t_stop": "{12*period + 2.3u}"}
MATCH_NAMES = ["dq_pn_fc", "dq_p_fc", "dq_n_fc"]
OTA_NAMES = ["ota1_offset_mv", "ota2_offset_mv", "ota1_change_uv", "ota2_change_uv", "v1_offset_mv", "v2_offset_mv"]


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        # The model reads the charge rows at the corner's own fall, so the offset needs no other fall
        done = model_params.parallel({
            "parameters": (model_params.measure, (os.path.join(folder, "params"), model_params.GATE_LOADS[:1],
                                                  SWEEP_EDGE, LOOP_STOP)),
            # under 100 ns, and 50 ns after a NaN stop (model_params.run_deck_step_limits)
            "offsets": (model_params.run_deck_step_limits, ("benches/ota_offset.sp", os.path.join(folder, "ota_offset"),
                                                            OTA_NAMES)),
            "match": (model_params.run_deck_retry, ("benches/switch_match.sp", os.path.join(folder, "switch_match"),
                                                    MATCH_NAMES)),
        })
        parameters = done["parameters"]
        offsets, limit, _ = done["offsets"]
        parameters["offset"] = {1: offsets["ota1_offset_mv"] * 1e-3, 2: offsets["ota2_offset_mv"] * 1e-3}
        parameters["charge_mismatch"] = model_params.switch_mismatch(done["match"]["dq_pn_fc"])

        params = os.path.join(folder, "params.txt")
        model_params.write(params, parameters)

        samples = model_run.simulate(params, os.path.join(folder, "model"), step=0.0, periods=PERIODS, lead=LEAD)
        offset = model_figures.offset_v(samples)
    except (model_params.ParameterError, model_run.ModelError, model_figures.FigureError, OSError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        return 1

    # this sample's transistor figures, which the mismatch rows judge, then the model's
    for name in OTA_NAMES:
        print(f"{name} = {offsets[name]:.6g}")
    print(f"step_limit_ns = {limit * 1e9:.6g}")
    for name in MATCH_NAMES:
        print(f"{name} = {done['match'][name]:.6g}")
    print(f"charge_mismatch_fc = {parameters['charge_mismatch'] * 1e15:.6g}")
    print(f"offset_mv = {offset * 1e3:.6g}")
    model_params.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
