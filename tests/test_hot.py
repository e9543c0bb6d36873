# ------------------------------------------------------------------------------
# test_hot.py   Device stress
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from measure import hot, wrdata
from measure.wrdata import MeasureError


def nodes(swing_txi=1.2, swing_rxi=0.2):
    time = np.arange(0, 10e-9, 5e-12)
    tone = np.sin(2 * np.pi * 5.8e9 * time)
    return {
        "time": time, "g_ts": np.zeros_like(time), "g_tsh": np.full_like(time, 3.3),
        "g_rs": np.zeros_like(time), "g_rsh": np.full_like(time, 3.3),
        "txi": 1.5 + swing_txi * tone, "anti": 1.5 + 0.1 * tone, "rxi": 1.5 + swing_rxi * tone,
        "tss": np.full_like(time, 1.5), "rss": np.full_like(time, 1.5),
    }


def test_stress_of_each_device():
    found = hot.stress(nodes(swing_txi=1.2, swing_rxi=0.2))
    assert found["m_ts"] == pytest.approx(2.7, abs=0.01)
    assert found["m_tsh"] == pytest.approx(3.3 - 0.3, abs=0.01)
    assert found["m_rsh"] == pytest.approx(3.3 - 1.3, abs=0.01)


def test_worst_device_either_way():
    first = hot.stress(nodes(swing_txi=1.2, swing_rxi=0.2))
    second = hot.stress(nodes(swing_txi=0.2, swing_rxi=1.2))
    assert max(first.values()) == pytest.approx(max(second.values()), abs=0.01)
    assert max(first, key=first.get) == "m_tsh" and max(second, key=second.get) == "m_rsh"


def test_missing_node_fails():
    data = nodes()
    del data["rss"]
    with pytest.raises(MeasureError):
        hot.stress({key: value for key, value in data.items()})


def drivers(data, overshoot=0.0, undershoot=0.0):
    time = data["time"]
    data = dict(data)
    data["vddh"] = np.full_like(time, 3.3)
    data["dts"] = np.where(time > 5e-9, 3.3 + overshoot, 0.0)
    data["dtsh"] = np.where(time > 5e-9, 0.0 - undershoot, 3.3)
    data["drs"] = np.zeros_like(time)
    data["drsh"] = np.full_like(time, 3.3)
    return data


def test_oxide_is_the_supply_when_outputs_stay_inside():
    data = drivers(nodes())
    assert hot.oxide(data, 2.0) == pytest.approx(3.3, abs=1e-6)


def test_oxide_takes_the_switch_when_it_is_larger():
    data = drivers(nodes())
    assert hot.oxide(data, 3.5) == pytest.approx(3.5, abs=1e-6)


def test_oxide_sees_an_output_past_either_rail():
    above = hot.oxide(drivers(nodes(), overshoot=0.4), 2.0)
    below = hot.oxide(drivers(nodes(), undershoot=0.2), 2.0)
    assert above == pytest.approx(3.7, abs=1e-6)
    assert below == pytest.approx(3.5, abs=1e-6)


def test_oxide_without_supply_fails():
    data = drivers(nodes())
    del data["vddh"]
    with pytest.raises(MeasureError):
        hot.oxide(data, 2.0)


# ==============================================================================
# Junctions against their own well
# ==============================================================================
def well_table(ts_well=(0.0, 0.3), rs_well=(1.0, 0.2)):
    """txi swings 1.2 V, anti 0.1 V and rxi 0.2 V about 1.5 V; each well is a level plus a share of the tone."""
    data = nodes(swing_txi=1.2, swing_rxi=0.2)
    tone = np.sin(2 * np.pi * 5.8e9 * data["time"])
    data["w_ts"] = ts_well[0] + ts_well[1] * tone
    data["w_tsh"] = -0.9 + 0.05 * tone
    data["w_rs"] = rs_well[0] + rs_well[1] * tone
    data["w_rsh"] = 0.2 * tone
    for device, (well, ring) in hot.WELLS.items():
        data[ring] = 3.3 + 0.5 * data[well]
    return data


def test_junction_against_its_own_well():
    # anti over the RX series well reaches 0.4 V, below txi over its well, though txi falls lowest.
    data = well_table()
    found = hot.junctions(data)
    assert np.min(data["txi"]) < np.min(data["anti"])
    assert found["m_ts"] == pytest.approx(0.6, abs=0.01)
    assert found["m_tsh"] == pytest.approx(1.25, abs=0.01)
    assert found["m_rs"] == pytest.approx(0.4, abs=0.01)
    assert found["m_rsh"] == pytest.approx(1.3, abs=0.01)
    assert min(found, key=found.get) == "m_rs"


def test_lowest_junction_either_order():
    first = hot.junctions(well_table(ts_well=(0.0, 0.3), rs_well=(1.0, 0.2)))
    second = hot.junctions(well_table(ts_well=(0.5, 0.3), rs_well=(0.6, 0.2)))
    assert min(first, key=first.get) == "m_rs" and min(first.values()) == pytest.approx(0.4, abs=0.01)
    assert min(second, key=second.get) == "m_ts" and min(second.values()) == pytest.approx(0.1, abs=0.01)


def test_missing_well_fails():
    data = well_table()
    del data["w_rsh"]
    with pytest.raises(MeasureError):
        hot.junctions(data)


def test_well_tied_to_vss_fails():
    data = well_table()
    data["w_ts"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        hot.junctions(data)


def test_well_diodes_reverse_voltage():
    # ring = 3.3 + 0.5 * well, so the well to ring diode holds 3.3 - 0.5 * well
    found = hot.well_diodes(well_table())
    assert found["m_ts"][0] == pytest.approx(3.3 - 0.15, abs=0.01)
    assert found["m_ts"][1] == pytest.approx(3.3 - 0.15, abs=0.01)
    assert found["m_tsh"][0] == pytest.approx(3.3 + 0.45 - 0.025, abs=0.01)
    assert found["m_tsh"][1] == pytest.approx(3.3 - 0.45 - 0.025, abs=0.01)
    assert found["m_rs"][0] == pytest.approx(3.3 - 0.5 - 0.1, abs=0.01)
    assert found["m_rs"][1] == pytest.approx(3.3 + 0.5 - 0.1, abs=0.01)


def test_missing_ring_fails():
    data = well_table()
    del data["n_tsh"]
    with pytest.raises(MeasureError):
        hot.well_diodes(data)


def test_wells_tied_to_vss_pass_when_allowed():
    data = well_table()
    for well, _ in hot.WELLS.values():
        data[well] = np.zeros_like(data["time"])
    found = hot.junctions(data, floating=False)
    assert found["m_ts"] == pytest.approx(0.3, abs=0.01)
    assert found["m_rs"] == pytest.approx(1.3, abs=0.01)


def test_drain_source_counts_where_it_is_largest():
    # Gates that follow part of the swing, so that drain-source is the largest
    data = nodes(swing_txi=2.4, swing_rxi=0.2)
    data["g_tsh"] = 1.5 + 0.5 * (data["txi"] - 1.5)
    data["g_ts"] = 1.5 + 0.9 * (data["txi"] - 1.5)
    found = hot.stress(data)
    assert found["m_tsh"] == pytest.approx(2.4, abs=0.01)
    assert found["m_ts"] == pytest.approx(2.4 - 0.1, abs=0.01)
