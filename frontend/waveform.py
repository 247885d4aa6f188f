"""Reading ngspice wrdata records."""

import math
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    """A waveform record that cannot give a trustworthy figure."""


def numeric_rows(path, rows, width):
    """The rows below a header line as one array: every row of width finite numbers, two rows at
    the least."""
    table = []
    for number, fields in enumerate(rows, start=2):
        if len(fields) != width:
            raise RecordError(f"{path}:{number}: {len(fields)} fields where {width} were written")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: unreadable number") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: value is not finite")
        table.append(values)
    if len(table) < 2:
        raise RecordError(f"{path}: fewer than two samples")
    return np.array(table)


def read_wrdata(path, names, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale (time, or the swept source of a DC run) and one array for each requested
    vector name, in order.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")

    lines = path.read_text().splitlines()
    if not lines:
        raise RecordError(f"{path}: empty record")

    header = lines[0].split()
    if not header or header[0] != scale:
        raise RecordError(f"{path}: the first column is not {scale}")
    missing = [name for name in names if name not in header]
    if missing:
        raise RecordError(f"{path}: no column for {', '.join(missing)}")

    table = numeric_rows(path, (line.split() for line in lines[1:]), len(header))
    axis = table[:, 0]
    if np.any(np.diff(axis) <= 0):
        raise RecordError(f"{path}: {scale} does not rise monotonically")
    columns = [table[:, header.index(name)] for name in names]
    return axis, columns
