#!/usr/bin/env python3
"""Parameter file of the real-number model, from the block benches at one corner."""

import concurrent.futures
import fcntl
import hashlib
import math
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD = 5e-6
PHASE_HIGH = 2.348e-6      # PHIx high time at the source
UNIT_SIDE = 6.5e-6
LEVEL_STEP = 0.05          # summing-node levels at VICM and this far either side
GATE_LOADS = (1e-18, 15e-15, 45e-15)   # added to each early output; the first leaves the driver's own fall
MIN_SWING = 0.6            # the gain table must reach this differential output either way
VICM_SPREAD = 1e-3         # largest VICM difference between the sweep runs

# Branch capacitors by the nets their units join, P side then N side
FIRST_BRANCHES = {
    "c1": (("C1PA", "C1PB"), ("C1NA", "C1NB")),
    "c5": (("C5PA", "C5PB"), ("C5NA", "C5NB")),
    "ca": (("SUMP", "V1P"), ("SUMN", "V1N")),
}
SECOND_BRANCHES = {
    "c4": (("C4PA", "C4PB"), ("C4NA", "C4NB")),
    "c6": (("C6PA", "C6PB"), ("C6NA", "C6NB")),
    "cb": (("SUMP", "V2P"), ("SUMN", "V2N")),
}
BRANCH_ORDER = ("c1", "c5", "ca", "c4", "c6", "cb")
RATIO_NAMES = {"c1": "c1_over_ca", "c5": "c5_over_ca", "c4": "c4_over_cb", "c6": "c6_over_cb"}
PLATE_NAMES = ("plate_p_ff", "plate_n_ff", "c1_p_ff", "c1_n_ff", "c5_p_ff", "c5_n_ff")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
# An operating-point table can list a node named error, so only ngspice's own messages count
FAILURE = re.compile(r"^\s*error\b.*:|^\s*fatal\b|timestep too small|simulation\(s\) aborted|failed!", re.I)
GAIN_FIGURE = re.compile(r"^gain_([mp])(\d{3})_db$")


class ParameterError(Exception):
    pass


