#!/usr/bin/env python3
import argparse
import math
import os
import subprocess
import sys
import tempfile

import numpy as np

import capplan
import model_figures
import model_run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLISTS = [os.path.join(ROOT, "spice", "integ1.spice"), os.path.join(ROOT, "spice", "integ2.spice")]
SWEEP_CONFIG = "benches/sweeps.toml"

GAIN_COLUMNS = ["corner", "frequency_hz", "gain_db", "plan_db"]
THD_COLUMNS = ["corner", "frequency_hz", "out_vpp", "thd_db"]
LEVEL_COLUMNS = ["corner", "level_v", "vicm_v", "fall_ns", "q_share_fc", "q_dummy_fc",
                 "dq_dummy_in_fc", "dq_dummy_out_fc"]
LEVEL_FIGURES = ["level_v"] + LEVEL_COLUMNS[2:]

# SWEEP GRIDS
GAIN_FREQUENCIES = np.geomspace(100.0, 20e3, 24)
GAIN_INPUT_PEAK = 0.2           # V differential, small enough to stay linear
GAIN_CYCLES = 4
THD_FREQUENCIES = [250.0, 500.0, 1000.0, 1250.0, 1600.0, 2000.0]
THD_LEVELS_VPP = [0.2, 0.4, 0.6, 0.8, 0.9, 1.0]
THD_LEVEL_VPP = 0.8
THD_FREQUENCY = 1000.0
THD_CYCLES = 16
LEAD_PERIODS = 600
LEVELS_V = [0.10, 0.15, 0.20, 0.25, 0.30, 0.35]
OPENINGS_PER_COUNT = 4          # a plate's two switches open twice each over the two counted periods


class SweepError(Exception):
    pass


# TABLES
def write_table(path, columns, rows, notes):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as handle:
        for note in notes:
            handle.write(f"# {note}\n")
        handle.write(" ".join(columns) + "\n")
        for row in rows:
            handle.write(" ".join(row[0:1] + [f"{value:.6g}" for value in row[1:]]) + "\n")


def read_table(path, columns):
    """Rows of a sweep table as (corner, numbers); the header must be exactly columns."""
    if not os.path.isfile(path):
        raise SweepError(f"no table at {path}")
    header = None
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if header is None:
                header = fields
                if header != columns:
                    raise SweepError(f"{path}:{number}: header {header} is not {columns}")
                continue
            if len(fields) != len(columns):
                raise SweepError(f"{path}:{number}: {len(fields)} fields, {len(columns)} expected")
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise SweepError(f"{path}:{number}: not a number: {line.strip()}")
            if not all(math.isfinite(value) for value in values):
                raise SweepError(f"{path}:{number}: a value that is not finite")
            rows.append((fields[0], values))
    if header is None:
        raise SweepError(f"{path}: no header")
    if not rows:
        raise SweepError(f"{path}: no rows")
    return rows


def by_corner(rows):
    """Numbers of each corner as an array, in the order the corners first appear."""
    grouped = {}
    for corner, values in rows:
        grouped.setdefault(corner, []).append(values)
    return {corner: np.array(values) for corner, values in grouped.items()}


# PARAMETER FILES
def parameter_settings(path):
    """Corner name, clock period and the charge rows of a model parameter file."""
    if not os.path.isfile(path):
        raise SweepError(f"no parameter file at {path}")
    corner = None
    period = None
    fall = None
    charge = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split("#")[0].split()
            if not fields:
                continue
            try:
                if fields[0] == "corner":
                    corner = fields[1]
                elif fields[0] == "period":
                    period = float(fields[1])
                elif fields[0] == "fall":
                    fall = float(fields[1])
                elif fields[0] == "charge":
                    charge.append([float(field) for field in fields[1:4]])
                    if len(fields) != 4:
                        raise ValueError
            except (IndexError, ValueError):
                raise SweepError(f"{path}:{number}: can't read {line.strip()}")
    for name, value in (("corner", corner), ("period", period), ("fall", fall)):
        if value is None:
            raise SweepError(f"{path}: no {name}")
    if not charge:
        raise SweepError(f"{path}: no charge rows")
    return {"corner": corner, "period": period, "fall": fall, "charge": np.array(charge)}


