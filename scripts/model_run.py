#!/usr/bin/env python3
"""Runs the real-number model of zarbiq in Icarus and reads its record."""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile

import numpy as np

import capplan

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_DIR = os.path.join(ROOT, "model")
NETLISTS = [os.path.join(ROOT, "spice", "integ1.spice"), os.path.join(ROOT, "spice", "integ2.spice")]
HEADER = ["time", "vind", "v1d", "v2d"]
DONE = "model done"


class ModelError(Exception):
    pass


# ICARUS
def compile_model(workdir, top, model_dir=MODEL_DIR):
    sources = [os.path.join(model_dir, "zarbiq_model.sv"), os.path.join(model_dir, f"{top}.sv")]
    target = os.path.join(workdir, f"{top}.vvp")
    command = ["iverilog", "-g2012", "-o", target] + sources
    try:
        done = subprocess.run(command, capture_output=True, text=True, cwd=workdir)
    except FileNotFoundError:
        raise ModelError("iverilog is not installed")
    if done.returncode != 0 or not os.path.isfile(target):
        raise ModelError(f"iverilog failed: {done.stderr.strip() or done.stdout.strip()}")
    return target


def run_compiled(compiled, plusargs, workdir):
    command = ["vvp", "-n", compiled] + [f"+{name}={value}" for name, value in plusargs.items()]
    try:
        done = subprocess.run(command, capture_output=True, text=True, cwd=workdir)
    except FileNotFoundError:
        raise ModelError("vvp is not installed")
    output = done.stdout + done.stderr
    for line in output.splitlines():
        if line.startswith(("FATAL", "ERROR", "VVP ERROR")):
            raise ModelError(f"model stopped: {line.strip()}")
    if done.returncode != 0:
        raise ModelError(f"vvp exited with {done.returncode}: {output.strip()[-400:]}")
    return done.stdout


def parameter_path(params):
    path = os.path.abspath(params)
    if not os.path.isfile(path):
        raise ModelError(f"no parameter file at {params}")
    return path


# RECORD
def read_samples(path, periods=None):
    """Rows of time (s), differential input, v1 and v2 (V), one per period."""
    if not os.path.isfile(path):
        raise ModelError(f"no record at {path}")
    rows = []
    header = None
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if header is None:
                header = fields
                if header != HEADER:
                    raise ModelError(f"{path}:{number}: header {header} is not {HEADER}")
                continue
            if len(fields) != len(HEADER):
                raise ModelError(f"{path}:{number}: {len(fields)} fields, {len(HEADER)} expected")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ModelError(f"{path}:{number}: not a number: {line.strip()}")
    if header is None:
        raise ModelError(f"{path}: no header")
    samples = np.array(rows, dtype=float).reshape(-1, len(HEADER))
    if periods is not None and samples.shape[0] != periods:
        raise ModelError(f"{path}: {samples.shape[0]} rows, {periods} asked for")
    if samples.shape[0] < 1:
        raise ModelError(f"{path}: no rows")
    if not np.all(np.isfinite(samples)):
        raise ModelError(f"{path}: values that are not finite")
    if np.any(np.diff(samples[:, 0]) <= 0):
        raise ModelError(f"{path}: time does not rise")
    return samples


# RUNS
def simulate(params, workdir, sine=None, step=None, periods=None, lead=0, model_dir=MODEL_DIR):
    """One record of the model. sine is (frequency, amplitude), step an amplitude; the
    amplitude is the differential peak at the input. lead periods run before the record."""
    if (sine is None) == (step is None):
        raise ModelError("give either a sine or a step")
    if periods is None or int(periods) != periods or periods < 1:
        raise ModelError("periods must be a whole number of 1 or more")
    if int(lead) != lead or lead < 0:
        raise ModelError("lead must be a whole number of 0 or more")
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    out = os.path.join(workdir, "samples.dat")
    if os.path.exists(out):
        os.remove(out)

    plusargs = {"params": parameter_path(params), "out": out, "periods": int(periods), "lead": int(lead)}
    if sine is not None:
        frequency, amplitude = sine
        plusargs.update({"sine_hz": repr(float(frequency)), "amplitude": repr(float(amplitude))})
    else:
        plusargs["step"] = repr(float(step))

    compiled = compile_model(workdir, "zarbiq_run", model_dir)
    stdout = run_compiled(compiled, plusargs, workdir)
    if f"{DONE} {int(periods)}" not in stdout:
        raise ModelError("the model stopped before the end of its record")
    return read_samples(out, int(periods))


def plan_figures():
    return capplan.figures(capplan.read_units(NETLISTS))


def selftest(params, workdir, model_dir=MODEL_DIR):
    """The model's own testbench against the plan's H(z); returns its figures."""
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    try:
        plan = plan_figures()
    except (OSError, capplan.PlanError) as error:
        raise ModelError(f"no capacitor plan: {error}")
    plusargs = {"params": parameter_path(params),
                "expect_dc_db": repr(plan["dc_gain_db"]), "expect_f0_hz": repr(plan["f0_hz"]),
                "expect_q": repr(float(plan["q"])), "expect_gain_2k_db": repr(plan["gain_2k_db"])}
    compiled = compile_model(workdir, "zarbiq_model_tb", model_dir)
    stdout = run_compiled(compiled, plusargs, workdir)
    if "model matches the capacitor plan" not in stdout:
        raise ModelError("the testbench gave no verdict")
    figures = {}
    for line in stdout.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[2] == "plan":
            figures[fields[0]] = float(fields[1])
    return figures


# COMMAND LINE
def main(argv):
    parser = argparse.ArgumentParser(description="Run the zarbiq model.")
    parser.add_argument("params")
    stimulus = parser.add_mutually_exclusive_group(required=True)
    stimulus.add_argument("--sine", nargs=2, type=float, metavar=("FREQ_HZ", "AMPLITUDE_V"))
    stimulus.add_argument("--step", type=float, metavar="AMPLITUDE_V")
    stimulus.add_argument("--selftest", action="store_true", help="the model's testbench against the plan")
    parser.add_argument("--periods", type=int)
    parser.add_argument("--lead", type=int, default=0)
    parser.add_argument("--out")
    parser.add_argument("--workdir")
    options = parser.parse_args(argv[1:])

    workdir = options.workdir or tempfile.mkdtemp(prefix="zarbiq_model_")
    try:
        if options.selftest:
            for name, value in selftest(options.params, workdir).items():
                print(f"{name} = {value + 0.0:.6f}")
            return 0
        if options.out is None or options.periods is None:
            parser.error("--periods and --out are needed with --sine or --step")
        sine = tuple(options.sine) if options.sine else None
        samples = simulate(options.params, workdir, sine=sine, step=options.step,
                           periods=options.periods, lead=options.lead)
        shutil.copyfile(os.path.join(workdir, "samples.dat"), options.out)
        print(f"rows = {samples.shape[0]}")
        return 0
    except ModelError as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    finally:
        if options.workdir is None:
            shutil.rmtree(workdir, ignore_errors=True)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
