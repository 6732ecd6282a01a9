#!/usr/bin/env python3
import math
import os
import sys

import numpy as np

import wrdata

RECORD = "switch_turnoff.txt"
DEVICE = "switch_device.txt"
COLUMNS = ["time", "v(p1e)", "v(hold)", "v(vin)", "vhold#branch"]
DEVICE_KEYS = ["vdd_v", "vth_v", "beta_ua_per_v2", "cox_ff", "col_ff", "ch_ff", "u_v_per_ns", "q_dummy_fc", "ca_units"]
INTEGRATOR = os.environ.get("SPLIT_INTEGRATOR") or os.path.join(
    os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "spice", "integ1.spice")
EDGE_FRACTION = 0.02    # of the gate swing, marks the start and end of the fall
LEAD_FALLS = 2          # integration starts this many fall times ahead of the fall
TAIL_FALLS = 3          # and ends this many after it


class RecordError(Exception):
    pass


# MODEL

def sheu_hu(col, cox, u, ch, beta, vht):
    """Strong-inversion charge into CH before the gate reaches Vin + Vth (SI units)."""
    if min(u, ch, beta) <= 0 or vht <= 0:
        raise RecordError("Sheu-Hu needs positive fall rate, capacitance, beta and VHT")
    return (col + cox / 2) * math.sqrt(math.pi * u * ch / (2 * beta)) * math.erf(vht * math.sqrt(beta / (2 * u * ch)))


def overlap(col, vin, vth, vlow):
    return col * (vin + vth - vlow)


# INPUT

def read_device(path):
    if not os.path.isfile(path):
        raise RecordError(f"{path} is missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip() or line.startswith("#"):
                continue
            name, equals, text = line.partition("=")
            try:
                value = float(text)
            except ValueError:
                raise RecordError(f"{path}:{number}: not 'name = number': {line.strip()}")
            if not equals or not math.isfinite(value):
                raise RecordError(f"{path}:{number}: not 'name = number': {line.strip()}")
            values[name.strip()] = value
    missing = [key for key in DEVICE_KEYS if key not in values]
    if missing:
        raise RecordError(f"{path} lacks {', '.join(missing)}")
    return values


def integrating_units(path):
    """Units of CA in the first integrator, from its xcap line."""
    if not os.path.isfile(path):
        raise RecordError(f"{path} is missing")
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0].lower() == "xcap":
                for field in fields[1:]:
                    key, _, value = field.partition("=")
                    if key.lower() == "m":
                        try:
                            return int(value)
                        except ValueError:
                            break
                raise RecordError(f"{path}: xcap has no unit count: {line.strip()}")
    raise RecordError(f"{path} has no xcap line")


def read_record(path):
    try:
        record = wrdata.read(path, COLUMNS[1:], header_exact=COLUMNS)
    except wrdata.RecordError as error:
        raise RecordError(str(error))
    return np.column_stack([record[name] for name in COLUMNS])


# SPLIT

def crossing(time, wave, level, start, falling=True):
    """First crossing of level at or after index start, linearly interpolated."""
    side = wave[start:] < level if falling else wave[start:] > level
    hits = np.nonzero(side)[0]
    if len(hits) == 0:
        return None
    k = start + hits[0]
    if k == 0:
        return time[0]
    fraction = (wave[k - 1] - level) / (wave[k - 1] - wave[k])
    return time[k - 1] + fraction * (time[k] - time[k - 1])