def charge_at_fall(charge, fall):
    """The model's charge per opening against level, at one fall time, interpolated as the model
    does between the two nearest falls of the grid."""
    falls = np.unique(charge[:, 1])
    if fall < falls[0] or fall > falls[-1]:
        raise SweepError(f"fall {fall:g} s lies outside the charge rows ({falls[0]:g} to {falls[-1]:g} s)")
    levels = np.unique(charge[:, 0])
    table = np.full((falls.size, levels.size), np.nan)
    for level, row_fall, value in charge:
        table[np.searchsorted(falls, row_fall), np.searchsorted(levels, level)] = value
    if np.isnan(table).any():
        raise SweepError("charge rows do not form a full grid")
    values = np.array([np.interp(fall, falls, table[:, column]) for column in range(levels.size)])
    return levels, values


# MODEL RUNS
def coherent_periods(frequency, period, cycles):
    """Clock periods that hold exactly `cycles` input periods."""
    per_cycle = 1.0 / (frequency * period)
    if abs(per_cycle - round(per_cycle)) > 1e-9 * per_cycle:
        raise SweepError(f"{frequency:g} Hz is not a whole number of clock periods")
    return int(round(per_cycle)) * cycles


def record_periods(frequency, period, cycles):
    return max(200, int(math.ceil(cycles / (frequency * period))))


def output_vpp(samples, frequency):
    time, _, _, v2 = model_figures.columns(samples)
    return 2 * abs(model_figures.phasor(time, v2, frequency))


def plan_response(frequency):
    try:
        units = capplan.read_units(NETLISTS)
    except (OSError, capplan.PlanError) as error:
        raise SweepError(f"no capacitor plan: {error}")
    return np.abs(capplan.output_response(units, frequency))


def gain_sweep(params, workdir, frequencies=GAIN_FREQUENCIES):
    settings = parameter_settings(params)
    rows = []
    for frequency in frequencies:
        samples = model_run.simulate(params, workdir, sine=(frequency, GAIN_INPUT_PEAK),
                                     periods=record_periods(frequency, settings["period"], GAIN_CYCLES),
                                     lead=LEAD_PERIODS)
        gain = model_figures.sine_gain_db(samples, frequency)
        plan = 20 * math.log10(float(plan_response(frequency)))
        rows.append([settings["corner"], frequency, gain, plan])
    return rows


def thd_point(params, workdir, frequency, level_vpp, period):
    amplitude = level_vpp / 2 / float(plan_response(frequency))
    periods = coherent_periods(frequency, period, THD_CYCLES)
    samples = model_run.simulate(params, workdir, sine=(frequency, amplitude), periods=periods,
                                 lead=LEAD_PERIODS)
    return output_vpp(samples, frequency), model_figures.thd_db(samples, frequency)


def thd_sweep(params, workdir):
    settings = parameter_settings(params)
    points = [(frequency, THD_LEVEL_VPP) for frequency in THD_FREQUENCIES]
    points += [(THD_FREQUENCY, level) for level in THD_LEVELS_VPP if level != THD_LEVEL_VPP]
    rows = []
    for frequency, level in points:
        vpp, thd = thd_point(params, workdir, frequency, level, settings["period"])
        rows.append([settings["corner"], frequency, vpp, thd])
    return rows


# WORST CASES
def worst_gain_error(table):
    """Largest model less plan gain in size, with its corner and frequency."""
    worst = None
    for corner, (frequency, gain, plan) in table:
        error = gain - plan
        if worst is None or abs(error) > abs(worst[2]):
            worst = (corner, frequency, error)
    return worst


def worst_thd(table, level_vpp=THD_LEVEL_VPP, tolerance=0.02):
    """Highest THD among rows within tolerance (relative) of an output level."""
    worst = None
    for corner, (frequency, vpp, thd) in table:
        if abs(vpp - level_vpp) > tolerance * level_vpp:
            continue
        if worst is None or thd > worst[2]:
            worst = (corner, frequency, thd)
    if worst is None:
        raise SweepError(f"no row at {level_vpp:g} Vpp")
    return worst


