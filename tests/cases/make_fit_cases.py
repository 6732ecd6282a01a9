#!/usr/bin/env python3
"""Writes the synthetic step records in this folder (generated files, rerun to refresh)."""

import math
import os

import numpy as np

PERIOD = 5e-6
POINTS = 8                  # per period
HIGH = (4, 5, 6)            # PHI1 high at these points; it falls between 6 and 7
VALID = (5, 6, 7)           # output holds its sample here and returns to zero elsewhere
BASELINE = 10
AFTER = 100
STEP = 0.2
VREF = 0.5
FOLDER = os.path.dirname(os.path.abspath(__file__))


def plan_coefficients():
    """Capacitor plan C1 = C5 = 2, C4 = C6 = 4, CA = 45, CB = 43, positive at DC."""
    k1, k5, k4, k6 = 2 / 45, 2 / 45, 4 / 43, 4 / 43
    scale = 1 + k6
    return {"a1": (k4 * k5 - k6 - 2) / scale, "a2": 1 / scale, "b0": 0.0, "b1": k1 * k4 / scale}


def resonator(gain, f0, quality):
    """Poles placed at s = w0 (-1/2Q +- j sqrt(1 - 1/4Q^2)), mapped by z = exp(sT)."""
    omega = 2 * math.pi * f0
    s = omega * complex(-1 / (2 * quality), math.sqrt(1 - 1 / (4 * quality ** 2)))
    pole = np.exp(s * PERIOD)
    a1, a2 = -2 * pole.real, abs(pole) ** 2
    return {"a1": a1, "a2": a2, "b0": 0.0, "b1": gain * (1 + a1 + a2)}


def run(coefficients, inputs, offset=0.0):
    c = coefficients
    outputs = np.zeros(inputs.size)
    steady = (c["b0"] + c["b1"]) / (1 + c["a1"] + c["a2"]) * inputs[0] + offset
    previous = [steady, steady]
    for n, value in enumerate(inputs):
        before = inputs[n - 1] if n else inputs[0]
        y = (-c["a1"] * previous[0] - c["a2"] * previous[1] + c["b0"] * value + c["b1"] * before
             + offset * (1 + c["a1"] + c["a2"]))
        outputs[n] = y
        previous = [y, previous[0]]
    return outputs


def record(inputs, outputs, swapped=False):
    rows = []
    for n, (value, output) in enumerate(zip(inputs, outputs)):
        for k in range(POINTS):
            phase = 1.0 if (k in HIGH) != swapped else 0.0
            voutd = output if k in VALID else 0.0
            v1p = VREF + 0.1
            v1n = VREF + 0.1
            rows.append([(n * POINTS + k) * PERIOD / POINTS, 1.2 * phase, value, voutd, v1p, v1n, VREF])
    data = np.array(rows)
    # swing markers, larger upward on v1p and downward on v1n
    data[3, 4], data[11, 4] = VREF + 0.3, VREF - 0.15
    data[3, 5], data[11, 5] = VREF + 0.12, VREF - 0.25
    return data


def write(name, data, garble=None):
    with open(os.path.join(FOLDER, name), "w") as handle:
        handle.write(" time phi1 vind voutd v1p v1n vref\n")
        for index, row in enumerate(data):
            line = " ".join(f"{value:.8e}" for value in row)
            if garble is not None and index == garble:
                line = line.replace("e", "x", 1)
            handle.write(line + "\n")


def step_input(baseline=BASELINE):
    return np.concatenate([np.full(baseline, -STEP), np.full(AFTER, STEP)])


def main():
    plan = plan_coefficients()
    inputs = step_input()
    write("fit_butterworth.dat", record(inputs, run(plan, inputs)))
    write("fit_known_response.dat", record(inputs, run(resonator(0.5, 1500.0, 1.2), inputs)))
    write("fit_offset_5mv.dat", record(inputs, run(plan, inputs, offset=0.005)))
    flat = np.full(BASELINE + AFTER, STEP)
    write("fit_no_baseline.dat", record(flat, run(plan, flat, offset=0.005)))
    write("fit_truncated.dat", record(inputs, run(plan, inputs))[: (BASELINE + 40) * POINTS])
    write("fit_garbled.dat", record(inputs, run(plan, inputs)), garble=500)
    write("fit_swapped_phase.dat", record(inputs, run(plan, inputs), swapped=True))


if __name__ == "__main__":
    main()
