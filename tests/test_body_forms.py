# ------------------------------------------------------------------------------
# test_body_forms.py   Spiral choice and tone figures of the body forms
# ------------------------------------------------------------------------------
import csv

import numpy as np
import pytest
from conftest import write_table

from measure import body_forms
from measure.wrdata import MeasureError

FREQUENCY = np.linspace(5e9, 6e9, 21)
TONE = 5.8e9


def from_db(value):
    return 10 ** (-value / 20)


def spiral_table(folder, dout_um, loss_db, isolation_db, return_db):
    s = {f"S_{i}_{j}": np.full(len(FREQUENCY), 0.01 + 0j) for i in (1, 2, 3) for j in (1, 2, 3)}
    s["S_2_1"] = s["S_1_2"] = np.full(len(FREQUENCY), from_db(loss_db) * np.exp(-0.4j))
    s["S_3_1"] = s["S_1_3"] = np.full(len(FREQUENCY), from_db(isolation_db) + 0j)
    s["S_2_2"] = np.full(len(FREQUENCY), from_db(return_db) + 0j)
    return write_table(folder / f"sp_dout_{dout_um}.txt", {"frequency": FREQUENCY, **s})


def tone_table(path, form=3, dout_um=180, available_dbm=17.0, loss_db=1.5, txi_low=-0.3, well_low=0.0):
    """A tone run sampled unevenly, with txi's lowest point at 20 ns and every
    well self-biased 20 mV below VSS."""
    steps = np.random.default_rng(1).uniform(4e-12, 6e-12, 6000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    phase = 2 * np.pi * TONE * time
    drive = np.sqrt(8 * 50 * 1e-3 * 10 ** (available_dbm / 10))
    dip = np.exp(-((time - 20e-9) / 0.1e-9) ** 2)
    flat = np.zeros_like(time)
    columns = {
        "time": time, "form": flat + form, "dout_um": flat + dout_um,
        "source": drive * np.sin(phase) + 0.2,
        "ant": drive / 2 * from_db(loss_db) * np.sin(phase - 1.1) - 0.05,
        "txi": 1.26 + (txi_low - 1.26) * dip, "anti": flat + 1.26, "rxi": flat + 1.26,
        "tss": flat + 1.26, "rss": flat + 1.26,
    }
    for device, (well, ring) in body_forms.hot.WELLS.items():
        columns[well] = flat - 0.02 + (well_low * dip if device == "m_ts" else 0.0)
        columns[ring] = flat + 3.0
    return write_table(path, columns)


def sweep(folder):
    for dout_um, loss_db, return_db in ((160, 1.60, 14.0), (170, 1.40, 9.0), (180, 1.45, 19.0), (190, 1.50, 21.0)):
        spiral_table(folder, dout_um, loss_db, 27.0, return_db)


# ==============================================================================
# Spiral sweep
# ==============================================================================
def test_spiral_points_read_every_table(tmp_path):
    sweep(tmp_path)
    (tmp_path / "sp_dout_notes.txt").write_text("not a table\n")
    points = body_forms.spiral_points(tmp_path)
    assert [point["dout_um"] for point in points] == [160, 170, 180, 190]
    assert points[2]["il_tx_ant_db"] == pytest.approx(1.45, abs=1e-6)
    assert points[2]["iso_tx_rx_db"] == pytest.approx(27.0, abs=1e-6)
    assert points[2]["rl_ant_db"] == pytest.approx(19.0, abs=1e-6)


def test_best_spiral_skips_poor_return_loss(tmp_path):
    sweep(tmp_path)
    assert body_forms.best_point(body_forms.spiral_points(tmp_path))["dout_um"] == 180


def test_best_spiral_at_sweep_end_fails():
    points = [{"dout_um": size, "il_tx_ant_db": loss, "rl_ant_db": 15.0}
              for size, loss in ((150, 1.9), (160, 1.8), (170, 1.7))]
    with pytest.raises(MeasureError, match="end of the sweep"):
        body_forms.best_point(points)


def test_no_spiral_with_return_loss_fails():
    points = [{"dout_um": size, "il_tx_ant_db": 1.5, "rl_ant_db": 8.0} for size in (150, 160, 170)]
    with pytest.raises(MeasureError, match="return loss"):
        body_forms.best_point(points)


def test_sweep_without_tables_fails(tmp_path):
    spiral_table(tmp_path, 150, 1.5, 27.0, 15.0)
    with pytest.raises(MeasureError):
        body_forms.spiral_points(tmp_path)


# ==============================================================================
# Tone runs
# ==============================================================================
def test_tone_loss_and_available_power(tmp_path):
    from measure import wrdata
    table = wrdata.read(tone_table(tmp_path / "tone.txt", available_dbm=17.0, loss_db=1.5))
    assert body_forms.tone_loss_db(table) == pytest.approx(1.5, abs=1e-3)
    assert body_forms.available_dbm(table) == pytest.approx(17.0, abs=1e-3)


def test_junction_taken_against_own_well(tmp_path):
    from measure import wrdata
    table = wrdata.read(tone_table(tmp_path / "tone.txt", txi_low=-0.7, well_low=-0.5))
    found = body_forms.hot.junctions(table)
    assert found["m_ts"] == pytest.approx(-0.18, abs=1e-3)
    assert found["m_tsh"] == pytest.approx(-0.68, abs=1e-3)
    assert found["m_rsh"] == pytest.approx(1.28, abs=1e-6)


def test_bench_writes_sweep_and_tone_figures(tmp_path, monkeypatch, capsys):
    sweep(tmp_path)
    tone_table(tmp_path / body_forms.SMALL, available_dbm=0.0, loss_db=1.45)
    tone_table(tmp_path / body_forms.LARGE, available_dbm=17.0, loss_db=1.95, txi_low=-0.4)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    body_forms.main()
    with open(tmp_path / "body_forms.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert [row["best"] for row in rows] == ["0", "0", "1", "0"]
    best = rows[2]
    assert best["form_name"] == "wells_ring_rhigh"
    assert float(best["compression_db"]) == pytest.approx(0.5, abs=1e-3)
    assert float(best["lowest_junction_v"]) == pytest.approx(-0.38, abs=1e-3)
    assert float(best["least_well_reverse_v"]) == pytest.approx(3.02, abs=1e-6)
    assert rows[0]["compression_db"] == ""
    assert "best_dout_um = 180" in capsys.readouterr().out


@pytest.mark.parametrize("tones, message", [
    ({"dout_um": 190}, "190 um spiral"),
    ({"form": 7}, "form 7"),
])
def test_tones_of_another_run_fail(tmp_path, monkeypatch, tones, message):
    sweep(tmp_path)
    tone_table(tmp_path / body_forms.SMALL, **tones)
    tone_table(tmp_path / body_forms.LARGE, **tones)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match=message):
        body_forms.main()


def test_missing_tone_run_fails(tmp_path, monkeypatch):
    sweep(tmp_path)
    tone_table(tmp_path / body_forms.SMALL)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="no such table"):
        body_forms.main()
