# ------------------------------------------------------------------------------
# test_p1db_steady.py   Bias search and steady compression point
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from measure import p1db_steady as steady
from measure.wrdata import MeasureError

TAU = 3e-6


def run(power, gain, vb=1.30, swing=1.0, lowest=0.0):
    return steady.Run(power_dbm=power, vb0=vb, gain_db=gain, drift=0.0, vb=vb, offsets={},
                      swing={"txi": swing, "anti": swing}, lowest={"txi": lowest, "anti": lowest})


# ==============================================================================
# Bias search
# ==============================================================================
def counted(function):
    calls = []

    def drift(x):
        calls.append(x)
        return function(x), x
    return drift, calls


def test_secant_finds_linear_root():
    drift, calls = counted(lambda x: -(x - 1.52))
    x, result, slope = steady.secant(drift, 1.40, -1)
    assert x == pytest.approx(1.52, abs=steady.TOLERANCE_V) and result == x
    assert slope == pytest.approx(-1)
    assert len(calls) == 2


def test_secant_learns_slope():
    # The first slope is ten times too steep, so the search must measure its own.
    drift, calls = counted(lambda x: -(x - 1.45) - 0.6 * (x - 1.45) ** 2)
    x, _, slope = steady.secant(drift, 1.30, -10)
    assert x == pytest.approx(1.45, abs=steady.TOLERANCE_V)
    assert slope < 0 and len(calls) <= steady.ITERATIONS


def test_secant_root_below_start():
    drift, _ = counted(lambda x: -(x - 1.10))
    assert steady.secant(drift, 1.30, -1)[0] == pytest.approx(1.10, abs=steady.TOLERANCE_V)


def test_secant_without_root_fails():
    # A start near the upper bound lets the interval close before the runs run out.
    drift, calls = counted(lambda x: 0.15)
    with pytest.raises(MeasureError, match="no settled bias"):
        steady.secant(drift, 2.90, -1)
    assert len(calls) < steady.ITERATIONS


def test_secant_rising_drift_fails():
    drift, _ = counted(lambda x: (x - 1.5) * 50)
    with pytest.raises(MeasureError):
        steady.secant(drift, 1.30, -1)


def test_secant_wants_falling_slope():
    with pytest.raises(ValueError):
        steady.secant(counted(lambda x: 0.0)[0], 1.3, 1)


# ==============================================================================
# Steady 1 dB point
# ==============================================================================
def test_crossing_known_answer():
    found, _ = steady.crossing([12.0, 12.75, 13.5], [-1.3, -1.7, -2.1], -0.8)
    assert found == pytest.approx(12.75 + 0.75 * 0.1 / 0.4)


def test_crossing_either_order():
    powers, gains = [12.0, 12.75, 13.5], [-1.3, -1.7, -2.1]
    ahead = steady.crossing(powers, gains, -0.8)[0]
    behind = steady.crossing(powers[::-1], gains[::-1], -0.8)[0]
    assert ahead == pytest.approx(behind)


def test_crossing_takes_lowest_power():
    # Compression that recovers above the first crossing must not move the answer up.
    powers, gains = [10.0, 11.0, 12.0, 13.0], [-0.5, -1.5, -0.8, -2.5]
    assert steady.crossing(powers, gains, 0.0)[0] == pytest.approx(10.5)
    assert steady.crossing(powers[::-1], gains[::-1], 0.0)[0] == pytest.approx(10.5)


def test_crossing_outside_range():
    assert steady.crossing([12.0, 13.0], [-0.2, -0.5], 0.0) == (None, "above")
    assert steady.crossing([12.0, 13.0], [-1.5, -2.0], 0.0) == (None, "below")


def test_expansion_never_crosses():
    assert steady.crossing([12.0, 13.0], [0.5, 1.0], 0.0)[0] is None


def fake_steady(knee=14.0, slope=0.5):
    """Gain flat at -1 dB to the knee, then falling by slope dB per dB."""
    powers = []

    def steady_run(power, vb0, offsets, first_slope):
        powers.append(power)
        gain = -1.0 - slope * max(power - knee, 0.0)
        return run(power, gain, vb=1.30 + 0.01 * max(power - knee, 0.0)), first_slope
    return steady_run, powers


