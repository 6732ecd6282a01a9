#!/usr/bin/env python3
"""Model output offset at zero input, fed with one mismatch sample's OTA offsets and charge mismatch.

Under the sample's seed this command runs, side by side, the OTA offset deck, the switch
charge-mismatch deck and the unit capacitor deck, and the summing-side plate deck without
mismatch, then the model at zero input. The OTA offsets and the charge mismatch are printed as
well, for the mismatch rows of the transistors.
"""

import os
import sys

import numpy as np

import model_figures
import model_params
import model_run

LEAD = 600                 # periods ahead of the record, leaving under 1e-11 of the start
PERIODS = 100
MATCH_NAMES = ["dq_pn_fc", "dq_p_fc", "dq_n_fc"]
OTA_NAMES = ["ota1_offset_mv", "ota2_offset_mv", "ota1_change_uv", "ota2_change_uv", "v1_offset_mv", "v2_offset_mv"]

# ZERO-INPUT PARAMETERS
# These are not measured for each sample, because the settled output at zero input moves by
# microvolts at most with them, against the row's 15 mV and an offset sigma of several mV.
#
# Bandwidth and settle: at the project rows' least loop bandwidth, 1 MHz, a phase leaves
# exp(-2 pi 1 MHz 2.35 us) = 4e-7 of its step, and the settled output is then the same
# within 1 nV for any bandwidth above it.
BANDWIDTH = 1e6
SETTLE = model_params.PHASE_HIGH
# Gain: the outputs must stay within OUTPUT_BOUND of zero, where the OTA's 1/A (at least 74 dB
# at every corner, ota_gain bench) holds its summing nodes within 4 uV of ideal. OTA1's
# share reaches the output times (C1 + C5 + plate)/C5, at most 2.9 by the ota1_offset_gain
# row, so an ideal gain moves the output by under 12 uV.
FLAT_GAIN = 1e9
OUTPUT_BOUND = 20e-3
GAIN_SPAN = model_params.MIN_SWING
# Charge rows: P and N take the same charge from flat rows, so only the rows' slope against
# level is lost, which acts through the P-N summing-node difference of OTA1's offset. The
# level sweep gives at most 0.13 fC/V per opening (slow_cold, 0.04 fC/V at tt). Times 4 mV
# and two openings over C5 (128 fF), that is under 10 uV at the output. The sample's own
# mismatch comes from the switch-match deck, and vicm and fall only place the flat rows.
VICM = 0.2
FALL = 2e-9
# Capacitors: the zero-input output is OTA1's offset times (C1 + C5 + plate)/C5, where the
# plate is all else that the summing-side plates switch between VICM and the summing node,
# plus OTA2's share through C6/C4. C1, C5 and the plate come from the plate deck on the drawn
# integ1, run once for all samples without mismatch: run under each of 30 seeds at tt, it gave
# the gain (C1 + C5 + plate)/C5 with a sigma of 0.18%, which moves an output of 10 mV by under
# 20 uV. C6/C4 moves only OTA2's share, and on the drawn integ2 the charge-transfer bench finds
# it 0.8% under the counts' 5/6, which moves the output by under 40 uV, so the other branches
# keep the netlist's whole counts.
CHARGE_LEVELS = (VICM - model_params.LEVEL_STEP, VICM + model_params.LEVEL_STEP)
CHARGE_FALLS = (1e-9, 4e-9)


def plate_units(units, unit_cap, figures):
    """Unit counts with C1 and C5 of each side from the plate deck, and the plate capacitance."""
    measured = dict(units)
    for branch in ("c1", "c5"):
        measured[branch] = tuple(figures[f"{branch}_{side}_ff"] * 1e-15 / unit_cap for side in ("p", "n"))
    return measured, (figures["plate_p_ff"] * 1e-15, figures["plate_n_ff"] * 1e-15)


