#!/usr/bin/env python3
"""Switched capacitance on integ1's summing-side plates, from the charge each summing node takes in phase 1.

In phase 1 the summing-side plates of C1 and C5 leave VICM and join the summing node, while
the far plates move from VOCM to the input (crossed) and to v2. With the summing node held
by the bench, the charge that it takes in one phase 1 is, per side,

    Q = S (VSUM - VICM) - C1 (VIN - VOCM) - C5 (V2 - VOCM) + q

where S is all the capacitance that the plates switch between VICM and the summing node:
C1, C5 and the plates' own wiring and junctions to every node that does not follow them.
In the biquad the summing nodes sit at VICM plus OTA1's offset, so at DC the output offset
is OTA1's offset times S/C5.
"""

import os
import sys

import numpy as np

import clock
import wrdata

SIGNAL_NAMES = ("phi1", "sump", "sumn", "v2p", "v2n", "inp", "inn", "isump", "isumn")
WINDOW_MARGIN = 75e-9      # before PHI1 rises and after it falls, inside the non-overlap
MIN_WINDOWS = 8            # one round of the slowest drive
MIN_DRIVE = 0.01           # least peak-to-peak of each drive, V
RANK_TOLERANCE = 1e-9      # relative to the largest singular value
MAX_RESIDUAL = 0.2e-15     # rms of either side's fit, C; the drawn integ1 leaves about 0.05 fC


class PlateError(Exception):
    pass


def rising_edges(time, wave):
    return clock.falling_edges(time, -np.asarray(wave))


def phase_windows(time, phi1):
    """(start, end) of every whole PHI1 pulse in the record, widened by the margin."""
    try:
        rises = rising_edges(time, phi1)
        falls = clock.falling_edges(time, phi1)
    except clock.ClockError as error:
        raise PlateError(str(error))
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            break
        start, end = rise - WINDOW_MARGIN, later[0] + WINDOW_MARGIN
        if start >= time[0] and end <= time[-1]:
            windows.append((start, end))
    return windows


def window_charge(time, current, start, end):
    """Trapezoidal integral of the current over one window, on the record's own time points."""
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    values = np.interp(points, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def side_fit(charge, summing, far_input, far_v2, label):
    """S, C1 and C5 in F of one side, from its charge per window and the drive levels."""
    columns = [summing - np.mean(summing), -(far_input - np.mean(far_input)), -(far_v2 - np.mean(far_v2)),
               np.ones(charge.size)]
    for name, column in zip(("summing node", "input", "v2"), columns):
        if np.ptp(column) < MIN_DRIVE:
            raise PlateError(f"{label}: the {name} drive is missing")
    matrix = np.column_stack(columns)
    singular = np.linalg.svd(matrix, compute_uv=False)
    if singular[-1] <= RANK_TOLERANCE * singular[0]:
        raise PlateError(f"{label}: the drives can't be told apart")
    solution, _, _, _ = np.linalg.lstsq(matrix, charge, rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ solution - charge) ** 2)))
    if residual > MAX_RESIDUAL:
        raise PlateError(f"{label}: fit leaves {residual * 1e15:.3g} fC rms, over {MAX_RESIDUAL * 1e15:g} fC")
    switched, first, fifth, _ = solution
    if not (switched > 0 and first > 0 and fifth > 0):
        raise PlateError(f"{label}: charge of the wrong sign: S {switched * 1e15:.4g} fF, C1 {first * 1e15:.4g} fF, "
                         f"C5 {fifth * 1e15:.4g} fF")
    return switched, first, fifth, residual


def plates(record):
    time = record["time"]
    windows = phase_windows(time, record["phi1"])
    if len(windows) < MIN_WINDOWS:
        raise PlateError(f"record of {len(windows)} phase-1 windows, at least {MIN_WINDOWS} needed")
    centres = np.array([(start + end) / 2 for start, end in windows])
    level = {name: np.interp(centres, time, record[name]) for name in SIGNAL_NAMES[1:7]}
    figures = {}
    totals = {"switched": 0.0, "c5": 0.0}
    # the input is crossed: INN feeds the P side
    for side, summing, far_input, far_v2, current in (("p", "sump", "inn", "v2p", "isump"),
                                                     ("n", "sumn", "inp", "v2n", "isumn")):
        charge = np.array([window_charge(time, record[current], start, end) for start, end in windows])
        switched, first, fifth, residual = side_fit(charge, level[summing], level[far_input], level[far_v2],
                                                    f"{side.upper()} side")
        figures[f"switched_{side}_ff"] = switched * 1e15
        figures[f"c1_{side}_ff"] = first * 1e15
        figures[f"c5_{side}_ff"] = fifth * 1e15
        figures[f"plate_{side}_ff"] = (switched - first - fifth) * 1e15
        figures[f"residual_{side}_fc"] = residual * 1e15
        totals["switched"] += switched
        totals["c5"] += fifth
    figures["ota1_offset_gain"] = totals["switched"] / totals["c5"]
    return figures


def measure(path):
    try:
        record = wrdata.read(path, SIGNAL_NAMES)
    except wrdata.RecordError as error:
        raise PlateError(str(error))
    return plates(record)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    return wrdata.report("plate charge", lambda: measure(os.path.join(folder, "plate_charge.dat")), (PlateError,))


if __name__ == "__main__":
    sys.exit(main())
