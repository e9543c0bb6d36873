# ------------------------------------------------------------------------------
# wrdata.py   Reader for ngspice wrdata tables
# ------------------------------------------------------------------------------
"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""

import math
import os
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """An input that can't be measured: missing, garbled or out of range."""


def read(path):
    """Return {name: array} from one wrdata table; a complex vector's two columns are joined."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} column names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")

    table, column = {}, 0
    while column < len(names):
        name = names[column].lower()
        if column + 1 < len(names) and names[column + 1].lower() == name:
            table[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            table[name] = rows[:, column]
            column += 1
    return table


def column(table, name, source="table"):
    """One named column, or a MeasureError naming what is missing."""
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"{source}: no column {name}; has {', '.join(sorted(table))}") from None


def run_folder():
    """The folder of the run being measured, as signoff sets it."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def emit(name, value, digits=4):
    """Print one figure the way signoff reads it."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name}: no finite value")
    print(f"{name} = {value:.{digits}g}")
