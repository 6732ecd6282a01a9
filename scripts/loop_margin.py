#!/usr/bin/env python3
"""Loop gain, unity-gain frequency and phase margin from Middlebrook's double injection."""

import math
import os
import sys

import numpy as np

import wrdata

COPIES = {"a": "phase1", "b": "phase2"}
SWEEP_START_HZ = 100e3     # below this the bench's tie inductors resonate with the summing nodes


class MarginError(Exception):
    pass


def combine(voltage, current):
    """Middlebrook: 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti)."""
    return (voltage * current - 1) / (voltage + current + 2)


def margin(frequency, loop):
    """Last falling 0 dB crossing of |T| and 180 degrees plus the phase of T there."""
    keep = frequency >= SWEEP_START_HZ
    frequency, loop = frequency[keep], loop[keep]
    if frequency.size < 3:
        raise MarginError("no sweep above 100 kHz")
    gain = 20 * np.log10(np.abs(loop))
    falling = np.nonzero((gain[:-1] >= 0) & (gain[1:] < 0))[0]
    if falling.size == 0:
        raise MarginError("the loop gain never falls through 0 dB")
    index = falling[-1]
    share = gain[index] / (gain[index] - gain[index + 1])
    log_crossing = math.log(frequency[index]) + share * (math.log(frequency[index + 1]) - math.log(frequency[index]))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    # T is taken positive at DC, so above its dominant pole a negative feedback loop lies
    # between 0 and -180 degrees; a positive phase there means the feedback sign is wrong
    if phase[0] > 0:
        raise MarginError(f"loop phase {phase[0]:.1f} degrees at the sweep start: not negative feedback")
    phase_at = phase[index] + share * (phase[index + 1] - phase[index])
    return math.exp(log_crossing), 180 + phase_at


def read_loop(folder, ota):
    voltage = wrdata.read(os.path.join(folder, f"loop_v_ota{ota}.dat"),
                          ("tva_re", "tva_im", "tvb_re", "tvb_im"), scale="frequency")
    current = wrdata.read(os.path.join(folder, f"loop_i_ota{ota}.dat"),
                          ("tia_re", "tia_im", "tib_re", "tib_im"), scale="frequency")
    if voltage["frequency"].size != current["frequency"].size or \
            np.any(np.abs(voltage["frequency"] / current["frequency"] - 1) > 1e-6):
        raise MarginError(f"the two sweeps of OTA{ota} have different frequencies")
    loops = {}
    for copy, phase in COPIES.items():
        tv = voltage[f"tv{copy}_re"] + 1j * voltage[f"tv{copy}_im"]
        ti = current[f"ti{copy}_re"] + 1j * current[f"ti{copy}_im"]
        loops[phase] = combine(tv, ti)
    return voltage["frequency"], loops


def margins(folder, otas=(1, 2)):
    result = {}
    for ota in otas:
        frequency, loops = read_loop(folder, ota)
        for phase, loop in loops.items():
            ugf, pm = margin(frequency, loop)
            result[f"ota{ota}_pm_{phase}"] = pm
            result[f"ota{ota}_ugf_{phase}_mhz"] = ugf / 1e6
    return result


def one_integrator(folder, ota):
    """One OTA alone, with the lower of its two margins, for a drawn integrator."""
    prefix = f"ota{ota}_"
    result = margins(folder, (ota,))
    result["pm_min_deg"] = min(result[prefix + "pm_phase1"], result[prefix + "pm_phase2"])
    return result


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    options = argv[1:]
    if "--ota1" in options and "--ota2" in options:
        print("loop margin: give --ota1 or --ota2, not both", file=sys.stderr)
        return 2
    if "--ota1" in options:
        compute = lambda folder: one_integrator(folder, 1)
    elif "--ota2" in options:
        compute = lambda folder: one_integrator(folder, 2)
    else:
        compute = margins
    return wrdata.report("loop margin", lambda: compute(folder), (wrdata.RecordError, MarginError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