# NETLISTS

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ParameterError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subcircuit(text, name):
    """Lines of one subcircuit, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body, inside = [], False
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            inside = True
        elif inside and keyword == ".ends":
            return body
        elif inside and not keyword.startswith("*"):
            body.append(line)
    raise ParameterError(f"no complete subcircuit {name}")


def count_units(lines, branches):
    """P and N unit counts of each branch, from the cap_cmim instances and the nets they join."""
    sides = {}
    for branch, (p_nets, n_nets) in branches.items():
        sides[frozenset(p_nets)] = (branch, 0)
        sides[frozenset(n_nets)] = (branch, 1)
    counts = {branch: [0, 0] for branch in branches}
    for line in lines:
        fields = line.split()
        if len(fields) < 4 or fields[3].lower() != "cap_cmim":
            continue
        parameters = {}
        for field in fields[4:]:
            key, equals, value = field.partition("=")
            if not equals:
                raise ParameterError(f"cap_cmim field is not key=value: {line.strip()}")
            parameters[key.lower()] = spice_number(value)
        key = frozenset(net.upper() for net in fields[1:3])
        if key not in sides:
            continue
        width, length = parameters.get("w"), parameters.get("l")
        if width is None or length is None or not (math.isclose(width, UNIT_SIDE) and math.isclose(length, UNIT_SIDE)):
            raise ParameterError(f"not a 6.5 x 6.5 um unit: {line.strip()}")
        multiplier = parameters.get("m", 1.0)
        if multiplier != int(multiplier) or multiplier < 1:
            raise ParameterError(f"unit count is not a whole number: {line.strip()}")
        branch, side = sides[key]
        counts[branch][side] += int(multiplier)
    for branch, (p_count, n_count) in counts.items():
        if p_count == 0 or n_count == 0:
            raise ParameterError(f"branch {branch} has no unit on its {'P' if p_count == 0 else 'N'} side")
    return {branch: tuple(value) for branch, value in counts.items()}


def defines(path, cell):
    """Whether a netlist holds a subcircuit of that name."""
    with open(path) as handle:
        return any(re.match(rf"\s*\.subckt\s+{cell}\s", line, re.I) for line in handle)


def read_units(netlist_path, second_path):
    """Unit counts of both integrators. integ2 is read from the corner's netlist where that
    holds it (its extraction, once drawn), and from second_path otherwise."""
    units = {}
    for path in (netlist_path, second_path):
        if not os.path.isfile(path):
            raise ParameterError(f"{path} is missing")
    if defines(netlist_path, "integ2"):
        second_path = netlist_path
    for path, cell, branches in ((netlist_path, "integ1", FIRST_BRANCHES), (second_path, "integ2", SECOND_BRANCHES)):
        with open(path) as handle:
            units.update(count_units(subcircuit(handle.read(), cell), branches))
    return units


def deck_parameter(path, name):
    with open(path) as handle:
        for line in handle:
            match = re.match(rf"\s*\.param\s+{name}\s*=\s*(\S+)\s*$", line, re.I)
            if match:
                return spice_number(match.group(1))
    raise ParameterError(f"{path} has no .param {name}")


# SIMULATION LOGS

def read_figures(text, names):
    """Figures printed as name = number; any ngspice failure or missing figure is an error."""
    for line in text.splitlines():
        if FAILURE.search(line):
            raise ParameterError(f"simulation failed: {line.strip()}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ParameterError(f"figure is not finite: {line.strip()}")
            figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise ParameterError(f"no figure {', '.join(missing)}")
    return figures


def gain_table(figures):
    """Rows (differential output in V, gain in V/V) from the OTA gain bench's per-side levels."""
    rows = []
    for name, value in figures.items():
        match = GAIN_FIGURE.match(name)
        if match:
            per_side = int(match.group(2)) * 1e-3 * (-1 if match.group(1) == "m" else 1)
            rows.append((round(2 * per_side, 6), 10 ** (value / 20)))
    rows.sort()
    if len(rows) < 2 or rows[0][0] > -MIN_SWING or rows[-1][0] < MIN_SWING:
        raise ParameterError(f"gain table does not cover +/-{MIN_SWING} V differential")
    if len({vod for vod, _ in rows}) != len(rows):
        raise ParameterError("gain table repeats a level")
    return rows


# DECKS

def compose(deck_text, header, netlist, replace=None):
    """The bench deck under the corner's header and netlist, with its own models, cells and vdd
    removed. integ2 and the top level come from the project's netlists unless signoff's holds them;
    the top's wiring loads are kept."""
    lines = deck_text.splitlines()
    if not lines:
        raise ParameterError("empty deck")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for cell in ("integ2", "zarbiq"):
        if not (os.path.isfile(netlist) and defines(netlist, cell)):
            out.append(f".include {os.path.join(ROOT, 'spice', cell + '.spice')}")
    for line in lines[1:]:
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword in (".lib", ".include", ".inc"):
            # the top's wiring loads are no cell, so signoff's netlist doesn't hold them
            path = line.split(None, 1)[1].strip() if len(fields) > 1 else ""
            if keyword != ".lib" and path.startswith("build/layout/"):
                out.append(f".include {os.path.join(ROOT, path)}")
            continue
        if keyword == ".param" and re.match(r"\s*\.param\s+vdd\s*=", line, re.I):
            continue
        for name, value in (replace or {}).items():
            if keyword == ".param" and re.match(rf"\s*\.param\s+{name}\s*=", line, re.I):
                line = f".param {name}={value}"
        out.append(line)
    return "\n".join(out) + "\n"


# SHARED RUNS
# Under one signoff run the step, loop, model and THD commands at a corner compose some of
# the same decks over the same files. A finished run is kept under a hash of all that
# ngspice reads: the composed deck, the content of every file that it includes (wherever
# the file lies, and without its comment lines), and the .spiceinit that signoff writes
# afresh for each sign-off run (its path, inode, time and content), so no kept run outlives
# the sign-off run that made it. A command that composes the same deck again waits for the
# first run to end and takes a copy of its folder, with its exit code, in place of
# simulating it again. Outside signoff (no $SPICE_USERINIT_DIR) every deck is simulated.
KEPT_RUNS = os.path.join(ROOT, "build", "deck_runs")
EXIT_FILE = "exit_code"
ORIGIN_FILE = "origin.txt"
REUSED_FILE = "reused.txt"


