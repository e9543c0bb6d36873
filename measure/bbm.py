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


def edges(table):
    """(edge time, outgoing state, interval or None) for each direct TX to RX or RX to TX edge.

    The interval is None where a gate does not cross the bias before the next
    edge, so the switch never reached the requested state."""
    time = wrdata.column(table, "time")
    parts = segments(time, wrdata.column(table, "mode1"), wrdata.column(table, "mode0"), wrdata.column(table, "rst_n"))
    bias = wrdata.column(table, "anti")
    found = []
    for index, (before, after) in enumerate(zip(parts, parts[1:])):
        if {before.state, after.state} != {TX, RX}:
            continue
        window = time < (parts[index + 2].start if index + 2 < len(parts) else np.inf)
        try:
            off = crossing(time[window], wrdata.column(table, GATES[before.state])[window], bias[window],
                           after.start, rising=False)
            on = crossing(time[window], wrdata.column(table, GATES[after.state])[window], bias[window],
                          after.start, rising=True)
        except MeasureError:
            found.append((after.start, before.state, None))
            continue
        found.append((after.start, before.state, on - off))
    if not found:
        raise MeasureError("the run has no edge between TX and RX")
    return found


def main():
    found = edges(wrdata.read(wrdata.run_folder() / "bbm.txt"))
    for edge, state, interval in found:
        shown = "no crossing" if interval is None else f"{interval * 1e9:.3f} ns"
        print(f"edge at {edge * 1e9:.1f} ns from {state}: {shown}")
    missed = sum(interval is None for *_, interval in found)
    wrdata.emit("missed_edges", missed)
    if missed < len(found):
        wrdata.emit("bbm_ns", min(interval for *_, interval in found if interval is not None) * 1e9)


if __name__ == "__main__":
    main()
