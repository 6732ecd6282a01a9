#!/usr/bin/env python3
"""HD2, HD3 and THD of a 1 kHz sine record of the whole biquad on transistors."""

import argparse
import math
import os
import sys

import numpy as np

import capplan
import clock
import model_params
import model_run
import wrdata

SINE_HZ = 1000.0
OUTPUT_PEAK = 0.4          # differential, 0.8 Vpp
HARMONICS = 5
SAMPLE_LEAD = 20e-9        # sample this long before PHI1 falls, as the step fit does
RECORD_PERIODS = 400       # 2 ms, two cycles of the sine
WHOLE_TOLERANCE = 1e-6     # cycles in the record, off a whole number
COHERENCE = 1e-5           # drive outside its own bin, relative
SIGNAL_NAMES = ("phi1", "vind", "voutd", "v1d")


class HarmonicError(Exception):
    pass


# SAMPLING
def phase_end_samples(record, periods=RECORD_PERIODS):
    """Sample times, the clock period and the output at the end of each phase 1."""
    time = record["time"]
    try:
        edges, period = clock.phase_ends(time, record["phi1"], SAMPLE_LEAD)
    except clock.ClockError as error:
        raise HarmonicError(str(error))
    if edges.size != periods:
        raise HarmonicError(f"record holds {edges.size} phase ends, {periods} expected")
    return edges, period, np.interp(edges, time, record["voutd"])


# HARMONICS
def harmonics(values, drive, period, frequency=SINE_HZ, count=HARMONICS):
    """Each harmonic over the fundamental in dB, and THD over harmonics 2 to count.

    The drive, sampled with the output, must hold whole cycles of the frequency: all but
    COHERENCE of it in the fundamental's bin.
    """
    values = np.asarray(values, dtype=float)
    drive = np.asarray(drive, dtype=float)
    if values.size < 4 or values.shape != drive.shape:
        raise HarmonicError("record too short, or output and drive of different lengths")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(drive))):
        raise HarmonicError("record has values that are not finite")
    cycles = values.size * period * frequency
    if round(cycles) < 1 or abs(cycles - round(cycles)) > WHOLE_TOLERANCE:
        raise HarmonicError(f"record holds {cycles:.6f} sine cycles, not a whole number")
    cycles = int(round(cycles))
    if count * cycles >= values.size / 2:
        raise HarmonicError(f"harmonic {count} lies above half the sample rate")

    drive_spectrum = np.abs(np.fft.rfft(drive - np.mean(drive)))
    if drive_spectrum[cycles] == 0:
        raise HarmonicError("no drive at the sine frequency")
    leak = math.sqrt(np.sum(drive_spectrum ** 2) - drive_spectrum[cycles] ** 2) / drive_spectrum[cycles]
    if leak > COHERENCE:
        raise HarmonicError(f"drive is not coherent: {leak:.3g} of it lies outside the sine's bin")

    spectrum = np.fft.rfft(values - np.mean(values))
    fundamental = abs(spectrum[cycles])
    if fundamental == 0:
        raise HarmonicError("no fundamental")
    ratios = {order: abs(spectrum[order * cycles]) / fundamental for order in range(2, count + 1)}
    if not any(ratios.values()):
        raise HarmonicError("harmonics are exactly zero, so THD has no figure")

    def decibels(ratio):
        return 20 * math.log10(ratio) if ratio > 0 else -400.0

    return {
        "fundamental_v": 2 * fundamental / values.size,
        "hd2_db": decibels(ratios[2]),
        "hd3_db": decibels(ratios[3]),
        "thd_db": 10 * math.log10(sum(ratio ** 2 for ratio in ratios.values())),
    }


def model_figures(path):
    """The same figures from a model record (scripts/model_run.py), for comparison."""
    try:
        samples = model_run.read_samples(path)
    except model_run.ModelError as error:
        raise HarmonicError(str(error))
    time, drive, _, output = samples.T
    return harmonics(output, drive, float(np.median(np.diff(time))))


def record_figures(path):
    try:
        record = wrdata.read(path, SIGNAL_NAMES)
    except wrdata.RecordError as error:
        raise HarmonicError(str(error))
    edges, period, output = phase_end_samples(record)
    return harmonics(output, np.interp(edges, record["time"], record["vind"]), period)


# TRANSISTOR RUN
def input_peak():
    plan = [os.path.join(model_params.ROOT, "spice", name) for name in ("integ1.spice", "integ2.spice")]
    gain = abs(complex(capplan.output_response(capplan.read_units(plan), SINE_HZ)))
    return OUTPUT_PEAK / gain


def run(folder):
    peak = input_peak()
    figures, limit, run_folder = model_params.run_deck_step_limits(
        "benches/sine.sp", os.path.join(folder, "sine"), ["idd_ua"], {"vin_peak": f"{peak:.6g}"})
    result = record_figures(os.path.join(run_folder, "sine.dat"))
    result.update(input_peak_v=peak, idd_ua=figures["idd_ua"], step_limit_ns=limit * 1e9)
    return result


def main(argv):
    parser = argparse.ArgumentParser(description="Harmonics of a transistor sine record.")
    parser.add_argument("record", nargs="?", help="a sine.dat to read; without it the deck runs at signoff's corner")
    parser.add_argument("--model", action="store_true", help="the record is the model's samples.dat")
    options = parser.parse_args(argv[1:])
    try:
        if options.record and options.model:
            result = model_figures(options.record)
        elif options.record:
            result = record_figures(options.record)
        else:
            result = run(os.environ.get("SIGNOFF_DIR") or os.getcwd())
    except (HarmonicError, model_params.ParameterError, capplan.PlanError, OSError) as error:
        print(f"sine THD failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if not options.record:
        model_params.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