def run_key(text, environment):
    """Hash of one composed deck and all it reads, or None where no sign-off run is named."""
    folder = environment.get("SPICE_USERINIT_DIR")
    if not folder:
        return None
    init = os.path.join(folder, ".spiceinit")
    if not os.path.isfile(init):
        raise ParameterError(f"$SPICE_USERINIT_DIR holds no .spiceinit: {folder}")
    digest = hashlib.sha256()
    state = os.stat(init)
    digest.update(f"{init}\0{state.st_ino}\0{state.st_mtime_ns}\0".encode())
    with open(init, "rb") as handle:
        digest.update(handle.read())
    for line in text.splitlines():
        keyword, _, path = line.strip().partition(" ")
        if keyword.lower() in (".include", ".inc") and path.strip():
            digest.update(b"\0include\0" + included_content(path.strip()) + b"\0")
        else:
            digest.update(line.encode() + b"\n")
    return digest.hexdigest()


def included_content(path):
    """An included file as ngspice reads it: its comment lines, which signoff heads with the
    bench's name, are left out, and so is the folder it lies in."""
    with open(path, "rb") as handle:
        return b"".join(line for line in handle if not line.startswith(b"*"))


def simulate(folder):
    with open(os.path.join(folder, "run.log"), "w") as log:
        return subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode


def copy_files(source, target, skip=()):
    for name in os.listdir(source):
        path = os.path.join(source, name)
        if os.path.isfile(path) and name not in skip:
            shutil.copy2(path, os.path.join(target, name))


def shared_run(text, folder, environment):
    """ngspice's exit code on the run.sp in folder, simulated here or copied from a kept run."""
    key = run_key(text, environment)
    if key is None:
        return simulate(folder)
    kept = os.path.join(KEPT_RUNS, key)
    os.makedirs(KEPT_RUNS, exist_ok=True)
    with open(kept + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if os.path.isfile(os.path.join(kept, EXIT_FILE)):
            copy_files(kept, folder, skip=(EXIT_FILE, ORIGIN_FILE, "run.sp"))
            with open(os.path.join(kept, ORIGIN_FILE)) as handle:
                origin = handle.read().strip()
            with open(os.path.join(folder, REUSED_FILE), "w") as handle:
                handle.write(f"run {key} simulated in {origin}, copied here\n")
            with open(os.path.join(kept, EXIT_FILE)) as handle:
                return int(handle.read())
        code = simulate(folder)
        partial = kept + ".part"
        shutil.rmtree(partial, ignore_errors=True)
        os.makedirs(partial)
        copy_files(folder, partial)
        with open(os.path.join(partial, EXIT_FILE), "w") as handle:
            handle.write(f"{code}\n")
        with open(os.path.join(partial, ORIGIN_FILE), "w") as handle:
            handle.write(f"{folder}\n")
        os.rename(partial, kept)
        return code


def run_deck(deck, folder, names, replace=None, environment=None, edit=None):
    """Run one bench deck in its own folder and return its printed figures. edit, where
    given, takes the deck's text and returns it changed."""
    environment = os.environ if environment is None else environment
    header, netlist = environment_paths(environment)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(ROOT, deck)) as handle:
        text = handle.read()
    text = compose(edit(text) if edit else text, header, netlist, replace)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    returncode = shared_run(text, folder, environment)
    with open(os.path.join(folder, "run.log")) as handle:
        log_text = handle.read()
    if returncode != 0:
        stops = [line.strip() for line in log_text.splitlines() if FAILURE.search(line)]
        raise ParameterError(f"ngspice exited {returncode} on {deck} in {folder}"
                             + (f": {stops[0]}" if stops else ""))
    try:
        return read_figures(log_text, names)
    except ParameterError as error:
        raise ParameterError(f"{deck} in {folder}: {error}")


