#!/usr/bin/env python3
import argparse
import glob
import os
import sys
import tempfile

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import capplan  # noqa: E402
import fit  # noqa: E402
import model_figures  # noqa: E402
import model_run  # noqa: E402
import sweeps  # noqa: E402

SIZE = (6.0, 3.6)
DPI = 100
CORNER_COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SPECTRUM_HARMONICS = 5


class PlotError(Exception):
    pass


def colour(corner):
    return CORNER_COLOURS.get(corner, "tab:gray")


def save(figure, path):
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# GAIN AGAINST FREQUENCY
def read_tables(tables, columns):
    rows = []
    for table in tables:
        rows += sweeps.read_table(table, columns)
    return sweeps.by_corner(rows)


def fit_response_db(run_folder, frequencies):
    """Gain of the second-order fit to a transistor step record, and the record's corner."""
    path = step_record_path(run_folder)
    try:
        record = fit.load_record(path)
        _, period, inputs, outputs = fit.sample_phase_ends(record)
        coefficients = fit.fit_second_order(inputs, outputs)
    except fit.FitError as error:
        raise PlotError(str(error))
    response = fit.response(coefficients, np.asarray(frequencies, dtype=float), 1.0 / period)
    return record_corner(path) if path != run_folder else "record", 20 * np.log10(np.abs(response))


def record_corner(path):
    """The corner of a record below signoff's spec/step/CORNER folder, or else its folder's name."""
    parts = os.path.normpath(path).split(os.sep)
    for index in range(len(parts) - 2):
        if parts[index] == "spec" and parts[index + 1] == "step":
            return parts[index + 2]
    return os.path.basename(os.path.dirname(path))


def plot_gain(tables, out, steps=(), low=100.0, high=20e3):
    if not tables and not steps:
        raise PlotError("no gain table and no step record")
    corners = read_tables(tables, sweeps.GAIN_COLUMNS)
    grid = np.geomspace(low, high, 400)
    plan = 20 * np.log10(sweeps.plan_response(grid))
    figure, (axes, error) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.5), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    axes.semilogx(grid, plan, color="black", linewidth=0.8, linestyle="--", label="capacitor plan H(z)")
    error.axhline(0.0, color="black", linewidth=0.8, linestyle="--")
    for corner, rows in corners.items():
        axes.semilogx(rows[:, 0], rows[:, 1], marker="o", markersize=3, linewidth=0, color=colour(corner),
                      label=f"model, {corner}")
        error.semilogx(rows[:, 0], rows[:, 1] - rows[:, 2], marker="o", markersize=3, linewidth=0,
                       color=colour(corner))
    for run_folder in steps:
        corner, gain = fit_response_db(run_folder, grid)
        axes.semilogx(grid, gain, linewidth=1, color=colour(corner), label=f"transistor step fit, {corner}")
        error.semilogx(grid, gain - plan, linewidth=1, color=colour(corner))
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(float(np.min(plan)) - 3, 3)
    error.set_xlabel("frequency (Hz)")
    error.set_ylabel("less the plan (dB)")
    for panel in (axes, error):
        panel.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, out)


# STEP RESPONSE
def corner_record(corner_folder):
    """The record that the step command fitted in one corner's folder: its half-step rerun's
    where ngspice stopped under the deck's own step limit, its own run's otherwise, or the
    record of a step deck that signoff ran itself (runs before the step command)."""
    for path in (os.path.join(corner_folder, "step", "half_step", "step.dat"),
                 os.path.join(corner_folder, "step", "step.dat"), os.path.join(corner_folder, "step.dat")):
        if os.path.isfile(path):
            return path
    return None


def step_record_path(run_folder):
    """The step deck's record: the file itself, in a run folder, or below a signoff --out folder."""
    if os.path.isfile(run_folder):
        return run_folder
    own = corner_record(run_folder)
    if own:
        return own
    corners = sorted(glob.glob(os.path.join(run_folder, "spec", "step", "*")))
    found = [path for path in map(corner_record, corners) if path]
    if len(found) > 1:
        raise PlotError(f"{len(found)} step records in {run_folder}, name one corner's folder")
    if not found:
        raise PlotError(f"no step record in {run_folder}")
    return found[0]


def plot_step(run_folder, out):
    path = step_record_path(run_folder)
    try:
        record = fit.load_record(path)
        edges, _, inputs, outputs = fit.sample_phase_ends(record)
        result = fit.fit_record(path)
    except fit.FitError as error:
        raise PlotError(str(error))
    start = edges[0] - (edges[1] - edges[0])
    figure, axes = plt.subplots(figsize=SIZE)
    time_ms = 1e3 * (record["time"] - start)
    shown = time_ms >= 0
    axes.plot(time_ms[shown], record["vind"][shown], color="tab:gray", linewidth=0.8, label="input")
    axes.plot(time_ms[shown], record["voutd"][shown], color="tab:blue", linewidth=0.6, label="output")
    axes.plot(1e3 * (edges - start), outputs, linestyle="none", marker=".", markersize=3,
              color="tab:orange", label="end of phase 1")
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("differential (V)")
    axes.set_title(f"DC gain {result['dc_gain_db']:.3f} dB, f0 {result['f0_hz']:.0f} Hz, "
                   f"Q {result['q']:.4f}, {result['gain_2k_db']:.3f} dB at 2 kHz", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, out)


