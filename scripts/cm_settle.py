#!/usr/bin/env python3
"""Common-mode settling and error of both OTAs after a step of VOCM."""

import os
import sys

import numpy as np

import clock
import wrdata

COLUMNS = ("phi1", "vsrc", "vref", "cm1", "cm2", "sum1", "sum2")
SAMPLE_LEAD = 20e-9        # sample this long before PHI1 falls
BAND = 1e-3                # settled within 1 mV of the final value
MIN_AFTER = 10             # samples after the step
FINAL_SAMPLES = 3


class SettleError(Exception):
    pass


def step_time(time, reference):
    """First crossing of the reference source half-way to its new level. The VOCM pin itself
    carries switching kicks through its source resistance, so it can't time the step."""
    start, end = reference[0], reference[-1]
    if abs(end - start) < 10e-3:
        raise SettleError("no step of VOCM in the record")
    moved = np.abs(reference - start) > 0.5 * abs(end - start)
    return float(time[int(np.argmax(moved))])


def settling(samples_time, samples, start):
    """Time from start until every later sample stays within BAND of the final value."""
    final = float(np.mean(samples[-FINAL_SAMPLES:]))
    outside = np.nonzero(np.abs(samples - final) > BAND)[0]
    if outside.size == 0:
        return samples_time[0] - start, final
    if outside[-1] >= samples.size - FINAL_SAMPLES:
        raise SettleError("still moving at the end of the record")
    return samples_time[outside[-1] + 1] - start, final


def analyse(record):
    time = record["time"]
    try:
        edges, _ = clock.phase_ends(time, record["phi1"], SAMPLE_LEAD)
    except clock.ClockError as error:
        raise SettleError(str(error))
    start = step_time(time, record["vsrc"])
    after = edges[edges > start]
    if after.size < MIN_AFTER:
        raise SettleError(f"record truncated: {after.size} periods after the step")
    reference = float(np.interp(after[-1], time, record["vref"]))
    result = {}
    settle = []
    for index in (1, 2):
        samples = np.interp(after, time, record[f"cm{index}"])
        duration, final = settling(after, samples, start)
        settle.append(duration)
        result[f"cm_error{index}_mv"] = 1e3 * (final - reference)
    result["settle_us"] = 1e6 * max(settle)
    before = time < start
    result["sum_cm_peak_mv"] = 1e3 * float(max(np.max(record["sum1"][before]), np.max(record["sum2"][before])))
    return result


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "common_mode.dat")
    return wrdata.report("common-mode settling", lambda: analyse(wrdata.read(path, COLUMNS)),
                         (wrdata.RecordError, SettleError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
