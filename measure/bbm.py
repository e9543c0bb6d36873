# ------------------------------------------------------------------------------
# bbm.py   Break-before-make interval between the series gates
# ------------------------------------------------------------------------------
import numpy as np

from . import wrdata
from .switching import RX, TX, segments
from .wrdata import MeasureError

GATES = {TX: "g_ts", RX: "g_rs"}


def crossing(time, wave, reference, after, rising):
    """First time after the given one at which wave crosses reference in the given direction."""
    difference = wave - reference
    if not rising:
        difference = -difference
    index = np.flatnonzero((time[1:] > after) & (difference[:-1] <= 0) & (difference[1:] > 0))
    if len(index) == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing after {after * 1e9:.1f} ns")
    i = index[0]
    return float(time[i] - difference[i] * (time[i + 1] - time[i]) / (difference[i + 1] - difference[i]))


def intervals(table):
    """(edge time, outgoing state, interval) for each direct TX to RX or RX to TX edge."""
    time = wrdata.column(table, "time")
    parts = segments(time, wrdata.column(table, "mode1"), wrdata.column(table, "mode0"), wrdata.column(table, "rst_n"))
    bias = wrdata.column(table, "anti")
    found = []
    for before, after in zip(parts, parts[1:]):
        if {before.state, after.state} != {TX, RX}:
            continue
        off = crossing(time, wrdata.column(table, GATES[before.state]), bias, after.start, rising=False)
        on = crossing(time, wrdata.column(table, GATES[after.state]), bias, after.start, rising=True)
        found.append((after.start, before.state, on - off))
    if not found:
        raise MeasureError("the run has no edge between TX and RX")
    return found


def main():
    found = intervals(wrdata.read(wrdata.run_folder() / "bbm.txt"))
    for edge, state, interval in found:
        print(f"edge at {edge * 1e9:.1f} ns from {state}: {interval * 1e9:.3f} ns")
    wrdata.emit("bbm_ns", min(interval for *_, interval in found) * 1e9)


if __name__ == "__main__":
    main()
