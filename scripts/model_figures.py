#!/usr/bin/env python3
"""Gain, THD and offset from a record of the zarbiq model."""

import argparse
import math
import sys

import numpy as np

import model_run

SPACING_TOLERANCE = 1e-6    # relative spread of the sample spacing
WHOLE_TOLERANCE = 1e-6      # input periods in the record, off a whole number
SETTLED_SPREAD = 1e-6       # V, largest spread of a settled output


class FigureError(Exception):
    pass


def columns(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[1] != len(model_run.HEADER):
        raise FigureError(f"record of shape {samples.shape}, {len(model_run.HEADER)} columns expected")
    if samples.shape[0] < 4:
        raise FigureError(f"record of {samples.shape[0]} rows")
    if not np.all(np.isfinite(samples)):
        raise FigureError("record has values that are not finite")
    return samples[:, 0], samples[:, 1], samples[:, 2], samples[:, 3]


def phasor(time, values, frequency):
    """Complex amplitude at one frequency, by least squares with a constant."""
    angle = 2 * math.pi * frequency * time
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(time)])
    (cosine, sine, _), _, _, _ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(cosine, -sine)


# GAIN
def sine_gain_db(samples, frequency):
    """Gain of v2 over the input at the input's frequency."""
    time, vind, _, v2 = columns(samples)
    if frequency <= 0:
        raise FigureError("frequency must be positive")
    if (time[-1] - time[0]) * frequency < 1:
        raise FigureError("record shorter than one input period")
    drive = abs(phasor(time, vind, frequency))
    if drive == 0:
        raise FigureError("no input at that frequency")
    return 20 * math.log10(abs(phasor(time, v2, frequency)) / drive)


# THD
def thd_db(samples, frequency, harmonics=5):
    """Harmonics 2 to `harmonics` of v2 over its fundamental, from a coherent record."""
    time, _, _, v2 = columns(samples)
    count = time.size
    spacing = np.diff(time)
    step = float(np.mean(spacing))
    if np.max(np.abs(spacing - step)) > SPACING_TOLERANCE * step:
        raise FigureError("samples are not evenly spaced")
    cycles = count * step * frequency
    if round(cycles) < 1 or abs(cycles - round(cycles)) > WHOLE_TOLERANCE:
        raise FigureError(f"record holds {cycles:.6f} input periods, not a whole number")
    cycles = int(round(cycles))
    if harmonics < 2:
        raise FigureError("at least the second harmonic is needed")
    if harmonics * cycles >= count / 2:
        raise FigureError(f"harmonic {harmonics} lies above half the sample rate")

    spectrum = np.fft.rfft(v2 - np.mean(v2))
    fundamental = abs(spectrum[cycles])
    if fundamental == 0:
        raise FigureError("no fundamental")
    power = sum(abs(spectrum[order * cycles]) ** 2 for order in range(2, harmonics + 1))
    if power == 0:
        raise FigureError("harmonics are exactly zero, so THD has no figure")
    return 10 * math.log10(power / fundamental ** 2)


# OFFSET
def offset_v(samples):
    """Differential output with no input, from a settled record."""
    _, vind, _, v2 = columns(samples)
    if np.any(vind != 0):
        raise FigureError("the input is not zero")
    spread = float(np.max(v2) - np.min(v2))
    if spread > SETTLED_SPREAD:
        raise FigureError(f"output moves by {1e6 * spread:.3g} uV, not settled")
    return float(np.mean(v2))


def main(argv):
    parser = argparse.ArgumentParser(description="Figures of a zarbiq model record.")
    parser.add_argument("samples")
    parser.add_argument("--periods", type=int, help="rows the record must hold")
    figure = parser.add_mutually_exclusive_group(required=True)
    figure.add_argument("--gain", type=float, metavar="FREQ_HZ")
    figure.add_argument("--thd", type=float, metavar="FREQ_HZ")
    figure.add_argument("--offset", action="store_true")
    parser.add_argument("--harmonics", type=int, default=5)
    options = parser.parse_args(argv[1:])
    try:
        samples = model_run.read_samples(options.samples, options.periods)
        if options.gain is not None:
            print(f"gain_db = {sine_gain_db(samples, options.gain):.6g}")
        elif options.thd is not None:
            print(f"thd_db = {thd_db(samples, options.thd, options.harmonics):.6g}")
        else:
            print(f"offset_mv = {1e3 * offset_v(samples):.6g}")
    except (model_run.ModelError, FigureError) as error:
        print(f"figures failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
