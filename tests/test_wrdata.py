# ------------------------------------------------------------------------------
# test_wrdata.py   Reading ngspice tables
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from measure import wrdata


def test_real_and_complex_columns(table_file):
    path = table_file("a.txt", {"frequency": [1e9, 2e9], "S_2_1": np.array([0.5 + 0.25j, -0.1j]), "x": [3.0, 4.0]})
    table = wrdata.read(path)
    assert table["s_2_1"][0] == pytest.approx(0.5 + 0.25j)
    assert table["s_2_1"][1] == pytest.approx(-0.1j)
    assert list(table["x"]) == [3.0, 4.0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(wrdata.MeasureError):
        wrdata.read(tmp_path / "none.txt")


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time v(a)\n0 1\n1e-9 nonsense\n")
    with pytest.raises(wrdata.MeasureError):
        wrdata.read(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time v(a)\n0 1\n1e-9\n")
    with pytest.raises(wrdata.MeasureError):
        wrdata.read(path)


def test_missing_column_fails(table_file):
    table = wrdata.read(table_file("a.txt", {"time": [0, 1], "ant": [0, 1]}))
    with pytest.raises(wrdata.MeasureError):
        wrdata.column(table, "rx")


def test_emit_refuses_nan(capsys):
    with pytest.raises(wrdata.MeasureError):
        wrdata.emit("x", float("nan"))
    wrdata.emit("settle_ns", 12.345678)
    assert capsys.readouterr().out == "settle_ns = 12.35\n"
