# ------------------------------------------------------------------------------
# test_sparam.py   Figures from three-port S-parameters
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from measure import sparam, wrdata
from measure.wrdata import MeasureError

FREQUENCY = np.linspace(1e9, 7e9, 121)


def from_db(value):
    return 10 ** (-value / 20)


def state(tmp_path, name, through_db=1.5, isolation_db=25.0, return_db=15.0, dip=None):
    """A table with S21 = ANT from TX, S31 = RX from TX, S22 = ANT's reflection."""
    s = {f"S_{i}_{j}": np.full(len(FREQUENCY), 0.01 + 0j) for i in (1, 2, 3) for j in (1, 2, 3)}
    s["S_2_1"] = s["S_1_2"] = np.full(len(FREQUENCY), from_db(through_db) * np.exp(-1j * 0.3))
    s["S_3_1"] = s["S_1_3"] = np.full(len(FREQUENCY), from_db(isolation_db) + 0j)
    s["S_3_2"] = s["S_2_3"] = np.full(len(FREQUENCY), from_db(through_db) + 0j)
    reflection = np.full(len(FREQUENCY), from_db(return_db) + 0j)
    if dip is not None:
        reflection[np.argmin(abs(FREQUENCY - dip[0]))] = from_db(dip[1])
    s["S_2_2"] = reflection
    from conftest import write_table
    return sparam.network(wrdata.read(write_table(tmp_path / name, {"frequency": FREQUENCY, **s})))


def test_known_loss_and_isolation(tmp_path):
    tx = state(tmp_path, "tx.txt", through_db=1.5, isolation_db=25.0)
    figures = sparam.figures(tx, state(tmp_path, "rx.txt"), state(tmp_path, "iso.txt"))
    assert figures["il_tx_ant_db"] == pytest.approx(1.5, abs=1e-6)
    assert figures["iso_tx_rx_db"] == pytest.approx(25.0, abs=1e-6)
    assert figures["iso_2g4_db"] == pytest.approx(25.0, abs=1e-6)


def test_worst_return_loss_either_order(tmp_path):
    worse = state(tmp_path, "a.txt", return_db=15.0, dip=(5.5e9, 11.0))
    better = state(tmp_path, "b.txt", return_db=13.0)
    iso = state(tmp_path, "c.txt")
    assert sparam.figures(worse, better, iso)["rl_ant_db"] == pytest.approx(11.0, abs=1e-6)
    assert sparam.figures(better, worse, iso)["rl_ant_db"] == pytest.approx(11.0, abs=1e-6)


def test_dip_outside_band_ignored(tmp_path):
    net = state(tmp_path, "a.txt", return_db=15.0, dip=(3e9, 5.0))
    assert sparam.worst_return_loss_db(net, sparam.ANT, 5e9, 6e9) == pytest.approx(15.0, abs=1e-6)


def test_missing_column_fails(tmp_path):
    from conftest import write_table
    path = write_table(tmp_path / "x.txt", {"frequency": FREQUENCY, "S_1_1": FREQUENCY * 0j})
    with pytest.raises(MeasureError):
        sparam.network(wrdata.read(path))


def test_falling_frequencies_fail(tmp_path):
    from conftest import write_table
    columns = {f"S_{i}_{j}": np.zeros(3, complex) for i in (1, 2, 3) for j in (1, 2, 3)}
    path = write_table(tmp_path / "x.txt", {"frequency": [3e9, 2e9, 1e9], **columns})
    with pytest.raises(MeasureError):
        sparam.network(wrdata.read(path))


def test_core_figures_take_tx_state_loss_and_ant_dip(tmp_path):
    from measure import core_il
    net = state(tmp_path, "core.txt", through_db=1.7, return_db=18.0, dip=(5.3e9, 12.5))
    figures = core_il.figures(net)
    assert figures["il_tx_ant_db"] == pytest.approx(1.7, abs=1e-6)
    assert figures["rl_ant_db"] == pytest.approx(12.5, abs=1e-6)


def test_core_figures_need_a_table(tmp_path, monkeypatch):
    from measure import core_il
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        core_il.main()
