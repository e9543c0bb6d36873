# ------------------------------------------------------------------------------
# test_p1db.py   Settled input P1dB
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from measure import p1db
from measure.wrdata import MeasureError

REFERENCE = -1.2


def run(power, gain, level=1.3, drift=0.0):
    return p1db.Run(power_dbm=power, gain_db=gain, level=level, drift=drift, vb=level, vb_drift=drift,
                    offsets={node: 0.0 for node in p1db.RF_NODES},
                    lowest={"txi": -1.0, "anti": -0.5}, swing={"txi": 2.0, "anti": 1.5})


# ==============================================================================
# Fixed-power run
# ==============================================================================
def point_table(power=12.0, gain_db=-1.5, drift=2e4, vb=1.35, offset=0.02, swing=1.9, stop=60e-9):
    # Uneven steps near 12.5 ps, as a trapezoidal run takes them
    steps = 12.5e-12 * (0.75 + 0.25 * np.sin(np.arange(int(stop / 10e-12))))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    phase = 2 * np.pi * p1db.TONE * time
    source = np.sqrt(8 * 50 * 1e-3 * 10 ** (power / 10))
    output = source / 2 * 10 ** (gain_db / 20)
    bias = vb + drift * time
    columns = {"time": time, "src_tx": source * np.sin(phase), "ant": output * np.sin(phase + 0.3),
               "vb": bias + 0.004 * np.sin(phase) + 0.001 * np.cos(2 * phase)}
    for node in p1db.RF_NODES:
        columns[node] = bias + offset + (swing if node in p1db.SWING_NODES else 0.05) * np.sin(phase)
    return columns


def test_analyse_known_run():
    found = p1db.analyse(point_table(), 12.0)
    stop = 60e-9
    assert found.gain_db == pytest.approx(-1.5, abs=2e-3)
    assert found.drift == pytest.approx(2e4, rel=1e-2) and found.vb_drift == pytest.approx(2e4, rel=1e-2)
    assert found.offsets["txi"] == pytest.approx(0.02, abs=1e-4)
    assert found.vb == pytest.approx(1.35 + 2e4 * stop, abs=1e-4)
    assert found.swing["anti"] == pytest.approx(1.9, abs=2e-3)
    assert found.lowest["txi"] == pytest.approx(1.35 + 2e4 * (stop - p1db.GAIN_WINDOW) + 0.02 - 1.9, abs=5e-3)


def test_analyse_falling_drift():
    assert p1db.analyse(point_table(drift=-3e4), 12.0).drift == pytest.approx(-3e4, rel=1e-2)


def test_level_weighs_the_holding_capacitors():
    table = point_table(drift=0.0, offset=0.0)
    table["tss"] = table["tss"] + 0.24
    found = p1db.analyse(table, 12.0)
    assert found.level - 1.35 == pytest.approx(0.24 * 5 / 24, abs=1e-4)


def test_analyse_wrong_power_fails():
    with pytest.raises(MeasureError, match="source gives"):
        p1db.analyse(point_table(power=12.0), 13.0)


def test_analyse_missing_column_fails():
    table = point_table()
    del table["tss"]
    with pytest.raises(MeasureError):
        p1db.analyse(table, 12.0)


def test_analyse_short_run_fails():
    with pytest.raises(MeasureError):
        p1db.analyse(point_table(stop=20e-9), 12.0)


def test_onset_known_answer():
    # txi rests at 1.3 V and reaches 0.3 V, so it has 1.75 V to fall where it falls 1 V now.
    found = run(10.0, -1.2)
    found.lowest = {"txi": 0.3, "anti": 0.8}
    assert p1db.onset_dbm(found) == pytest.approx(10.0 + 20 * np.log10(1.75), abs=1e-6)
    found.lowest = {"txi": 0.8, "anti": 0.3}
    assert p1db.onset_dbm(found) == pytest.approx(10.0 + 20 * np.log10(1.75), abs=1e-6)


# ==============================================================================
# Settling
# ==============================================================================
def biased(root, restore=2.2e-6, moved=0.0):
    """A power whose drift falls through zero at root, each run ending moved above its preset."""
    calls = []

    def point(vb0, offsets):
        calls.append(vb0)
        level = vb0 + moved
        return run(20.0, -2.0, level=level, drift=(root - level) / restore)
    return point, calls


@pytest.mark.parametrize("root", [1.05, 1.62])
def test_settle_either_side(root):
    point, calls = biased(root)
    found, count = p1db.settle(point, (1.30, {}))
    assert found.level == pytest.approx(root, abs=p1db.SETTLED_V)
    assert count == len(calls) <= 3