def zero_input_parameters(corner, units, unit_cap, offsets, charge_mismatch, plate):
    """Parameter file contents for the model at zero input."""
    gain = [(-GAIN_SPAN, FLAT_GAIN), (0.0, FLAT_GAIN), (GAIN_SPAN, FLAT_GAIN)]
    return {
        "corner": corner,
        "period": model_params.PERIOD,
        "settle": SETTLE,
        "vocm": model_params.deck_parameter(os.path.join(model_params.ROOT, "benches", "step.sp"), "vocm_level"),
        "vicm": VICM,
        "unit_cap": unit_cap,
        "units": units,
        "plate": plate,
        "bandwidth": {(ota, phase): BANDWIDTH for ota in (1, 2) for phase in (1, 2)},
        "gain": {1: gain, 2: gain},
        "offset": offsets,
        "fall": FALL,
        "charge": [(level, fall, 0.0) for fall in CHARGE_FALLS for level in CHARGE_LEVELS],
        "charge_mismatch": charge_mismatch,
    }


def settled_offset(samples):
    """Differential output at zero input, refused where the flat gain table no longer stands in."""
    largest = float(np.max(np.abs(samples[:, 2:4])))
    if largest > OUTPUT_BOUND:
        raise model_figures.FigureError(f"an output sits {largest * 1e3:.3g} mV from zero, past the "
                                        f"{OUTPUT_BOUND * 1e3:g} mV the zero-input parameters hold for")
    return model_figures.offset_v(samples)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        # every sample composes the same plate deck, so one of them simulates it and the others
        # take its run (model_params.py, SHARED RUNS)
        header, _ = model_params.environment_paths()
        nominal = os.path.join(folder, "nominal_header.spice")
        with open(header) as source, open(nominal, "w") as target:
            target.write(model_params.nominal_header(source.read()))
        plate_environment = dict(os.environ, SIGNOFF_HEADER=nominal)
        done = model_params.parallel({
            # under 100 ns, and 50 ns after a NaN stop (model_params.run_deck_step_limits)
            "offsets": (model_params.run_deck_step_limits, ("benches/ota_offset.sp", os.path.join(folder, "ota_offset"),
                                                            OTA_NAMES)),
            "match": (model_params.run_deck_retry, ("benches/switch_match.sp", os.path.join(folder, "switch_match"),
                                                    MATCH_NAMES)),
            "plate": (model_params.plate_capacitance, (os.path.join(folder, "plate_charge"), None, plate_environment)),
            "unit": (model_params.run_deck, ("benches/unit_cap.sp", os.path.join(folder, "unit_cap"), ["unit_cap_ff"])),
        })
        offsets, limit, _ = done["offsets"]
        charge_mismatch = model_params.switch_mismatch(done["match"]["dq_pn_fc"])
        _, netlist = model_params.environment_paths()
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise model_params.ParameterError("$SIGNOFF_CORNER is not set")
        unit_cap = done["unit"]["unit_cap_ff"] * 1e-15
        units, plate = plate_units(model_params.read_units(netlist, os.path.join(model_params.ROOT, "spice", "integ2.spice")),
                                   unit_cap, done["plate"])
        parameters = zero_input_parameters(corner, units, unit_cap,
                                           {1: offsets["ota1_offset_mv"] * 1e-3, 2: offsets["ota2_offset_mv"] * 1e-3},
                                           charge_mismatch, plate)
        params = os.path.join(folder, "params.txt")
        model_params.write(params, parameters)

        samples = model_run.simulate(params, os.path.join(folder, "model"), step=0.0, periods=PERIODS, lead=LEAD)
        offset = settled_offset(samples)
    except (model_params.ParameterError, model_run.ModelError, model_figures.FigureError, OSError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        return 1

    # this sample's transistor figures, which the mismatch rows judge, then the model's
    for name in OTA_NAMES:
        print(f"{name} = {offsets[name]:.6g}")
    print(f"step_limit_ns = {limit * 1e9:.6g}")
    for name in MATCH_NAMES:
        print(f"{name} = {done['match'][name]:.6g}")
    print(f"charge_mismatch_fc = {charge_mismatch * 1e15:.6g}")
    print(f"plate_p_ff = {done['plate']['plate_p_ff']:.6g}")
    print(f"plate_n_ff = {done['plate']['plate_n_ff']:.6g}")
    print(f"ota1_offset_gain = {done['plate']['ota1_offset_gain']:.6g}")
    print(f"offset_mv = {offset * 1e3:.6g}")
    model_params.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
