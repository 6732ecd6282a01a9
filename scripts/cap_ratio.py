#!/usr/bin/env python3
"""Capacitor ratios of both integrators from the charge-transfer record."""

import os
import sys

import numpy as np

import clock
import wrdata

SIGNAL_NAMES = ("phi1", "u1", "u2", "v1", "u3", "v2")
SAMPLE_LEAD = 20e-9        # sample this long before PHI1 falls, as the step fit does
MIN_PERIODS = 48
MAX_RESIDUAL = 50e-6       # rms of either fit, V
MIN_DRIVE = 0.05           # least peak of each drive, V
RANK_TOLERANCE = 1e-9      # relative to the largest singular value


class RatioError(Exception):
    pass


def least_squares(columns, target, label):
    matrix = np.column_stack(columns)
    singular = np.linalg.svd(matrix, compute_uv=False)
    if singular[-1] <= RANK_TOLERANCE * singular[0]:
        raise RatioError(f"{label}: the drives can't be told apart")
    solution, _, _, _ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ solution - target) ** 2)))
    if residual > MAX_RESIDUAL:
        raise RatioError(f"{label}: fit leaves {residual * 1e6:.3g} uV rms, over {MAX_RESIDUAL * 1e6:g} uV")
    return solution, residual


def ratios(u1, u2, v1, u3, v2):
    """Ratios from phase-end samples.

    integ1 is lossless: v1[n] = v1[n-1] + C1/CA u1[n] - C5/CA u2[n] + c, plus the wiring's
    direct coupling from its input and v2 pins to the summing nodes, which passes each step of
    u1 and u2 straight through (about 0.2 fF from the v2 pins on the drawn integ1) and would
    otherwise bias C5/CA, because the steps follow u2's sign.
    integ2 loses to C6: v2[n] = CB/(CB + C6) v2[n-1] + C4/(CB + C6) u3[n-1] + c.
    """
    samples = [np.asarray(values, dtype=float) for values in (u1, u2, v1, u3, v2)]
    if len({values.size for values in samples}) != 1 or samples[0].size < MIN_PERIODS:
        raise RatioError(f"record of {samples[0].size} periods, at least {MIN_PERIODS} needed")
    u1, u2, v1, u3, v2 = samples
    for name, values in (("u1", u1), ("u2", u2), ("u3", u3)):
        if np.max(np.abs(values)) < MIN_DRIVE:
            raise RatioError(f"drive {name} is missing")

    ones = np.ones(v1.size - 1)
    (k1, k5, input_coupling, v2_coupling, _), first = least_squares(
        [u1[1:], -u2[1:], np.diff(u1), np.diff(u2), ones], np.diff(v1), "integ1")
    (alpha, beta, _), second = least_squares([v2[:-1], u3[:-1], ones], v2[1:], "integ2")
    if not (k1 > 0 and k5 > 0 and 0 < alpha < 1 and beta > 0):
        raise RatioError(f"transfer of the wrong sign: C1/CA {k1:.4g}, C5/CA {k5:.4g}, "
                         f"CB/(CB + C6) {alpha:.4g}, C4/(CB + C6) {beta:.4g}")
    return {
        "c1_over_ca": k1,
        "c5_over_ca": k5,
        "c4_over_cb": beta / alpha,
        "c6_over_cb": 1 / alpha - 1,
        "input_coupling_ppm": input_coupling * 1e6,
        "v2_coupling_ppm": v2_coupling * 1e6,
        "integ1_residual_uv": first * 1e6,
        "integ2_residual_uv": second * 1e6,
    }


def measure(path):
    try:
        record = wrdata.read(path, SIGNAL_NAMES)
        edges, _ = clock.phase_ends(record["time"], record["phi1"], SAMPLE_LEAD)
    except (wrdata.RecordError, clock.ClockError) as error:
        raise RatioError(str(error))
    return ratios(*(np.interp(edges, record["time"], record[name]) for name in SIGNAL_NAMES[1:]))


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    return wrdata.report("capacitor ratios", lambda: measure(os.path.join(folder, "cap_ratio.dat")), (RatioError,))


if __name__ == "__main__":
    sys.exit(main())
