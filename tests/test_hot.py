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
