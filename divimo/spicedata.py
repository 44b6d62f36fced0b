import math
import os
import re

import numpy as np

from .errors import MeasurementError

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def read_table(path, names, rows=None):
    """Read a table written by ngspice wrdata with wr_singlescale and wr_vecnames.

    Returns a dict from each requested name (as given) to a float array.
    Names are matched without regard to case.
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path, encoding="ascii", errors="replace") as handle:
        text = handle.read()

    # ngspice ends every row with a newline, so a missing one means the write was cut short
    if text.strip() and not text.endswith("\n"):
        raise MeasurementError(f"{path}: last line has no newline, file is truncated")
    lines = text.splitlines()

    # drop trailing blank lines
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    header = lines[0].lower().split()
    if not header:
        raise MeasurementError(f"{path}: blank header line")
    columns = {}
    for name in names:
        key = name.lower()
        count = header.count(key)
        if count == 0:
            raise MeasurementError(f"{path}: vector {name} not in header {' '.join(header)}")
        if count > 1:
            raise MeasurementError(f"{path}: vector {name} appears {count} times in header")
        columns[name] = header.index(key)

    # every token is checked, requested or not
    table = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(header):
            raise MeasurementError(
                f"{path}:{number}: {len(tokens)} values, header has {len(header)}")
        row = []
        for token in tokens:
            if not NUMBER.fullmatch(token):
                if token.lower().lstrip("+-") in ("nan", "inf", "infinity"):
                    raise MeasurementError(f"{path}:{number}: value {token} is not finite")
                raise MeasurementError(f"{path}:{number}: non-numeric token {token!r}")
            value = float(token)
            if not math.isfinite(value):
                raise MeasurementError(f"{path}:{number}: value {token} overflows")
            row.append(value)
        table.append(row)

    if not table:
        raise MeasurementError(f"{path}: header but no data rows")
    if rows is not None and len(table) != rows:
        raise MeasurementError(f"{path}: {len(table)} rows, expected {rows}")

    data = np.array(table, dtype=float)
    return {name: data[:, index].copy() for name, index in columns.items()}


def frequency_sweep(frequency, values, least, kind=float):
    """frequency and values as arrays, once they are equal 1-D arrays of least points or more, every
    value finite and the frequency rising strictly."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=kind)
    if frequency.ndim != 1 or frequency.shape != values.shape or frequency.size < least:
        raise MeasurementError(f"frequency and values must be equal 1-D arrays of {least} points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise MeasurementError("frequency or values hold NaN or infinity")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency does not rise strictly")
    return frequency, values