# ngspice's OSDI devices start each Newton try from the last iterate, not from the
# predictor, so one iterate that evaluates to NaN stops the run on 'timestep too small'
# however far the step is cut. A deck that ends so is run once more, in a folder of its
# own, under half the step limit that its .param t_max sets.
RETRY_FOLDER = "half_step"


def spice_time(seconds):
    return f"{seconds * 1e9:.6g}n"


def run_deck_step_limits(deck, folder, names, replace=None, environment=None):
    """Figures of a deck, the step limit and the folder of the run that gave them.

    The deck runs under its own t_max, and under half of it if that run stops on
    'timestep too small'; any other failure, or a stop under both, is an error.
    """
    own = deck_parameter(os.path.join(ROOT, deck), "t_max")    # a deck without it would run the same twice
    stops = []
    for limit, run_folder in ((own, folder), (own / 2, os.path.join(folder, RETRY_FOLDER))):
        try:
            figures = run_deck(deck, run_folder, names, dict(replace or {}, t_max=spice_time(limit)), environment)
        except ParameterError as error:
            if "timestep too small" not in str(error).lower():
                raise
            stops.append(f"{spice_time(limit)}: {error}")
            continue
        return figures, limit, run_folder
    raise ParameterError(f"{deck} stopped under every step limit: {'; '.join(stops)}")


def run_deck_retry(deck, folder, names, replace=None, environment=None):
    """The figures alone of run_deck_step_limits."""
    return run_deck_step_limits(deck, folder, names, replace, environment)[0]


def deck_and_scripts(deck, folder, names, scripts):
    """The named figures of a deck run under its step limits, then every figure of each
    measurement script on the folder of the run that gave them, and the step limit.
    A script that prints no figure is an error."""
    figures, limit, run_folder = run_deck_step_limits(deck, folder, names)
    printed = {name: figures[name] for name in names}
    for script in scripts:
        measured = run_script(script, run_folder)
        if not measured:
            raise ParameterError(f"{script} printed no figure in {run_folder}")
        printed.update(measured)
    return printed, limit


def print_figures(figures, limit):
    """A command's figures as name = value, and the step limit that gave them."""
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    print(f"step_limit_ns = {limit * 1e9:.6g}")


def run_script(script, folder):
    """A measurement script on a finished run folder; returns its figures."""
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", script)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    with open(os.path.join(folder, script.replace(".py", ".log")), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ParameterError(f"{script} failed in {folder}: {result.stderr.strip()}")
    return read_figures(result.stdout, [])


