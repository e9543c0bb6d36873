# ------------------------------------------------------------------------------
# test_switching.py   Settling, state errors and bias kick
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from measure import switching, wrdata
from measure.wrdata import MeasureError

STEP = 4e-12
VDDL = 1.2


def settle(time, edge, initial, final, tau):
    return np.where(time < edge, initial, final + (initial - final) * np.exp(-np.clip(time - edge, 0, None) / tau))


def run(table_file, tau_first=8e-9, tau_second=14e-9, tx_loss_db=1.0, isolation_db=30.0, kick=0.1):
    """ISO until 100 ns, TX until 300 ns, RX until 500 ns."""
    time = np.arange(0, 500e-9, STEP)
    on, off, leak = 10 ** (-tx_loss_db / 20), 0.05, 10 ** (-isolation_db / 20)
    tx_ant = settle(time, 100e-9, off, on, tau_first) * (time < 300e-9) + settle(time, 300e-9, on, off, tau_second) * (time >= 300e-9)
    ant_rx = settle(time, 300e-9, off, 0.85, tau_second)
    tone_tx, tone_ant = np.sin(2 * np.pi * 5.8e9 * time), np.sin(2 * np.pi * 5.6e9 * time)
    bias = 1.5 + kick * (np.exp(-np.clip(time - 100e-9, 0, None) / 20e-9) * (time >= 100e-9))
    return wrdata.read(table_file("switching.txt", {
        "time": time,
        "mode1": np.where(time >= 300e-9, VDDL, 0.0),
        "mode0": np.where((time >= 100e-9) & (time < 300e-9), VDDL, 0.0),
        "rst_n": np.full_like(time, VDDL),
        "src_tx": tone_tx,
        "src_ant": tone_ant,
        "ant": 0.5 * tx_ant * tone_tx + 0.5 * tone_ant,
        "rx": 0.5 * ant_rx * tone_ant + 0.5 * leak * tone_tx,
        "anti": bias,
    }))


def test_settle_time_of_an_exponential(table_file):
    results = switching.measure(run(table_file, tau_first=8e-9, tau_second=8e-9))
    assert results["settle_s"] == pytest.approx(8e-9 * np.log(10), abs=1.5e-9)


def test_worst_settle_either_order(table_file):
    first = switching.measure(run(table_file, tau_first=5e-9, tau_second=14e-9))["settle_s"]
    second = switching.measure(run(table_file, tau_first=14e-9, tau_second=5e-9))["settle_s"]
    assert first == pytest.approx(14e-9 * np.log(10), abs=1.5e-9)
    assert second == pytest.approx(14e-9 * np.log(10), abs=1.5e-9)


def test_clean_run_has_no_errors_and_right_losses(table_file):
    results = switching.measure(run(table_file, tx_loss_db=1.0))
    assert results["errors"] == []
    states = {part.state: loss for part, loss in results["states"]}
    assert states["tx"]["tx_ant"] == pytest.approx(1.0, abs=0.05)
    assert states["rx"]["ant_rx"] == pytest.approx(-20 * np.log10(0.85), abs=0.05)
    assert states["tx"]["tx_rx"] == pytest.approx(30.0, abs=0.2)


def test_high_loss_is_one_error(table_file):
    assert len(switching.measure(run(table_file, tx_loss_db=2.5))["errors"]) == 1


def test_poor_isolation_counts_in_every_state(table_file):
    assert len(switching.measure(run(table_file, isolation_db=18.0))["errors"]) == 3


def test_bias_kick(table_file):
    assert switching.measure(run(table_file, kick=0.1))["kick_v"] == pytest.approx(0.1, rel=0.15)


def test_flat_controls_fail(table_file):
    time = np.arange(0, 100e-9, STEP)
    table = wrdata.read(table_file("flat.txt", {name: np.zeros_like(time) for name in ("time", "mode1", "mode0", "rst_n")}))
    with pytest.raises(MeasureError):
        switching.measure(table)


# ==============================================================================
# Bias drift
# ==============================================================================
def holds(table_file, levels):
    """ISO, TX, RX, TX, ISO, 100 ns each, with vb stepping to the given level at each hold's start."""
    time = np.arange(0, 500e-9, STEP)
    index = np.minimum((time // 100e-9).astype(int), 4)
    state = np.array(["iso", "tx", "rx", "tx", "iso"])[index]
    ripple = 0.003 * np.sin(2 * np.pi * 5.8e9 * time)
    return wrdata.read(table_file("drift.txt", {
        "time": time,
        "mode1": np.where(state == "rx", VDDL, 0.0),
        "mode0": np.where(state == "tx", VDDL, 0.0),
        "rst_n": np.full_like(time, VDDL),
        "vb": np.asarray(levels)[index] + ripple,
    }))


def test_drift_between_holds_of_one_state(table_file):
    table = holds(table_file, [1.386, 1.390, 1.395, 1.3935, 1.386])
    assert switching.bias_drift(table, states=("tx",)) == pytest.approx(0.0035, abs=1e-5)
    assert switching.bias_drift(table, states=("isolate",)) == pytest.approx(0.0, abs=1e-5)


def test_drift_takes_worst_state_either_order(table_file):
    first = switching.bias_drift(holds(table_file, [1.386, 1.390, 1.395, 1.3935, 1.392]))
    second = switching.bias_drift(holds(table_file, [1.386, 1.390, 1.395, 1.399, 1.388]))
    assert first == pytest.approx(0.006, abs=1e-5)
    assert second == pytest.approx(0.009, abs=1e-5)


def test_drift_keeps_its_sign(table_file):
    assert switching.bias_drift(holds(table_file, [1.386, 1.395, 1.390, 1.3865, 1.386])) == pytest.approx(-0.0085, abs=1e-5)


def test_drift_needs_a_repeated_state(table_file):
    with pytest.raises(MeasureError):
        switching.bias_drift(holds(table_file, [1.386, 1.390, 1.395, 1.3935, 1.386]), states=("rx",))


def test_drift_needs_vb(table_file):
    table = holds(table_file, [1.386, 1.390, 1.395, 1.3935, 1.386])
    del table["vb"]
    with pytest.raises(MeasureError):
        switching.bias_drift(table)