def test_settle_with_a_slower_restore():
    # The rest is then nearer than the drift says only by the ratio of the times.
    point, calls = biased(1.60, restore=4.5e-6, moved=0.01)
    found, count = p1db.settle(point, (1.30, {}))
    assert found.level == pytest.approx(1.60, abs=p1db.SETTLED_V * 4.5 / 2.5)
    assert count <= 4


def test_settle_where_the_gain_does_not_follow_the_bias():
    # Runs of both signs 0.27 V apart whose gains agree within 0.02 dB, as at ff_cold
    sequence = iter([run(21.7, -0.960, level=1.217, drift=-52.7e3), run(21.7, -0.980, level=0.950, drift=80e3)])
    found, count = p1db.settle(lambda vb0, offsets: next(sequence), (1.217, {}))
    assert count == 2 and found.gain_db == pytest.approx(-0.960 - 0.020 * 52.7 / 132.7, abs=1e-4)


def test_settle_ignores_the_slope_of_a_first_run_from_rest():
    # As at sf_cold and 21.54 dBm: the run from the operating point reads
    # -86.8 mV/us at 1.505 V, where the law of the later runs gives -163.
    law, _ = biased(1.18, restore=2e-6)
    first = lambda vb0, offsets: run(21.54, -1.1, level=1.505, drift=-86.8e3)
    started = []

    def sequence(vb0, offsets):
        if not started:
            started.append(vb0)
            return first(vb0, offsets)
        return law(vb0, offsets)
    found, count = p1db.settle(sequence, (1.505, {}))
    assert found.level == pytest.approx(1.18, abs=p1db.SETTLED_V) and count <= 4


def test_settle_takes_off_the_baseline():
    point, _ = biased(1.30)
    found, count = p1db.settle(point, (1.30, {}), baseline=40e3)
    assert count > 1 and found.level == pytest.approx(1.30 - 40e3 * 2.2e-6, abs=p1db.SETTLED_V)


def test_rising_drift_never_settles():
    point = lambda vb0, offsets: run(20.0, -2.0, level=vb0, drift=(vb0 - 1.3) * 1e6 + 5e4)
    with pytest.raises(p1db.NotSettled):
        p1db.settle(point, (1.30, {}))


def test_offsets_settle_and_fail():
    rest = {node: 0.2 for node in p1db.RF_NODES}

    def point(vb0, offsets):
        found = run(20.0, -2.0, level=0.0)
        found.offsets = {node: offsets[node] + 0.7 * (rest[node] - offsets[node]) for node in p1db.RF_NODES}
        return found
    found, count = p1db.settle_offsets(point, {node: 0.0 for node in p1db.RF_NODES})
    assert count == 4 and found.offsets["txi"] == pytest.approx(0.2, abs=0.01)
    with pytest.raises(p1db.NotSettled):
        p1db.settle_offsets(point, {node: 0.0 for node in p1db.RF_NODES}, runs=2)


# ==============================================================================
# 1 dB point
# ==============================================================================
def test_crossing_known_answer_either_order():
    powers, gains = [18.0, 20.0, 22.0], [REFERENCE - 0.2, REFERENCE - 0.6, REFERENCE - 1.4]
    for order in (slice(None), slice(None, None, -1)):
        found, _ = p1db.crossing(powers[order], gains[order], REFERENCE)
        assert found == pytest.approx(21.0)


def test_crossing_outside_range():
    assert p1db.crossing([18.0, 19.0], [REFERENCE - 0.2, REFERENCE - 0.3], REFERENCE) == (None, "above")
    assert p1db.crossing([25.0, 26.0], [REFERENCE - 1.2, REFERENCE - 1.9], REFERENCE) == (None, "below")


def compressed(p1db_dbm, steepness=0.45):
    """Settled gains compressed by exp(steepness * (P - p1db_dbm)) dB, so 1 dB at p1db_dbm."""
    def steady(power, preset):
        return run(power, REFERENCE - np.exp(steepness * (power - p1db_dbm)))
    return steady


@pytest.mark.parametrize("answer, start", [(22.6, 20.9), (25.3, 21.6), (19.8, 22.0)])
def test_search_known_curve(answer, start):
    found, pair = p1db.search(compressed(answer), run(0.0, REFERENCE), start)
    assert found == pytest.approx(answer, abs=0.2)
    assert pair[0].power_dbm <= found <= pair[1].power_dbm or abs(pair[1].power_dbm - found) < 0.1