def integral(time, current, t_from, t_to):
    inside = (time > t_from) & (time < t_to)
    points = np.concatenate(([t_from], time[inside], [t_to]))
    values = np.interp(points, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def split(data, device):
    time, gate, vin, current = data[:, 0], data[:, 1], data[:, 3], data[:, 4]

    # first falling edge
    v_high, v_low = gate.max(), gate.min()
    swing = v_high - v_low
    if swing < 0.5 * device["vdd_v"]:
        raise RecordError(f"gate swings {swing:.3f} V, no switching edge")
    middle = v_low + swing / 2
    above = np.nonzero(gate > middle)[0]
    if len(above) == 0:
        raise RecordError("gate never high")
    t_mid = crossing(time, gate, middle, above[0])
    if t_mid is None:
        raise RecordError("no falling edge of the gate")
    k_mid = int(above[0]) + int(np.argmax(gate[above[0]:] < middle))

    # resting gate levels either side of that edge
    k_start = int(above[0])
    after = gate[k_mid:]
    rise = np.nonzero(after > middle)[0]
    k_end = k_mid + (int(rise[0]) if len(rise) else len(after))
    level_high = float(np.median(gate[k_start:k_mid]))
    level_low = float(np.median(gate[k_mid:k_end]))
    if level_high - level_low < 0.5 * device["vdd_v"]:
        raise RecordError("falling edge does not complete in the record")

    # The driver kicks the gate above its resting level just before the fall, so the
    # start of the fall is searched backwards from the middle of the edge.
    margin = EDGE_FRACTION * (level_high - level_low)
    still_high = np.nonzero(gate[k_start:k_mid] >= level_high - margin)[0]
    if len(still_high) == 0:
        raise RecordError("no flat top before the falling edge")
    t1 = crossing(time, gate, level_high - margin, k_start + int(still_high[-1]))
    t3 = crossing(time, gate, level_low + margin, k_mid)
    if t1 is None or t3 is None or t3 > time[k_end - 1]:
        raise RecordError("falling edge does not complete in the record")
    fall = t3 - t1
    t_from, t_to = t1 - LEAD_FALLS * fall, t3 + TAIL_FALLS * fall
    if t_from < time[0] or t_to > time[k_end - 1]:
        raise RecordError("record too short around the falling edge")

    # split where the gate passes Vin + Vth
    level_in = float(np.interp(t1, time, vin))
    threshold = device["vth_v"]
    trip = level_in + threshold
    if not level_low < trip < level_high:
        raise RecordError(f"Vin + Vth = {trip:.3f} V is outside the gate swing")
    t2 = crossing(time, gate, trip, k_start + int(still_high[-1]))

    # charges, positive for electrons onto the hold capacitor
    q_total = -integral(time, current, t_from, t_to)
    q_early = -integral(time, current, t_from, t2)
    q_late = q_total - q_early

    # current peak, where the channel leaves strong inversion, searched past the kick
    t_kick = crossing(time, gate, level_high - 5 * margin, k_start + int(still_high[-1]))
    window = (time >= t_kick) & (time <= t3)
    if not np.any(window):
        raise RecordError("no samples inside the fall")
    k_peak = np.nonzero(window)[0][np.argmin(current[window])]
    t_peak = time[k_peak]

    # expressions
    col = device["col_ff"] * 1e-15
    cox = device["cox_ff"] * 1e-15
    q_sheu_hu = sheu_hu(col, cox, device["u_v_per_ns"] * 1e9, device["ch_ff"] * 1e-15,
                        device["beta_ua_per_v2"] * 1e-6, level_high - trip)
    q_overlap = overlap(col, level_in, threshold, level_low)

    return {
        "q_total_fc": 1e15 * q_total,
        "q_early_fc": 1e15 * q_early,
        "q_late_fc": 1e15 * q_late,
        "q_sheu_hu_fc": 1e15 * q_sheu_hu,
        "q_overlap_fc": 1e15 * q_overlap,
        "q_weak_fc": 1e15 * (q_late - q_overlap),
        "q_fast_limit_fc": 1e15 * (col + cox / 2) * (level_high - trip),
        "t_split_ns": 1e9 * (t2 - t1),
        "peak_offset_ns": 1e9 * (t_peak - t2),
        "vth_peak_v": float(gate[k_peak]) - level_in,
        "q_residual_fc": 1e15 * q_total - device["q_dummy_fc"],
        "dummy_ratio": device["q_dummy_fc"] / (1e15 * q_total),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()

    def compute():
        device = read_device(os.path.join(folder, DEVICE))
        units = integrating_units(INTEGRATOR)
        if device["ca_units"] != units:
            raise RecordError(f"the bench's summing node has {device['ca_units']:g} units, CA in {INTEGRATOR} has {units}")
        return split(read_record(os.path.join(folder, RECORD)), device)

    return wrdata.report("split", compute, RecordError)


if __name__ == "__main__":
    sys.exit(main())
