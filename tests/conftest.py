# ------------------------------------------------------------------------------
# conftest.py   Shared helpers for the measurement tests
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


def write_table(path, columns):
    """Write columns the way ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in np.column_stack(data)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def table_file(tmp_path):
    return lambda name, columns: write_table(tmp_path / name, columns)