def test_search_steeper_curve_compresses_earlier():
    gentle, _ = p1db.search(compressed(23.0, 0.3), run(0.0, REFERENCE), 20.0)
    steep, _ = p1db.search(compressed(22.0, 0.9), run(0.0, REFERENCE), 20.0)
    assert steep < gentle


def test_search_without_compression_fails():
    flat = lambda power, preset: run(power, REFERENCE - 0.1)
    with pytest.raises(MeasureError):
        p1db.search(flat, run(0.0, REFERENCE), 20.0)


def test_next_power_either_order():
    runs = [run(20.0, REFERENCE - 0.4), run(21.0, REFERENCE - 0.6)]
    assert p1db.next_power(runs, REFERENCE, "above") == pytest.approx(23.0)
    assert p1db.next_power(runs[::-1], REFERENCE, "above") == pytest.approx(23.0)


def test_between_either_order():
    pair = (run(20.0, -1.8, level=1.2), run(22.0, -2.6, level=1.6))
    for order in (pair, pair[::-1]):
        assert p1db.between(order, 21.5, lambda found: found.level) == pytest.approx(1.5)


def test_nearest_preset():
    runs = [run(18.0, -1.5, level=1.25), run(21.0, -1.9, level=1.45)]
    for order in (runs, runs[::-1]):
        assert p1db.nearest_preset(order, 20.2)[0] == pytest.approx(1.45 - 0.8 * 0.2 / 3)


def test_curve_powers():
    assert p1db.curve_powers("0:20:5") == [0.0, 5.0, 10.0, 15.0, 20.0]
    for text in ("0:20", "0:x:1", "20:0:1", "0:20:0", "0:40:1"):
        with pytest.raises(MeasureError):
            p1db.curve_powers(text)


def test_settle_between_two_runs_either_order():
    # Drifts of opposite signs 96 mV apart, as at ss_hot and 20.82 dBm
    root = 1.4228 + 0.0958 * 25.5 / 48.0
    rising, falling = run(20.82, -2.664, level=1.4228, drift=25.5e3), run(20.82, -2.888, level=1.5186, drift=-22.5e3)
    for first, second in ((rising, falling), (falling, rising)):
        sequence = iter([first, second])
        found, count = p1db.settle(lambda vb0, offsets: next(sequence), (1.45, {}))
        assert count == 2 and found.level == pytest.approx(root, abs=p1db.SETTLED_V)


def test_settle_interpolates_a_close_bracket():
    # A steep restore makes both runs of a bracket 0.1 V wide look far from rest.
    rising, falling = run(24.5, -1.60, level=1.10, drift=300e3), run(24.5, -1.64, level=1.20, drift=-100e3)
    sequence = iter([rising, falling])
    found, count = p1db.settle(lambda vb0, offsets: next(sequence), (1.10, {}), restore_time=2.5e-6)
    assert count == 2 and found.level == pytest.approx(1.175) and found.gain_db == pytest.approx(-1.63)


def test_search_ends_on_one_run_just_past_1_db():
    steady = lambda power, preset: run(power, REFERENCE - 1.05)
    found, pair = p1db.search(steady, run(0.0, REFERENCE), 22.4)
    assert found == pytest.approx(22.4 - 0.05 / p1db.COMPRESSION_SLOPE) and pair[0] is pair[1]
    assert p1db.between(pair, found, lambda one: one.gain_db) == pytest.approx(REFERENCE - 1.05)


class CurveBench:
    """Settles every power below 21 dBm, compressed 0.1 dB per dB above 14 dBm, and fails above."""
    runs = 0

    def small_signal(self):
        return run(0.0, REFERENCE)

    def steady(self, power, preset):
        self.runs += 2
        if power > 21.0:
            raise MeasureError("biased09: ngspice: Timestep too small")
        return run(power, REFERENCE - max(power - 14.0, 0.0) * 0.1)


def test_curve_ends_at_first_failed_power(tmp_path, capsys):
    path = tmp_path / "curve.csv"
    p1db.curve(CurveBench(), [22.0, 10.0, 20.0, 24.0], path)
    lines = path.read_text().splitlines()
    assert lines[0].split(",") == list(p1db.CURVE_COLUMNS)
    assert [line.split(",")[0] for line in lines[1:]] == ["10.0000", "20.0000", "22.0000"]
    assert lines[2].split(",")[2] == "0.6000" and lines[3].endswith("failed: biased09: ngspice: Timestep too small")
    printed = capsys.readouterr().out
    assert "curve_highest_settled_dbm = 20" in printed and "curve_p1db_in_dbm" not in printed
