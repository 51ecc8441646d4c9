"""Reading the tables that ngspice's wrdata writes."""

import numpy as np

from .waveform import MeasureError


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    The first column is the scale. Every name asked for must head a column, and
    every row must hold a number in every column.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path} holds no table")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path} has a row of the wrong length")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} holds a value that is not a number") from error
    columns = {}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path} has no column {name}")
        columns[name] = table[:, header.index(name)]
    return table[:, 0], columns


def check_operating_point(log_text):
    """Raise unless ngspice found the operating point by Newton or gmin and source stepping.

    When all of these fail, ngspice quietly takes the end of a short transient
    as the operating point, which can leave a latch or a loop in a state that
    no powered-up circuit reaches.
    """
    if not log_text or "Circuit:" not in log_text:
        raise MeasureError("no ngspice log to check")
    if "Transient op started" in log_text or "Transient op failed" in log_text:
        raise MeasureError("the operating point needed the transient fallback")
