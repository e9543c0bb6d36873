# ------------------------------------------------------------------------------
# test_abs_max.py   Absolute maximum input power
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from measure import abs_max
from measure.wrdata import MeasureError


def state(amplitude=1.0, gate_tsh=0.0, well_swing=1e-3, points=4000):
    """A TX-like state: txi swings by amplitude around 1.5 V, anti by half of it,
    and the floating wells follow by well_swing."""
    time = np.linspace(0, 20e-9, points)
    tone = np.sin(2 * np.pi * 5.8e9 * time)
    flat = np.full_like(time, 1.5)
    table = {"time": time, "txi": 1.5 + amplitude * tone, "anti": 1.5 + 0.5 * amplitude * tone, "rxi": flat,
             "tss": flat, "rss": flat, "g_ts": 3.0 + 0.75 * amplitude * tone, "g_tsh": np.full_like(time, gate_tsh),
             "g_rs": np.zeros_like(time), "g_rsh": np.full_like(time, 3.3)}
    for well in ("w_ts", "w_tsh", "w_rs", "w_rsh"):
        table[well] = well_swing * amplitude * tone
    return table


def test_gate_drain_crossing_known_answer():
    # M_TSH's gate-drain reaches 1.5 + 1.0 V; 3.0 V needs a swing of 1.5 V, 3.52 dB more.
    found = abs_max.crossings(state(1.0), 14.0)
    name, estimate = abs_max.lowest(found)
    assert name == "m_tsh -gd"
    assert estimate == pytest.approx(14.0 + 20 * np.log10(1.5), abs=0.01)
    assert found["m_tsh -gd"][1] == pytest.approx(2.5 / 3.0, abs=1e-3)


def test_junction_binds_when_the_well_stays_put():
    # txi falls to 1.5 - 1.0 V with the well nearly still; a well swinging with half of it binds later.
    name, estimate = abs_max.lowest(abs_max.crossings(state(1.0, gate_tsh=1.5), 14.0))
    assert name.endswith("txi junction") and estimate == pytest.approx(14.0 + 20 * np.log10(1.95), abs=0.01)
    later = abs_max.crossings(state(1.0, gate_tsh=1.5, well_swing=0.5), 14.0)["m_tsh txi junction"][0]
    assert later == pytest.approx(14.0 + 20 * np.log10(1.95 / 0.5), abs=0.01)


def test_estimate_does_not_depend_on_the_power_of_the_run():
    first = abs_max.lowest(abs_max.crossings(state(1.0), 14.0))[1]
    second = abs_max.lowest(abs_max.crossings(state(10 ** (2 / 20)), 16.0))[1]
    assert first == pytest.approx(second, abs=1e-3)


def test_a_check_already_over_its_limit_gives_minus_infinity():
    found = abs_max.crossings(state(1.0, gate_tsh=-1.6), 14.0)
    assert abs_max.lowest(found)[1] == -np.inf


def test_well_tied_to_vss_fails():
    with pytest.raises(MeasureError, match="never leaves VSS"):
        abs_max.crossings(state(well_swing=0.0), 14.0)


def test_missing_node_fails():
    table = state()
    del table["w_tsh"]
    with pytest.raises(MeasureError):
        abs_max.crossings(table, 14.0)


def test_too_few_samples_fail():
    with pytest.raises(MeasureError):
        abs_max.crossings(state(points=10), 14.0)


class Scripted(abs_max.Bench):
    """A bench whose runs read a straight swing law, with the limit reached at answer dBm."""
    def __init__(self, answers):
        super().__init__(None, None, None)
        self.answers, self.calls = answers, []

    def point(self, state_name, power_dbm):
        self.calls.append((state_name, power_dbm))
        answer = self.answers[state_name]
        ratio = 10 ** ((power_dbm - answer) / 20)
        return {"check": (answer, ratio), "other": (answer + 5.0, ratio / 2)}, 0.0


def test_search_and_confirm():
    bench = Scripted({"tx": 17.4, "rx": 22.7, "iso": 16.0})
    estimate, name, _ = bench.search("tx")
    assert estimate == pytest.approx(17.4) and name == "check" and len(bench.calls) == 2
    assert bench.confirm("rx", 17.4)[0] is None
    assert bench.confirm("iso", 17.4)[0] == pytest.approx(16.0)