# TRANSISTOR LEVEL SWEEP
def read_run_log(path, figures=LEVEL_FIGURES):
    """Figures that one run of the level deck printed as 'name = number'."""
    if not os.path.isfile(path):
        raise SweepError(f"no run log at {path}")
    values = {}
    with open(path) as handle:
        for line in handle:
            name, equals, rest = line.partition("=")
            name = name.strip()
            if not equals or name not in figures:
                continue
            fields = rest.split()
            try:
                values[name] = float(fields[0])
            except (IndexError, ValueError):
                raise SweepError(f"{path}: {name} is not a number: {line.strip()}")
            if not math.isfinite(values[name]):
                raise SweepError(f"{path}: {name} is not finite")
    missing = [name for name in figures if name not in values]
    if missing:
        raise SweepError(f"{path} lacks {', '.join(missing)}")
    return [values[name] for name in figures]


def run_folder(run_dir, corner, level):
    return os.path.join(run_dir, "spec", "switch_level", f"{corner}_level_{level:g}")


def level_rows(corner, run_dir, levels):
    rows = []
    for level in levels:
        values = dict(zip(LEVEL_FIGURES, read_run_log(os.path.join(run_folder(run_dir, corner, level), "run.log"))))
        if abs(values.pop("level_v") - level) > 1e-6:
            raise SweepError(f"the run for {level:g} V at {corner} printed another level")
        rows.append([corner, level] + [values[name] for name in LEVEL_COLUMNS[2:]])
    return rows


def per_opening(dq_two_periods):
    return dq_two_periods / OPENINGS_PER_COUNT


def level_sweep(corner, out_dir, levels=LEVELS_V):
    run_dir = os.path.join(out_dir, f"level_{corner}")
    command = ["signoff", "sim", SWEEP_CONFIG, "switch_level", "--corner", corner, "--samples", "0",
               "--at", "level=" + ",".join(f"{level:g}" for level in levels), "-j", "1", "--out", run_dir]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    log = os.path.join(out_dir, f"level_{corner}.log")
    with open(log, "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SweepError(f"signoff sim failed at {corner} (exit {done.returncode}), see {log}")
    return level_rows(corner, run_dir, levels)


# COMMAND LINE
def main(argv):
    parser = argparse.ArgumentParser(description="Long sweeps of zarbiq, outside CI.")
    parser.add_argument("sweep", choices=["gain", "thd", "level"])
    parser.add_argument("inputs", nargs="+", help="parameter files (gain, thd) or corners (level)")
    parser.add_argument("--out", required=True, help="table to write")
    options = parser.parse_args(argv[1:])
    notes = ["written by scripts/sweeps.py " + " ".join(argv[1:])]

    try:
        rows = []
        if options.sweep == "level":
            out_dir = os.path.dirname(os.path.abspath(options.out))
            os.makedirs(out_dir, exist_ok=True)
            for corner in options.inputs:
                rows += level_sweep(corner, out_dir)
            columns = LEVEL_COLUMNS
        else:
            with tempfile.TemporaryDirectory(prefix="zarbiq_sweep_") as workdir:
                for params in options.inputs:
                    notes.append(f"{parameter_settings(params)['corner']}: {params}")
                    if options.sweep == "gain":
                        rows += gain_sweep(params, workdir)
                    else:
                        rows += thd_sweep(params, workdir)
            columns = GAIN_COLUMNS if options.sweep == "gain" else THD_COLUMNS
        write_table(options.out, columns, rows, notes)
    except (SweepError, model_run.ModelError, model_figures.FigureError) as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        return 1

    if options.sweep == "gain":
        corner, frequency, error = worst_gain_error(read_table(options.out, GAIN_COLUMNS))
        print(f"largest model less plan gain: {error:+.3f} dB at {frequency:.0f} Hz, {corner}")
    elif options.sweep == "thd":
        corner, frequency, thd = worst_thd(read_table(options.out, THD_COLUMNS))
        print(f"highest THD at {THD_LEVEL_VPP} Vpp: {thd:.1f} dB at {frequency:.0f} Hz, {corner}")
    print(f"rows = {len(rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
