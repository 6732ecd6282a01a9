"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import os
import sys

import numpy as np


class RecordError(Exception):
    pass


def read(path, required, scale="time", min_rows=10, header_exact=None):
    """Columns by name. Lines starting with # are skipped. With header_exact the header must be
    exactly that list, so a record whose columns were written in another order is refused."""
    if not os.path.isfile(path):
        raise RecordError(f"no record at {path}")
    with open(path) as handle:
        line = handle.readline()
        while line.startswith("#"):
            line = handle.readline()
        header = line.split()
        if header_exact is not None and header != list(header_exact):
            raise RecordError(f"{path}: header {header} is not {list(header_exact)}")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != len(header):
                raise RecordError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise RecordError(f"{path}:{number}: not a number: {line.strip()}")
    if not header or header[0] != scale:
        raise RecordError(f"{path}: no header with a {scale} column")
    if len(rows) < min_rows:
        raise RecordError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: values that are not finite")
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise RecordError(f"{path}: {scale} goes backwards")
    # ngspice prints 8 digits, so two time points close together can print alike; keep the first
    data = data[np.concatenate([[True], step > 0])]
    record = {name: data[:, index] for index, name in enumerate(header)}
    missing = [name for name in required if name not in record]
    if missing:
        raise RecordError(f"{path}: missing columns {', '.join(missing)}")
    return record


def report(label, compute, errors):
    """Print the figures that compute returns as name = value, or the error; gives the exit code."""
    try:
        result = compute()
    except errors as error:
        print(f"{label} failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