def test_search_from_below():
    steady_run, powers = fake_steady(knee=14.0, slope=0.5)
    found, near = steady.search(steady_run, run(0.0, -1.0), 13.0)
    assert found == pytest.approx(16.0, abs=0.02)
    assert len(powers) <= 4 and len(near) == len(powers)


def test_search_from_above():
    steady_run, powers = fake_steady(knee=14.0, slope=0.5)
    found, _ = steady.search(steady_run, run(0.0, -1.0), 18.5)
    assert found == pytest.approx(16.0, abs=0.02)
    assert len(powers) <= 4


def test_search_steep_compression_comes_earlier():
    # A factor of 2 in the slope moves the answer by a whole dB.
    steady_run, _ = fake_steady(knee=14.0, slope=1.0)
    assert steady.search(steady_run, run(0.0, -1.0), 17.0)[0] == pytest.approx(15.0, abs=0.02)


def test_search_takes_first_crossing():
    # Compression that recovers above the first crossing must not move the answer up.
    gains = {14.0: -1.5, 15.0: -2.5, 16.0: -1.2, 17.0: -3.0}
    steady_run = lambda power, vb0, offsets, slope: (run(power, gains[round(power)]), slope)
    found, _ = steady.search(steady_run, run(0.0, -1.0), 14.0)
    assert found == pytest.approx(14.5, abs=0.02)


def test_search_without_compression_fails():
    steady_run, powers = fake_steady(knee=40.0, slope=0.5)
    with pytest.raises(MeasureError):
        steady.search(steady_run, run(0.0, -1.0), 16.0)
    assert max(powers) <= steady.HIGHEST_DBM


def test_next_power_follows_measured_slope_either_order():
    reference = -1.0
    lower, upper = run(15.0, -1.3), run(16.0, -1.55)
    for near in ([lower, upper], [upper, lower]):
        assert steady.next_power(near, reference, "above") == pytest.approx(16.0 + 0.45 / 0.25)
    assert steady.next_power([run(15.0, -1.2)], reference, "above") == pytest.approx(15.0 + 0.8 / steady.COMPRESSION_SLOPE)


def test_interpolate_either_order():
    assert steady.interpolate([12.0, 13.0], [1.0, 3.0], 12.25) == pytest.approx(1.5)
    assert steady.interpolate([13.0, 12.0], [3.0, 1.0], 12.25) == pytest.approx(1.5)


def test_guess_follows_shift_either_order():
    reference = run(0.0, -1.0, vb=1.26)
    lower, upper = run(13.0, -1.2, vb=1.30), run(13.75, -1.5, vb=1.36)
    for solved in ([reference, lower, upper], [reference, upper, lower]):
        vb0, _ = steady.guess(solved, 14.5, reference)
        assert vb0 == pytest.approx(1.42)


def test_guess_starts_a_falling_bias_from_its_nearest_run():
    reference = run(0.0, -1.0, vb=1.26)
    for solved in ([reference, run(13.0, -1.2, vb=1.20), run(12.0, -1.1, vb=1.23)],
                   [reference, run(12.0, -1.1, vb=1.23), run(13.0, -1.2, vb=1.20)]):
        vb0, _ = steady.guess(solved, 13.75, reference)
        assert vb0 == pytest.approx(1.20)


# ==============================================================================
# Fixed-power run
# ==============================================================================
def point_table(power=12.0, gain_db=-1.5, drift=2e4, vb=1.35, offset=0.02, swing=1.9, periods=400):
    time = np.arange(0, periods / steady.TONE, 1 / steady.TONE / 32)
    phase = 2 * np.pi * steady.TONE * time
    source = np.sqrt(8 * 50 * 1e-3 * 10 ** (power / 10))
    output = source / 2 * 10 ** (gain_db / 20)
    bias = vb + drift * time
    columns = {"time": time, "src_tx": source * np.sin(phase), "ant": output * np.sin(phase + 0.3),
               "vb": bias + 0.004 * np.sin(phase) + 0.001 * np.cos(2 * phase)}
    for node in steady.RF_NODES:
        columns[node] = bias + offset + (swing if node in steady.SWING_NODES else 0.05) * np.sin(phase)
    return columns