# THD SPECTRUM
def spectrum_dbc(samples, frequency):
    """Frequencies and levels of v2 relative to the fundamental, from a coherent record."""
    time, _, _, v2 = model_figures.columns(samples)
    step = float(np.mean(np.diff(time)))
    cycles = time.size * step * frequency
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise PlotError(f"record holds {cycles:.6f} input periods, not a whole number")
    spectrum = np.abs(np.fft.rfft(v2 - np.mean(v2)))
    fundamental = spectrum[int(round(cycles))]
    if fundamental == 0:
        raise PlotError("no fundamental")
    floor = fundamental * 1e-15
    levels = 20 * np.log10(np.maximum(spectrum, floor) / fundamental)
    frequencies = np.arange(spectrum.size) / (time.size * step)
    return frequencies, levels


def plot_spectrum(params, out, frequency=sweeps.THD_FREQUENCY, level_vpp=sweeps.THD_LEVEL_VPP):
    settings = sweeps.parameter_settings(params)
    with tempfile.TemporaryDirectory(prefix="zarbiq_plot_") as workdir:
        amplitude = level_vpp / 2 / float(sweeps.plan_response(frequency))
        periods = sweeps.coherent_periods(frequency, settings["period"], sweeps.THD_CYCLES)
        samples = model_run.simulate(params, workdir, sine=(frequency, amplitude), periods=periods,
                                     lead=sweeps.LEAD_PERIODS)
    frequencies, levels = spectrum_dbc(samples, frequency)
    thd = model_figures.thd_db(samples, frequency, SPECTRUM_HARMONICS)
    vpp = sweeps.output_vpp(samples, frequency)
    figure, axes = plt.subplots(figsize=SIZE)
    shown = frequencies <= 12 * frequency
    axes.plot(1e-3 * frequencies[shown], levels[shown], color=colour(settings["corner"]), linewidth=0.8)
    orders = np.arange(2, SPECTRUM_HARMONICS + 1)
    harmonic_levels = np.interp(orders * frequency, frequencies, levels)
    axes.plot(1e-3 * orders * frequency, harmonic_levels, linestyle="none", marker="o", markersize=4,
              color="black", label="harmonics 2 to 5")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_ylim(max(-160.0, float(np.min(levels[shown])) - 10), 10)
    axes.set_title(f"model, {settings['corner']}: {vpp:.2f} Vpp at {frequency:.0f} Hz, "
                   f"THD {thd:.1f} dB", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, out)
    return thd


# CHARGE AGAINST LEVEL
def model_left_on_ca(path):
    """Corner, levels and the model's charge rows in fC per opening at the corner's fall, as the
    level sweep counts them.

    A model row is charge added to the summing-node plate, while the level sweep counts the
    charge left on CA through its far plate (dq = -q), so the row changes sign.
    """
    settings = sweeps.parameter_settings(path)
    levels, values = sweeps.charge_at_fall(settings["charge"], settings["fall"])
    return settings["corner"], levels, -1e15 * values


def plot_charge(tables, out, params=()):
    if isinstance(tables, str):
        tables = [tables]
    corners = read_tables(tables, sweeps.LEVEL_COLUMNS)
    model_rows = {}
    for path in params:
        corner, levels, values = model_left_on_ca(path)
        model_rows[corner] = (levels, values)

    figure, (budget, left) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.5, SIZE[1]))
    for corner, rows in corners.items():
        level = rows[:, 0]
        budget.plot(level, rows[:, 3], marker="o", markersize=3, color=colour(corner),
                    label=f"plate-side share, {corner}")
        budget.plot(level, rows[:, 4], marker="s", markersize=3, linestyle="--", color=colour(corner),
                    label=f"dummy, {corner}")
        left.plot(level, sweeps.per_opening(rows[:, 5]), marker="o", markersize=3, color=colour(corner),
                  label=f"with dummies, {corner}")
        left.plot(level, sweeps.per_opening(rows[:, 6]), marker="x", markersize=4, linestyle=":",
                  color=colour(corner), label=f"without, {corner}")
        vicm = float(np.mean(rows[:, 1]))
        left.axvline(vicm, color=colour(corner), linewidth=0.5)
        if corner in model_rows:
            levels, values = model_rows[corner]
            left.plot(levels, values, linestyle="none", marker="D", markersize=5,
                      markerfacecolor="none", color=colour(corner), label=f"model rows, {corner}")
    budget.set_xlabel("level (V)")
    budget.set_ylabel("charge at turn-off (fC)")
    left.set_xlabel("summing-node level (V)")
    left.set_ylabel("left on CA per opening (fC)")
    for axes in (budget, left):
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7)
    save(figure, out)


# COMMAND LINE
def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots of zarbiq.")
    parser.add_argument("plot", choices=["gain", "step", "spectrum", "charge"])
    parser.add_argument("sources", nargs="*", help="gain or level tables, a step run folder, or a parameter file")
    parser.add_argument("--params", nargs="*", default=[], help="parameter files for the model's charge rows")
    parser.add_argument("--steps", nargs="*", default=[], help="step run folders whose fit the gain plot adds")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(argv[1:])
    if options.plot != "gain" and not options.sources:
        parser.error(f"{options.plot} needs a source")
    if options.plot in ("step", "spectrum") and len(options.sources) != 1:
        parser.error(f"{options.plot} takes one run folder or parameter file")
    try:
        if options.plot == "gain":
            plot_gain(options.sources, options.out, options.steps)
        elif options.plot == "step":
            plot_step(options.sources[0], options.out)
        elif options.plot == "spectrum":
            print(f"thd_db = {plot_spectrum(options.sources[0], options.out):.6g}")
        else:
            plot_charge(options.sources, options.out, options.params)
    except (OSError, PlotError, sweeps.SweepError, model_run.ModelError, model_figures.FigureError,
            capplan.PlanError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