def nominal_header(text):
    """A mismatch sample's header with the kit's mismatch sections taken at their nominal values
    and no seed, so that every sample of a corner composes the same deck from it."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".lib" and len(fields) == 3 and fields[2].lower().endswith("_mismatch"):
            line = f"{fields[0]} {fields[1]} {fields[2][:-len('_mismatch')]}"
        elif keyword == ".option":
            line = " ".join(field for field in fields if not field.lower().startswith("seed="))
        if not keyword.startswith("*") and "mismatch" in line.lower():
            raise ParameterError(f"header line with mismatch left in it: {line.strip()}")
        lines.append(line)
    return "\n".join(lines) + "\n"


def environment_paths(environment=None):
    environment = os.environ if environment is None else environment
    paths = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = environment.get(name)
        if not path or not os.path.isfile(path):
            raise ParameterError(f"${name} names no file")
        paths.append(path)
    return paths


# MEASUREMENTS

def charge_grid(folder, gate_loads=GATE_LOADS, replace=None):
    """Fall, levels and charge per switch from one sweep run for each gate load."""
    names = ["vicm_v", "fall_ns", "lag_ns", "charge_low_fc", "charge_mid_fc", "charge_high_fc"]
    tasks = {}
    for index, load in enumerate(gate_loads):
        settings = dict(replace or {}, gate_load=f"{load:g}", level_step=f"{LEVEL_STEP:g}")
        tasks[index] = (run_deck_retry, ("benches/switch_sweep.sp", os.path.join(folder, f"switch_sweep_{index}"), names,
                                   settings))
    done = parallel(tasks)
    runs = [done[index] for index in range(len(gate_loads))]
    own = runs[0]
    vicm = own["vicm_v"]
    if max(abs(run["vicm_v"] - vicm) for run in runs) > VICM_SPREAD:
        raise ParameterError("VICM differs between the sweep runs")
    levels = (vicm - LEVEL_STEP, vicm, vicm + LEVEL_STEP)
    rows = []
    for run in runs:
        for level, name in zip(levels, ("low", "mid", "high")):
            rows.append((level, run["fall_ns"] * 1e-9, run[f"charge_{name}_fc"] * 1e-15))
    falls = [run["fall_ns"] for run in runs]
    if sorted(falls) != falls or len(set(falls)) != len(falls):
        raise ParameterError(f"gate load does not slow the fall: {falls} ns")
    return {"vicm": vicm, "fall": own["fall_ns"] * 1e-9, "lag": own["lag_ns"] * 1e-9, "charge": rows}


def parallel(tasks):
    """Run each task (function, arguments) in its own thread; their results by key, or the first error.

    $MODEL_BENCH_JOBS, where set, caps the tasks that run at once.
    """
    workers = max(1, len(tasks))
    if os.environ.get("MODEL_BENCH_JOBS"):
        try:
            workers = min(workers, int(os.environ["MODEL_BENCH_JOBS"]))
        except ValueError:
            raise ParameterError(f"$MODEL_BENCH_JOBS is not a whole number: {os.environ['MODEL_BENCH_JOBS']}")
        if workers < 1:
            raise ParameterError("$MODEL_BENCH_JOBS must be 1 or more")
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(function, *arguments) for key, (function, arguments) in tasks.items()}
        concurrent.futures.wait(futures.values())
    for key, future in futures.items():
        error = future.exception()
        if error is not None:
            raise error
    return {key: future.result() for key, future in futures.items()}


def loop_bandwidth(folder, replace=None):
    """Unity-gain frequency of each OTA in each phase from the loop bench."""
    _, _, run_folder = run_deck_step_limits("benches/loop.sp", folder, ["op_distance_mv"], replace)
    margins = run_script("loop_margin.py", run_folder)
    bandwidth = {}
    for ota in (1, 2):
        for phase in (1, 2):
            name = f"ota{ota}_ugf_phase{phase}_mhz"
            if name not in margins:
                raise ParameterError(f"loop_margin.py printed no {name}")
            bandwidth[(ota, phase)] = margins[name] * 1e6
    return bandwidth


def capacitor_ratios(folder):
    """C1/CA, C5/CA, C4/CB and C6/CB from the charge-transfer bench on both integrators."""
    _, _, run_folder = run_deck_step_limits("benches/cap_ratio.sp", folder, ["record_end"])
    ratios = run_script("cap_ratio.py", run_folder)
    missing = [name for name in RATIO_NAMES.values() if name not in ratios]
    if missing:
        raise ParameterError(f"cap_ratio.py printed no {', '.join(missing)}")
    return ratios


def plate_capacitance(folder, replace=None, environment=None):
    """Per side figures of the summing-side plate bench on integ1 (scripts/plate_charge.py), in fF."""
    _, _, run_folder = run_deck_step_limits("benches/plate_charge.sp", folder, ["record_end"], replace, environment)
    figures = run_script("plate_charge.py", run_folder)
    missing = [name for name in PLATE_NAMES if name not in figures]
    if missing:
        raise ParameterError(f"plate_charge.py printed no {', '.join(missing)}")
    return figures


def effective_units(units, ratios):
    """Unit counts that carry the measured ratios, CA and CB kept at their own counts.

    The bench drives each integrator differentially, so both sides take the same ratio."""
    effective = dict(units)
    for branch, name in RATIO_NAMES.items():
        reference = units["ca"] if branch in ("c1", "c5") else units["cb"]
        effective[branch] = tuple(count * ratios[name] for count in reference)
    return effective


def measure(folder, gate_loads=GATE_LOADS, sweep_replace=None, loop_replace=None):
    """Every model parameter at signoff's corner, the block benches run side by side.

    The charge rows span level and fall (one sweep for each gate load), as the model carries
    injected charge against both. sweep_replace and loop_replace set .param lines of the
    charge sweep and the loop bench.
    """
    _, netlist = environment_paths()
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise ParameterError("$SIGNOFF_CORNER is not set")
    units = read_units(netlist, os.path.join(ROOT, "spice", "integ2.spice"))
    done = parallel({
        "unit": (run_deck, ("benches/unit_cap.sp", os.path.join(folder, "unit_cap"), ["unit_cap_ff"])),
        "gain": (run_deck_retry, ("benches/ota_gain.sp", os.path.join(folder, "ota_gain"), ["gain_min_db"])),
        "bandwidth": (loop_bandwidth, (os.path.join(folder, "loop"), loop_replace)),
        "switches": (charge_grid, (folder, gate_loads, sweep_replace)),
        "ratios": (capacitor_ratios, (os.path.join(folder, "cap_ratio"),)),
        "plate": (plate_capacitance, (os.path.join(folder, "plate_charge"),)),
    })
    unit, bandwidth, switches = done["unit"], done["bandwidth"], done["switches"]
    units = effective_units(units, done["ratios"])
    gain = gain_table(done["gain"])
    return {
        "corner": corner,
        "period": PERIOD,
        "settle": PHASE_HIGH - switches["lag"],
        "vocm": deck_parameter(os.path.join(ROOT, "benches", "step.sp"), "vocm_level"),
        "vicm": switches["vicm"],
        "unit_cap": unit["unit_cap_ff"] * 1e-15,
        "units": units,
        "plate": (done["plate"]["plate_p_ff"] * 1e-15, done["plate"]["plate_n_ff"] * 1e-15),
        "bandwidth": bandwidth,
        "gain": {1: gain, 2: gain},
        "offset": {1: 0.0, 2: 0.0},
        "fall": switches["fall"],
        "charge": switches["charge"],
        "charge_mismatch": 0.0,
    }


def switch_mismatch(plate_difference_fc):
    """Charge mismatch of one switch with its dummy, from the switch-match bench's figure.

    That figure counts electrons left on CA per period by one plate, P side less N side, and a
    plate has two switches opening each period, so half of it is taken, with the sign turned to
    charge added to the summing-node plate.
    """
    return -0.5e-15 * plate_difference_fc


def report_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulation CPU time {usage.ru_utime + usage.ru_stime:.0f} s", file=sys.stderr)


# PARAMETER FILE

def number(value):
    return f"{value:.9g}"


def format_parameters(parameters):
    lines = [f"corner {parameters['corner']}"]
    for key in ("period", "settle", "vocm", "vicm", "unit_cap"):
        lines.append(f"{key} {number(parameters[key])}")
    for branch in BRANCH_ORDER:
        p_count, n_count = parameters["units"][branch]
        lines.append(f"units {branch} {number(p_count)} {number(n_count)}")
    lines.append(f"plate {number(parameters['plate'][0])} {number(parameters['plate'][1])}")
    for (ota, phase), value in sorted(parameters["bandwidth"].items()):
        lines.append(f"bandwidth {ota} {phase} {number(value)}")
    for ota in (1, 2):
        for vod, gain in parameters["gain"][ota]:
            lines.append(f"gain {ota} {number(vod)} {number(gain)}")
    for ota in (1, 2):
        lines.append(f"offset {ota} {number(parameters['offset'][ota])}")
    lines.append(f"fall {number(parameters['fall'])}")
    for level, fall, charge in sorted(parameters["charge"], key=lambda row: (row[1], row[0])):
        lines.append(f"charge {number(level)} {number(fall)} {number(charge)}")
    lines.append(f"charge_mismatch {number(parameters['charge_mismatch'])}")
    return "\n".join(lines) + "\n"


def write(path, parameters):
    with open(path, "w") as handle:
        handle.write(format_parameters(parameters))


def main(argv):
    if len(argv) != 2:
        print("usage: model_params.py PARAMS", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        write(argv[1], measure(os.path.join(folder, "params")))
    except (ParameterError, OSError) as error:
        print(f"model parameters failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