def test_analyse_known_run():
    table = point_table()
    found = steady.analyse(table, 12.0, 1.35)
    assert found.gain_db == pytest.approx(-1.5, abs=1e-3)
    assert found.drift == pytest.approx(2e4, rel=1e-3)
    assert found.offsets["txi"] == pytest.approx(0.02, abs=1e-4)
    assert found.swing["anti"] == pytest.approx(1.9, abs=1e-3)
    stop = table["time"][-1]
    assert found.lowest["txi"] == pytest.approx(1.35 + 2e4 * (stop - steady.GAIN_WINDOW) + 0.02 - 1.9, abs=2e-3)


def test_analyse_falling_drift():
    assert steady.analyse(point_table(drift=-3e4), 12.0, 1.35).drift == pytest.approx(-3e4, rel=1e-3)


def test_analyse_wrong_power_fails():
    with pytest.raises(MeasureError):
        steady.analyse(point_table(power=12.0), 13.0, 1.35)


def test_analyse_missing_column_fails():
    table = point_table()
    del table["vb"]
    with pytest.raises(MeasureError):
        steady.analyse(table, 12.0, 1.35)


def test_analyse_short_run_fails():
    with pytest.raises(MeasureError):
        steady.analyse(point_table(periods=150), 12.0, 1.35)


