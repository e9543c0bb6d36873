# ------------------------------------------------------------------------------
# test_bbm.py   Break-before-make intervals
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from measure import bbm, wrdata
from measure.wrdata import MeasureError

VDDL, VDDH, BIAS = 1.2, 3.3, 1.5


def ramp(time, crossing, rising, width=2e-9):
    """A gate ramp of the given width that crosses the bias at the given time."""
    start = crossing - width * (BIAS / VDDH if rising else 1 - BIAS / VDDH)
    share = np.clip((time - start) / width, 0, 1)
    return VDDH * (share if rising else 1 - share)


def table(table_file, first_off=1e-9, first_on=8e-9, second_off=2e-9, second_on=4e-9):
    """TX until 100 ns, RX until 200 ns, TX after; times are the gates' bias crossings after each edge."""
    time = np.arange(0, 300e-9, 10e-12)
    g_ts = np.where(time < 150e-9, ramp(time, 100e-9 + first_off, False), ramp(time, 200e-9 + second_on, True))
    g_rs = np.where(time < 150e-9, ramp(time, 100e-9 + first_on, True), ramp(time, 200e-9 + second_off, False))
    columns = {
        "time": time,
        "mode1": np.where((time >= 100e-9) & (time < 200e-9), VDDL, 0.0),
        "mode0": np.where((time < 100e-9) | (time >= 200e-9), VDDL, 0.0),
        "rst_n": np.full_like(time, VDDL),
        "g_ts": g_ts,
        "g_rs": g_rs,
        "anti": np.full_like(time, BIAS),
    }
    return wrdata.read(table_file("bbm.txt", columns))


def test_edges_are_on_minus_off(table_file):
    found = bbm.edges(table(table_file, first_off=1e-9, first_on=8e-9, second_off=2e-9, second_on=4e-9))
    assert [state for _, state, _ in found] == ["tx", "rx"]
    assert found[0][2] == pytest.approx(7e-9, abs=0.05e-9)
    assert found[1][2] == pytest.approx(2e-9, abs=0.05e-9)


def test_overlap_is_negative(table_file):
    found = bbm.edges(table(table_file, first_off=6e-9, first_on=3e-9))
    assert found[0][2] == pytest.approx(-3e-9, abs=0.05e-9)


def test_no_tx_rx_edge_fails(table_file):
    time = np.arange(0, 100e-9, 10e-12)
    columns = {name: np.zeros_like(time) for name in ("mode1", "g_ts", "g_rs", "anti")}
    columns |= {"time": time, "mode0": np.where(time > 50e-9, VDDL, 0.0), "rst_n": np.full_like(time, VDDL)}
    with pytest.raises(MeasureError):
        bbm.edges(wrdata.read(table_file("iso.txt", columns)))


def test_gate_that_never_falls_is_a_missed_edge(table_file):
    data = table(table_file)
    data["g_ts"] = np.full_like(data["time"], VDDH)
    assert bbm.edges(data)[0][2] is None


def test_stuck_gate_counts_missed_edges(table_file):
    data = table(table_file)
    data["g_rs"] = np.zeros_like(data["time"])
    found = bbm.edges(data)
    assert [interval is None for *_, interval in found] == [True, True]


def test_one_stuck_edge_keeps_the_other(table_file):
    data = table(table_file, second_off=2e-9, second_on=4e-9)
    time = data["time"]
    data["g_ts"] = np.where(time < 200e-9, VDDH, data["g_ts"])
    found = bbm.edges(data)
    assert found[0][2] is None
    assert found[1][2] == pytest.approx(2e-9, abs=0.05e-9)
