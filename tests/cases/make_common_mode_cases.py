#!/usr/bin/env python3
"""Writes the synthetic common-mode records in this folder (generated files, rerun to refresh)."""

import os

import numpy as np

FOLDER = os.path.dirname(os.path.abspath(__file__))
PERIOD = 5e-6
POINTS = 10
STEP_AT = 15.25 * PERIOD
STOP = STEP_AT + 110e-6


def record(tau1, tau2, offset1=0.0, offset2=0.0, stop=STOP, step=0.05, bumps=(0.15, 0.12)):
    time = np.arange(0.0, stop, PERIOD / POINTS)
    phase = (time % PERIOD) / PERIOD
    phi1 = np.where((phase > 0.5) & (phase < 0.95), 1.2, 0.0)
    vsrc = np.where(time < STEP_AT, 0.5, 0.5 + step)
    # the pin carries a 150 mV kick early on, as when EN rises
    vref = vsrc + 0.15 * np.exp(-((time - 3e-6) / 0.2e-6) ** 2)
    since = np.clip(time - STEP_AT, 0.0, None)
    cm1 = vsrc + offset1 - step * np.exp(-since / tau1) * (time >= STEP_AT)
    cm2 = vsrc + offset2 - step * np.exp(-since / tau2) * (time >= STEP_AT)
    # summing nodes: a bump on each before the step
    sum1 = 0.2 + bumps[0] * np.exp(-((time - 10e-6) / 2e-6) ** 2)
    sum2 = 0.2 + bumps[1] * np.exp(-((time - 30e-6) / 2e-6) ** 2)
    return np.column_stack([time, phi1, vsrc, vref, cm1, cm2, sum1, sum2])


def write(name, data):
    with open(os.path.join(FOLDER, name), "w") as handle:
        handle.write(" time phi1 vsrc vref cm1 cm2 sum1 sum2\n")
        for row in data:
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")


def main():
    write("cm_first_slower.dat", record(10e-6, 5e-6, offset1=0.004, offset2=-0.007))
    write("cm_second_slower.dat", record(5e-6, 10e-6, bumps=(0.12, 0.18)))
    write("cm_stuck_rail.dat", record(5e-6, 5e-6, offset1=0.7))
    write("cm_no_step.dat", record(5e-6, 5e-6, step=0.0))
    write("cm_truncated.dat", record(5e-6, 5e-6, stop=STEP_AT + 30e-6))


if __name__ == "__main__":
    main()