# ==============================================================================
# Decks and ngspice output
# ==============================================================================
def test_compose_sets_values_and_paths(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    cells = tmp_path / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    cells.parent.mkdir(parents=True)
    cells.write_text("")
    template = tmp_path / "bench.sp"
    template.write_text("title\n.include enables.inc\n.param p_in=0\n.ic v(vb)={vb0}\n+ v(x)={vb0}\n.tran 1p 1n\n"
                        ".control\nrun\n.endc\n.end\n")
    text = steady.compose(template, {"p_in": 12.5}, "/h.spice", "/n.spice", keep_ic=False)
    lines = text.splitlines()
    assert lines[:3] == ["title", '.include "/h.spice"', '.include "/n.spice"']
    assert f'.include "{tmp_path / "enables.inc"}"' in lines
    assert lines.index(".param p_in=12.5") == lines.index(".control") - 1
    assert not any(line.startswith((".ic", "+")) for line in lines)


def fake_ngspice(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")


GOOD_LOG = "echo 'No. of Data Rows : 3'\n"


def test_simulate_reads_table(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, GOOD_LOG + "printf 'time vb\\n0 1.3\\n1e-12 1.3\\n' > point.txt\n")
    table = steady.simulate(tmp_path / "run", "deck\n", "point.txt")
    assert list(table["vb"]) == [1.3, 1.3]


@pytest.mark.parametrize("script", [
    GOOD_LOG + "exit 1\n",
    GOOD_LOG,
    GOOD_LOG + "printf 'time vb\\n0 1.3 7\\n' > point.txt\n",
    GOOD_LOG + "printf 'time vb\\n0 nan\\n1 1.3\\n' > point.txt\n",
    "printf 'time vb\\n0 1.3\\n1 1.3\\n' > point.txt\n",
    "echo 'Error: unknown subckt: xbuf_tx'\n" + GOOD_LOG + "printf 'time vb\\n0 1.3\\n1 1.3\\n' > point.txt\n",
    "echo 'doAnalyses: TRAN:  Timestep too small'\n" + GOOD_LOG + "printf 'time vb\\n0 1.3\\n1 1.3\\n' > point.txt\n",
], ids=["status", "no table", "garbled", "not finite", "no transient", "error line", "timestep"])
def test_simulate_bad_output_fails(tmp_path, monkeypatch, script):
    fake_ngspice(tmp_path, monkeypatch, script)
    with pytest.raises(MeasureError):
        steady.simulate(tmp_path / "run", "deck\n", "point.txt")


def test_secant_convex_drift_within_runs():
    # Drift measured at ss_hot and 20.1 dBm, between the runs taken as straight lines
    biases = [1.2605, 1.3483, 1.4321, 1.5400, 1.7605]
    drifts = [178.8e3, 50.9e3, -12.1e3, -65.6e3, -141.0e3]
    drift, calls = counted(lambda x: float(np.interp(x, biases, drifts)) * TAU)
    x, _, _ = steady.secant(drift, 1.2605, steady.FIRST_SLOPE)
    assert x == pytest.approx(1.4321 - 12.1 / 63.0 * 0.0838, abs=steady.TOLERANCE_V)
    assert len(calls) <= steady.ITERATIONS


def test_secant_steep_drift_below_start():
    # Drift measured at ss_hot and 20.97 dBm, each run ending 3 mV above its preset
    biases = [0.8252, 0.8870, 0.9132, 0.9287, 0.9345, 0.9540, 1.1032, 1.2584]
    drifts = [456.5e3, 148.9e3, 44.6e3, -12.3e3, -32.8e3, -94.3e3, -285.9e3, -420.0e3]
    calls = []

    def drift(x):
        calls.append(x)
        return float(np.interp(x + 0.003, biases, drifts)) * TAU, None, x + 0.003
    x, _, _ = steady.secant(drift, 1.2605, steady.FIRST_SLOPE)
    assert x == pytest.approx(0.9249, abs=steady.TOLERANCE_V)
    assert len(calls) <= 7


# ==============================================================================
# Junction onset
# ==============================================================================
def onset_point(levels=(1.40, 1.42), swings=(0.20, 0.15), bend=0.02):
    """Runs whose lowest falls with the amplitude and a little faster, swings given at 0 dBm."""
    def point(power):
        scale = 10 ** (power / 20)
        found = run(power, -1.0)
        for node, level, swing in zip(steady.SWING_NODES, levels, swings):
            found.level[node] = level
            found.lowest[node] = level - swing * scale - bend * (swing * scale) ** 2
        return found
    return point


def test_onset_known_answer():
    point = onset_point(bend=0.0)
    found, _ = steady.junction_onset(point, point(0.0))
    assert found == pytest.approx(20 * np.log10(1.85 / 0.20), abs=0.02)


def test_onset_follows_bent_swing():
    point = onset_point(bend=0.02)
    found, last = steady.junction_onset(point, point(0.0))
    amplitude = (-1 + np.sqrt(1 + 4 * 0.02 * 1.85)) / (2 * 0.02)
    assert found == pytest.approx(20 * np.log10(amplitude / 0.20), abs=0.03)
    assert min(last.lowest.values()) == pytest.approx(steady.ONSET_V, abs=steady.ONSET_TOLERANCE_V)


def test_onset_takes_first_node_either_order():
    first = onset_point(levels=(1.40, 1.42), swings=(0.20, 0.15), bend=0.0)
    second = onset_point(levels=(1.42, 1.40), swings=(0.15, 0.20), bend=0.0)
    for point in (first, second):
        assert steady.junction_onset(point, point(0.0))[0] == pytest.approx(20 * np.log10(1.85 / 0.20), abs=0.02)


def test_onset_without_swing_fails():
    point = onset_point(swings=(0.20, 0.0), bend=0.0)
    with pytest.raises(MeasureError):
        steady.junction_onset(point, point(0.0))


def test_onset_that_never_lands_fails():
    stuck = onset_point(bend=0.0)
    with pytest.raises(MeasureError):
        steady.junction_onset(lambda power: stuck(0.0), stuck(0.0))


def test_onset_missing_node_fails():
    point = onset_point(bend=0.0)
    reference = point(0.0)
    del reference.level["anti"]
    with pytest.raises(KeyError):
        steady.junction_onset(point, reference)


# ==============================================================================
# Grounded copy
# ==============================================================================
def relaxing(target, share):
    calls = []

    def point(offsets):
        calls.append(offsets)
        found = run(20.0, -1.0)
        found.offsets = {node: target + share * (offsets.get(node, 0.0) - target) for node in steady.RF_NODES}
        return found
    return point, calls


def test_offsets_settle():
    point, calls = relaxing(0.8, 0.15)
    settled = steady.settle_offsets(point, {})
    assert settled.offsets["txi"] == pytest.approx(0.8, abs=steady.TOLERANCE_V)
    assert len(calls) <= 4


def test_offsets_that_never_settle_fail():
    point, calls = relaxing(0.8, 0.98)
    with pytest.raises(MeasureError):
        steady.settle_offsets(point, {})
    assert len(calls) == steady.ITERATIONS


# ==============================================================================
# Bias drift
# ==============================================================================
def junction_drift(vb, settled=1.52, reference=1.3867, scale=0.028):
    """Shift per time constant of a divider against a junction current that falls e-fold every scale volts."""
    charge = (settled - reference) * np.exp(-(vb - settled) / scale)
    return charge - (vb - reference)


def pulled_down(vb, settled=1.21, reference=1.3867, scale=0.05):
    """Shift per time constant where the junctions discharge vb, so it settles below the small-signal level."""
    charge = (settled - reference) * np.exp((vb - settled) / scale)
    return charge - (vb - reference)


@pytest.mark.parametrize("start", [1.3867, 1.45, 1.65])
def test_drift_search_settles_quickly(start):
    drift, calls = counted(junction_drift)
    x, _, _ = steady.secant(drift, start, steady.FIRST_SLOPE)
    assert x == pytest.approx(1.52, abs=steady.TOLERANCE_V)
    assert len(calls) <= 7


def test_drift_search_follows_the_settled_level():
    # A settled level 60 mV higher must be found as such, not as the old one.
    drift, _ = counted(lambda x: junction_drift(x, settled=1.58))
    assert steady.secant(drift, 1.45, steady.FIRST_SLOPE)[0] == pytest.approx(1.58, abs=steady.TOLERANCE_V)


@pytest.mark.parametrize("start, settled, shape", [
    (1.3867, 1.21, pulled_down), (1.45, 1.21, pulled_down), (1.3867, 1.293, pulled_down),
    (1.3867, 1.64, junction_drift), (1.25, 1.52, junction_drift), (1.3867, 1.47, junction_drift)],
    ids=["below by 177 mV", "below by 240 mV", "below by 94 mV", "above by 253 mV", "above by 270 mV",
         "above by 83 mV"])
def test_drift_search_finds_root_either_side(start, settled, shape):
    drift, calls = counted(lambda x: shape(x, settled=settled))
    x, _, _ = steady.secant(drift, start, steady.FIRST_SLOPE)
    assert x == pytest.approx(settled, abs=steady.TOLERANCE_V)
    assert len(calls) <= steady.ITERATIONS


def test_drift_search_brackets_after_overshoot():
    # A first slope ten times too shallow throws the second run far past the root.
    drift, calls = counted(lambda x: pulled_down(x, settled=1.21))
    x, _, _ = steady.secant(drift, 1.25, -0.1)
    assert x == pytest.approx(1.21, abs=steady.TOLERANCE_V)
    assert min(calls) < 1.21 - steady.TOLERANCE_V and len(calls) <= steady.ITERATIONS


@pytest.mark.parametrize("shift", [0.12, -0.12])
def test_drift_search_without_root_fails(shift):
    drift, calls = counted(lambda x: shift)
    with pytest.raises(steady.NotSettled):
        steady.secant(drift, 1.3867, steady.FIRST_SLOPE)
    assert len(calls) <= steady.ITERATIONS


@pytest.mark.parametrize("start, settled", [(1.75, 1.95), (1.05, 0.85)])
def test_drift_search_root_out_of_range_fails(start, settled):
    drift, calls = counted(lambda x: settled - x)
    with pytest.raises(steady.NotSettled, match="no settled bias between 1.00 and 1.80 V"):
        steady.secant(drift, start, steady.FIRST_SLOPE, bounds=(1.0, 1.8))
    assert len(calls) <= 6


def test_secant_uses_the_level_reached():
    # Each run moves half way to the root on its own; the value belongs to where it ends.
    calls = []

    def drift(x):
        calls.append(x)
        reached = x + 0.5 * (1.52 - x)
        return junction_drift(reached), None, reached
    x, _, _ = steady.secant(drift, 1.3867, steady.FIRST_SLOPE)
    assert x == pytest.approx(1.52, abs=2 * steady.TOLERANCE_V)
    assert len(calls) <= 5


def test_search_above_highest_power_fails():
    steady_run, powers = fake_steady()
    with pytest.raises(MeasureError):
        steady.search(steady_run, run(0.0, -1.0), steady.HIGHEST_DBM + 1)
    assert powers == []


def test_guess_grows_above_onset():
    reference = run(0.0, -1.0, vb=1.3867)
    solved = [reference, run(16.88, -1.6, vb=1.5645)]
    expected = 1.3867 + 0.1778 * np.expm1(3.46 / steady.SHIFT_SCALE_DB) / np.expm1(2.24 / steady.SHIFT_SCALE_DB)
    assert steady.guess(solved, 18.10, reference, onset_dbm=14.64)[0] == pytest.approx(expected, abs=1e-6)
    assert expected > 1.9


def test_guess_above_onset_follows_two_runs_either_order():
    reference = run(0.0, -1.0, vb=1.5128)
    lower, upper = run(17.55, -1.18, vb=1.6174), run(19.26, -1.9, vb=2.0886)
    for solved in ([reference, lower, upper], [reference, upper, lower]):
        vb0, _ = steady.guess(solved, 19.58, reference, onset_dbm=15.29)
        assert vb0 == pytest.approx(2.0886 + 0.4712 / 1.71 * 0.32, abs=1e-6)


def test_guess_from_reference_alone_keeps_its_bias():
    reference = run(0.0, -1.0, vb=1.3867)
    assert steady.guess([reference], 18.0, reference, onset_dbm=14.64)[0] == pytest.approx(1.3867)


# ==============================================================================
# Compression curve
# ==============================================================================
def test_curve_powers_include_both_ends():
    assert steady.curve_powers("0:20:1") == [float(power) for power in range(21)]
    assert steady.curve_powers("10:15:2.5") == [10.0, 12.5, 15.0]


@pytest.mark.parametrize("text", ["0-20-1", "0:20", "0:20:0", "20:0:1", "0:40:1", "a:b:c"])
def test_curve_powers_garbled_fail(text):
    with pytest.raises(MeasureError):
        steady.curve_powers(text)


def drifting(power, knee, rate=2e4):
    found = run(power, -1.0)
    found.drift = rate if power > knee else -1.5e4
    return found


def test_settled_at_reference_counts_only_a_rise():
    assert steady.settled_at_reference(drifting(13.0, knee=14.0))
    assert not steady.settled_at_reference(drifting(15.0, knee=14.0))
    assert steady.settled_at_reference(drifting(15.0, knee=14.0, rate=0.9 * steady.TOLERANCE_V / TAU))


def fake_curve(knee=14.0, slope=0.5, fails_at=None):
    """A switch whose bias rises and gain falls by slope dB per dB above the knee."""
    searched = []

    def at_reference(power):
        found = drifting(power, knee)
        found.gain_db = -1.0
        return found

    def steady_run(power, vb0, offsets, first_slope):
        searched.append(power)
        if fails_at is not None and power >= fails_at:
            raise steady.NotSettled("the bias search did not settle in 8 runs")
        return run(power, -1.0 - slope * (power - knee), vb=1.30 + 0.05 * (power - knee), lowest=-0.5), first_slope
    return at_reference, steady_run, searched


def test_curve_known_answer():
    at_reference, steady_run, searched = fake_curve(knee=14.0, slope=0.5)
    rows = steady.curve(at_reference, steady_run, run(0.0, -1.0), steady.curve_powers("10:20:1"))
    assert [row["bias"] for row in rows] == ["small-signal"] * 5 + ["searched"] * 6
    assert searched == [15.0, 16.0, 17.0, 18.0, 19.0, 20.0]
    assert rows[-1]["compression_db"] == pytest.approx(3.0)
    assert rows[-1]["vb_shift_mv"] == pytest.approx(1e3 * (0.30 - 0.0), abs=1e-6)
    figures = steady.curve_figures(rows, run(0.0, -1.0))
    assert figures["curve_p1db_in_dbm"] == pytest.approx(16.0)
    assert figures["curve_highest_settled_dbm"] == 20.0


def test_curve_steeper_compression_comes_earlier():
    # A factor of 2 in the slope moves the 1 dB point by a whole dB.
    at_reference, steady_run, _ = fake_curve(knee=14.0, slope=1.0)
    rows = steady.curve(at_reference, steady_run, run(0.0, -1.0), steady.curve_powers("10:20:1"))
    assert steady.curve_figures(rows, run(0.0, -1.0))["curve_p1db_in_dbm"] == pytest.approx(15.0)


def test_curve_powers_in_either_order():
    at_reference, steady_run, _ = fake_curve()
    rows = steady.curve(at_reference, steady_run, run(0.0, -1.0), [20.0, 12.0, 16.0, 14.0, 18.0])
    assert [row["power_dbm"] for row in rows] == [12.0, 14.0, 16.0, 18.0, 20.0]


def test_curve_ends_at_first_unsettled_power():
    at_reference, steady_run, searched = fake_curve(fails_at=18.0)
    rows = steady.curve(at_reference, steady_run, run(0.0, -1.0), steady.curve_powers("12:20:1"))
    assert rows[-1]["power_dbm"] == 18.0 and rows[-1]["status"].startswith("not settled")
    assert rows[-1]["gain_db"] == "" and max(searched) == 18.0
    assert steady.curve_figures(rows, run(0.0, -1.0))["curve_highest_settled_dbm"] == 17.0


def test_curve_failed_simulation_is_raised():
    at_reference, _, _ = fake_curve()

    def broken(power, vb0, offsets, slope):
        raise MeasureError("point12: ngspice exit status 1")
    with pytest.raises(MeasureError, match="ngspice"):
        steady.curve(at_reference, broken, run(0.0, -1.0), steady.curve_powers("12:20:1"))


def test_curve_without_settled_power_fails():
    with pytest.raises(MeasureError):
        steady.curve_figures([], run(0.0, -1.0))


def test_write_curve_keeps_failed_row(tmp_path):
    at_reference, steady_run, _ = fake_curve(fails_at=16.0)
    rows = steady.curve(at_reference, steady_run, run(0.0, -1.0), steady.curve_powers("14:17:1"))
    path = tmp_path / "curve.csv"
    steady.write_curve(path, rows)
    lines = path.read_text().splitlines()
    assert lines[0].split(",") == list(steady.CURVE_COLUMNS)
    assert len(lines) == 4 and lines[-1].startswith("16.0000,curve,searched,not settled")
    assert lines[2].split(",")[4] == "-1.5000"


def test_secant_ends_when_both_sides_agree():
    # A steep drift with its root at 1.000 V: the first runs bracket it far
    # apart, and results that agree end the search there.
    calls = []

    def drift(x):
        calls.append(x)
        return -10.0 * (x - 1.0), x

    close = lambda one, other: abs(one - other) < 0.5
    x, result, _ = steady.secant(drift, 1.3, -10.0, close=close)
    assert len(calls) < 4
    assert 0.7 < x < 1.3
    x_strict, _, _ = steady.secant(drift, 1.3, -10.0)
    assert abs(x_strict - 1.0) < abs(x - 1.0) or abs(x_strict - 1.0) <= steady.TOLERANCE_V


def test_halve_step_takes_the_tran_line_only():
    deck = ".param tstop=40n\n.tran 5p {tstop} 0 6p\n.end\n"
    assert steady.halve_step(deck) == ".param tstop=40n\n.tran 5p {tstop} 0 3p\n.end\n"
    assert steady.halve_step(".tran 5p 40n\n") == ".tran 5p 40n\n"


def test_gain_settled_needs_flat_gain_over_a_span():
    flat = [run(20.0, -1.17, vb=1.50), run(20.0, -1.19, vb=1.10), run(20.0, -1.18, vb=1.30)]
    for order in (flat, flat[::-1]):
        assert steady.gain_settled(order).gain_db in (-1.17, -1.19, -1.18)
    with pytest.raises(steady.NotSettled):
        steady.gain_settled([run(20.0, -1.17, vb=1.50), run(20.0, -1.30, vb=1.10)])
    with pytest.raises(steady.NotSettled):
        steady.gain_settled([run(20.0, -1.17, vb=1.50), run(20.0, -1.18, vb=1.45)])
    with pytest.raises(steady.NotSettled):
        steady.gain_settled([run(20.0, -1.17, vb=1.50)])
