#!/usr/bin/env python3
"""Common-mode loop gain, unity-gain frequency and phase margin of each OTA in each phase."""

import os
import sys

import numpy as np

import loop_margin
import wrdata

OTAS = (1, 2)


def read_common_mode(folder, ota):
    voltage = wrdata.read(os.path.join(folder, f"loop_vcm_ota{ota}.dat"),
                          ("tva_re", "tva_im", "tvb_re", "tvb_im"), scale="frequency")
    current = wrdata.read(os.path.join(folder, f"loop_icm_ota{ota}.dat"),
                          ("tia_re", "tia_im", "tib_re", "tib_im"), scale="frequency")
    if voltage["frequency"].size != current["frequency"].size or \
            np.any(np.abs(voltage["frequency"] / current["frequency"] - 1) > 1e-6):
        raise loop_margin.MarginError(f"the two common-mode sweeps of OTA{ota} have different frequencies")
    loops = {}
    for copy, phase in loop_margin.COPIES.items():
        tv = voltage[f"tv{copy}_re"] + 1j * voltage[f"tv{copy}_im"]
        ti = current[f"ti{copy}_re"] + 1j * current[f"ti{copy}_im"]
        loops[phase] = loop_margin.combine(tv, ti)
    return voltage["frequency"], loops


def common_mode_margins(folder):
    result = {}
    for ota in OTAS:
        frequency, loops = read_common_mode(folder, ota)
        for phase, loop in loops.items():
            try:
                ugf, pm = loop_margin.margin(frequency, loop)
            except loop_margin.MarginError as error:
                raise loop_margin.MarginError(f"OTA{ota} common mode in {phase}: {error}") from None
            result[f"ota{ota}_cm_pm_{phase}"] = pm
            result[f"ota{ota}_cm_ugf_{phase}_mhz"] = ugf / 1e6
    pairs = [(value, name) for name, value in result.items() if "_cm_pm_" in name]
    result["cm_pm_min_deg"] = min(pairs)[0]
    return result


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return wrdata.report("common-mode loop margin", lambda: common_mode_margins(folder),
                         (wrdata.RecordError, loop_margin.MarginError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
