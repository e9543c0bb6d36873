# ------------------------------------------------------------------------------
# abs_max.py   Absolute maximum input power at TX
# ------------------------------------------------------------------------------
"""The lowest available power at TX at which, in a steady state, any switch
device reaches its voltage rating or any n+ node reaches -0.45 V against its
own well. Every check is a wave x that must stay at or below its limit L. A
run at power P reads its mean m and peak M over the window, and the power at
which m + (M - m) * 10^((P' - P)/20) reaches L is the check's crossing
estimate. Runs follow the lowest estimate until it no longer moves. The RX
and isolate states are run once at the TX figure, and a state whose every
check stays below its limit there is taken to stay below it at any lower
power, since the swing only grows with the power."""

import itertools
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import hot, p1db, spicerun, wrdata
from .wrdata import MeasureError

STATES = {"tx": (1, 0), "rx": (0, 1), "iso": (0, 0)}
START_DBM = 14.0
RUN_TIME = 30e-9
WINDOW = 10e-9
TOLERANCE_DB = 0.1
RUNS = 4


# ==============================================================================
# Checks of one run
# ==============================================================================
def checks(table):
    """Every wave that must stay at or below its limit, by name, with the limit."""
    found = {}
    for (device, kind), wave in hot.device_voltages(table).items():
        found[f"{device} {kind}"] = (wave, hot.RATING_V)
        found[f"{device} -{kind}"] = (-wave, hot.RATING_V)
    for (device, node), wave in hot.junction_voltages(table).items():
        found[f"{device} {node} junction"] = (-wave, -hot.JUNCTION_V)
    return found


def crossings(table, power_dbm, window=WINDOW):
    """Each check's crossing estimate in dBm and its peak over its limit, over the run's last window."""
    time = wrdata.column(table, "time")
    inside = time >= time[-1] - window
    if np.count_nonzero(inside) < 16:
        raise MeasureError(f"the run at {power_dbm:.2f} dBm holds too few samples in its last {window * 1e9:.0f} ns")
    found = {}
    for name, (wave, limit) in checks(table).items():
        mean, peak = float(np.mean(wave[inside])), float(np.max(wave[inside]))
        if mean >= limit:
            estimate = -np.inf
        elif peak <= mean:
            estimate = np.inf
        else:
            estimate = power_dbm + 20 * np.log10((limit - mean) / (peak - mean))
        found[name] = (float(estimate), peak / limit)
    return found


def lowest(found):
    """The check of the lowest crossing estimate, as (name, estimate)."""
    name = min(found, key=lambda key: found[key][0])
    return name, found[name][0]


# ==============================================================================
# Search
# ==============================================================================
class Bench:
    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = folder, header, netlist
        self.numbers = {state: itertools.count(1) for state in STATES}
        self.runs = 0

    def point(self, state, power_dbm):
        """One run from the operating point; returns the crossings and the bias drift in V/s."""
        self.runs += 1
        number = next(self.numbers[state])
        en_tx, en_rx = STATES[state]
        values = {"p_in": power_dbm, "tstop": RUN_TIME, "en_tx": en_tx, "en_rx": en_rx}
        deck = spicerun.compose(p1db.DECK, values, self.header, self.netlist, keep_ic=False)
        table = spicerun.simulate(self.folder / f"{state}{number:02d}", deck, "point.txt")
        drift = p1db.analyse(table, power_dbm).drift
        found = crossings(table, power_dbm)
        name, estimate = lowest(found)
        print(f"# {state}{number:02d}: {power_dbm:.2f} dBm, {name} reaches its limit near {estimate:.2f} dBm, "
              f"bias drift {drift * 1e-3:+.2f} mV/us", file=sys.stderr)
        return found, drift

    def search(self, state, start_dbm=START_DBM):
        """Runs at the lowest estimate until it moves by no more than the tolerance; returns it, its check and drift."""
        power = start_dbm
        for _ in range(RUNS):
            found, drift = self.point(state, power)
            name, estimate = lowest(found)
            if not np.isfinite(estimate):
                raise MeasureError(f"{state}: {name} gives no crossing at {power:.2f} dBm")
            if abs(estimate - power) <= TOLERANCE_DB:
                return estimate, name, drift
            power = estimate
        raise MeasureError(f"{state}: the estimate still moved to {estimate:.2f} dBm after {RUNS} runs")

    def confirm(self, state, power_dbm):
        """A run at the power found elsewhere; returns the largest peak over limit, or searches below it."""
        found, drift = self.point(state, power_dbm)
        name = max(found, key=lambda key: found[key][1])
        if found[name][1] < 1:
            return None, name, found[name][1]
        estimate, name, _ = self.search(state, min(lowest(found)[1], power_dbm))
        return estimate, name, found[name][1]


def settled(drift):
    """Whether a run's bias would move no more than p1db's tolerance to its rest."""
    return abs(drift) * p1db.RESTORE_TIME <= p1db.SETTLED_V


def main():
    folder = wrdata.run_folder()
    bench = Bench(folder, *spicerun.corner_files())
    pool = ThreadPoolExecutor(max_workers=2)
    try:
        figure, name, drift = bench.search("tx")
        if not settled(drift):
            raise MeasureError(f"tx: the bias drifts {drift * 1e-3:+.1f} mV/us at {figure:.2f} dBm, so the run "
                               f"is not a steady state")
        binding = ("tx", name)
        others = {state: pool.submit(bench.confirm, state, figure) for state in ("rx", "iso")}
        for state, future in others.items():
            estimate, check, ratio = future.result()
            wrdata.emit(f"{state}_peak_over_limit", ratio)
            if estimate is not None and estimate < figure:
                figure, binding = estimate, (state, check)
    except BaseException:
        spicerun.stop_running()
        raise
    finally:
        pool.shutdown()
    print(f"# {binding[1]} in {binding[0]} binds", file=sys.stderr)
    wrdata.emit("abs_max_dbm", figure)
    wrdata.emit("bias_drift_mv_per_us", drift * 1e-3)
    print(f"# {bench.runs} runs, {spicerun.cpu_seconds():.0f} s of ngspice CPU", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"abs_max: {error}", file=sys.stderr)
        sys.exit(1)
