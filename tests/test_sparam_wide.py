# ------------------------------------------------------------------------------
# test_sparam_wide.py   Wide-band tables and the spiral's Q
# ------------------------------------------------------------------------------
import csv

import numpy as np
import pytest
from conftest import write_table

from measure import sparam, sparam_wide, wrdata
from measure.wrdata import MeasureError

FREQUENCY = np.linspace(1e9, 12e9, 111)


def from_db(value):
    return 10 ** (-value / 20)


def state(tmp_path, name, tx_ant_db=1.5, tx_rx_db=30.0, ant_return_db=15.0, frequency=FREQUENCY):
    s = {f"S_{i}_{j}": np.full(len(frequency), 0.01 + 0j) for i in (1, 2, 3) for j in (1, 2, 3)}
    s["S_2_1"] = s["S_1_2"] = np.full(len(frequency), from_db(tx_ant_db) * np.exp(-1j * 0.4))
    s["S_3_1"] = s["S_1_3"] = np.full(len(frequency), from_db(tx_rx_db) + 0j)
    s["S_2_2"] = np.full(len(frequency), from_db(ant_return_db) + 0j)
    return sparam.network(wrdata.read(write_table(tmp_path / name, {"frequency": frequency, **s})))


def three(tmp_path, **rx):
    return {"tx": state(tmp_path, "tx.txt", tx_ant_db=1.5, tx_rx_db=30.0),
            "rx": state(tmp_path, "rx.txt", tx_ant_db=25.0, tx_rx_db=35.0, **rx),
            "iso": state(tmp_path, "iso.txt", tx_ant_db=28.0, tx_rx_db=50.0, ant_return_db=2.0)}


# ==============================================================================
# Tables
# ==============================================================================
def test_rows_known_losses(tmp_path):
    rows = sparam_wide.rows(three(tmp_path))
    assert len(rows) == 3 * len(FREQUENCY)
    first = {row["state"]: row for row in rows if row["frequency_ghz"] == pytest.approx(1.0)}
    assert first["tx"]["tx_ant_db"] == pytest.approx(1.5, abs=1e-6)
    assert first["tx"]["tx_rx_db"] == pytest.approx(30.0, abs=1e-6)
    assert first["rx"]["tx_ant_db"] == pytest.approx(25.0, abs=1e-6)
    assert first["iso"]["rl_ant_db"] == pytest.approx(2.0, abs=1e-6)
    assert rows[-1]["frequency_ghz"] == pytest.approx(12.0)


def test_rows_keep_direction(tmp_path):
    # TX to ANT is S21 and ANT to RX is S32; a swapped index reads 40 dB here.
    nets = three(tmp_path)
    for net in nets.values():
        net.s[:, sparam.RX, sparam.ANT] = from_db(2.5)
        net.s[:, sparam.ANT, sparam.RX] = from_db(40.0)
    row = sparam_wide.rows(nets)[0]
    assert row["ant_rx_db"] == pytest.approx(2.5, abs=1e-6)


def test_rows_other_frequencies_fail(tmp_path):
    nets = three(tmp_path)
    nets["iso"] = state(tmp_path, "iso2.txt", frequency=np.linspace(1e9, 7e9, 111))
    with pytest.raises(MeasureError):
        sparam_wide.rows(nets)


def test_rows_missing_state_fails(tmp_path):
    nets = three(tmp_path)
    del nets["iso"]
    with pytest.raises(MeasureError):
        sparam_wide.rows(nets)


def test_csv_round_trip(tmp_path):
    path = tmp_path / "wide.csv"
    sparam_wide.write_csv(path, sparam_wide.rows(three(tmp_path)))
    with open(path) as stream:
        rows = list(csv.DictReader(stream))
    assert tuple(rows[0]) == sparam_wide.COLUMNS
    assert float(rows[0]["tx_ant_db"]) == pytest.approx(1.5, abs=1e-4)


def test_summary_worst_return_loss_either_state(tmp_path):
    for worse in ("tx", "rx"):
        nets = three(tmp_path)
        nets[worse] = state(tmp_path, f"{worse}_worse.txt", ant_return_db=11.0)
        assert sparam_wide.summary(nets, 20.0)["rl_ant_db"] == pytest.approx(11.0, abs=1e-6)


# ==============================================================================
# Spiral Q
# ==============================================================================
def spiral(tmp_path, impedance, frequency=5.8e9):
    return wrdata.read(write_table(tmp_path / "spiral.txt", {"frequency": np.array([frequency]),
                                                             "v(lq)": np.array([impedance])}))


def test_spiral_q_known_answer(tmp_path):
    assert sparam_wide.spiral_q(spiral(tmp_path, 1.0 + 20.0j)) == pytest.approx(20.0)
    assert sparam_wide.spiral_q(spiral(tmp_path, 2.0 + 20.0j)) == pytest.approx(10.0)


def test_spiral_q_swapped_parts_read_low(tmp_path):
    assert sparam_wide.spiral_q(spiral(tmp_path, 20.0 + 1.0j)) == pytest.approx(0.05)


@pytest.mark.parametrize("impedance", [1.0 - 20.0j, -1.0 + 20.0j], ids=["capacitive", "negative"])
def test_spiral_not_inductive_and_lossy_fails(tmp_path, impedance):
    with pytest.raises(MeasureError):
        sparam_wide.spiral_q(spiral(tmp_path, impedance))


def test_spiral_other_frequency_fails(tmp_path):
    with pytest.raises(MeasureError):
        sparam_wide.spiral_q(spiral(tmp_path, 1.0 + 20.0j, frequency=2.4e9))


def test_spiral_garbled_table_fails(tmp_path):
    path = tmp_path / "spiral.txt"
    path.write_text("frequency v(lq) v(lq)\n5.8e9 1.0\n")
    with pytest.raises(MeasureError):
        sparam_wide.spiral_q(wrdata.read(path))
