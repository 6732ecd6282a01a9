#!/usr/bin/env python3
"""Second-order discrete-time fit of the step record."""

import math
import os
import sys

import numpy as np

import clock
import wrdata

SIGNAL_NAMES = ("phi1", "vind", "voutd", "v1p", "v1n", "vref")
MIN_BASELINE = 5           # samples at the first input level
MIN_RECORD = 60            # samples after the step
RANK_TOLERANCE = 1e-9      # relative to the largest singular value
SAMPLE_LEAD = 20e-9        # sample this long before PHI1 falls
EVAL_HZ = 2000.0
MAX_RESIDUAL = 60e-6       # rms; 20 uV of white noise on the samples gives up to 52 uV and moves f0 and Q by under 1%


class FitError(Exception):
    pass


# RECORD
def load_record(path):
    try:
        return wrdata.read(path, SIGNAL_NAMES)
    except wrdata.RecordError as error:
        raise FitError(str(error))


def sample_phase_ends(record):
    """Input and output once a period, just before PHI1 falls."""
    time = record["time"]
    try:
        edges, period = clock.phase_ends(time, record["phi1"], SAMPLE_LEAD)
    except clock.ClockError as error:
        raise FitError(str(error))
    if edges.size < MIN_BASELINE + MIN_RECORD:
        raise FitError(f"record truncated: {edges.size} periods")
    inputs = np.interp(edges, time, record["vind"])
    outputs = np.interp(edges, time, record["voutd"])
    return edges, period, inputs, outputs


# FIT
def fit_second_order(inputs, outputs):
    """y[n] = -a1 y[n-1] - a2 y[n-2] + b0 u[n] + b1 u[n-1] + c, by least squares."""
    columns = np.column_stack([
        -outputs[1:-1], -outputs[:-2], inputs[2:], inputs[1:-1], np.ones(inputs.size - 2)])
    target = outputs[2:]
    singular = np.linalg.svd(columns, compute_uv=False)
    if singular[-1] <= RANK_TOLERANCE * singular[0]:
        raise FitError("rank-deficient fit: gain and offset can't be separated")

    moved = np.abs(inputs - inputs[0]) > 1e-6
    baseline = int(np.argmax(moved)) if moved.any() else inputs.size
    if baseline < MIN_BASELINE:
        raise FitError(f"baseline of {baseline} samples, at least {MIN_BASELINE} needed")
    if inputs.size - baseline < MIN_RECORD:
        raise FitError(f"record of {inputs.size - baseline} samples after the step, at least {MIN_RECORD} needed")
    solution, _, _, _ = np.linalg.lstsq(columns, target, rcond=None)
    residual = float(np.sqrt(np.mean((target - columns @ solution) ** 2)))
    if residual > MAX_RESIDUAL:
        raise FitError(f"fit residual of {1e6 * residual:.1f} uV rms, at most {1e6 * MAX_RESIDUAL:.0f} uV")
    a1, a2, b0, b1, offset = solution
    return {"a1": a1, "a2": a2, "b0": b0, "b1": b1, "offset": offset, "residual_rms": residual}


def response(coefficients, frequency, sample_rate):
    z = np.exp(1j * 2 * math.pi * frequency / sample_rate)
    c = coefficients
    return (c["b0"] + c["b1"] / z) / (1 + c["a1"] / z + c["a2"] / z ** 2)


def figures(coefficients, sample_rate):
    c = coefficients
    denominator = 1 + c["a1"] + c["a2"]
    if abs(denominator) < 1e-12:
        raise FitError("the fitted filter has a pole at DC")
    dc_gain = (c["b0"] + c["b1"]) / denominator
    poles = np.roots([1.0, c["a1"], c["a2"]])
    if np.any(np.abs(poles) >= 1) or np.any(np.abs(poles) == 0):
        raise FitError(f"fitted poles not inside the unit circle: {poles}")
    s_poles = np.log(poles.astype(complex)) * sample_rate
    omega = math.sqrt(abs((s_poles[0] * s_poles[1]).real))
    quality = omega / (-(s_poles[0] + s_poles[1]).real)
    gain_eval = abs(response(c, EVAL_HZ, sample_rate))
    return {
        "dc_gain_db": 20 * math.log10(abs(dc_gain)),
        "dc_gain_sign": 1.0 if dc_gain > 0 else -1.0,
        "gain_2k_db": 20 * math.log10(gain_eval),
        "f0_hz": omega / (2 * math.pi),
        "q": quality,
        "offset_mv": 1e3 * c["offset"] / denominator,
        "fit_residual_uv": 1e6 * c["residual_rms"],
    }


# SWING
def peak_swing(record):
    """Largest excursion of each first-integrator output from VOCM, in mV."""
    swing = {}
    for side in ("v1p", "v1n"):
        excursion = record[side] - record["vref"]
        swing[f"{side}_swing_mv"] = 1e3 * float(max(np.max(excursion), -np.min(excursion)))
    return swing


def fit_record(path):
    record = load_record(path)
    _, period, inputs, outputs = sample_phase_ends(record)
    coefficients = fit_second_order(inputs, outputs)
    result = figures(coefficients, 1.0 / period)
    result.update(peak_swing(record))
    return result


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "step.dat")
    return wrdata.report("fit", lambda: fit_record(path), FitError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
