# ------------------------------------------------------------------------------
# switching.py   Settling and state errors over mode edges
# ------------------------------------------------------------------------------
"""Two tones run at once: 5.8 GHz from TX and 5.6 GHz from ANT. A 5 ns window
holds whole cycles of both, so one fit separates them."""

import argparse
from dataclasses import dataclass

import numpy as np

from . import tones, wrdata
from .wrdata import MeasureError

TX_TONE, ANT_TONE = 5.8e9, 5.6e9
WINDOW, STEP = 5e-9, 0.5e-9

# Limits of a state, from the specification's rows
MAX_LOSS_DB = 2.0
MIN_ISOLATION_DB = 20.0
MIN_BLOCKED_DB = 10.0

ISOLATE, TX, RX = "isolate", "tx", "rx"
MIN_HOLD = 60e-9


@dataclass
class Segment:
    start: float
    stop: float
    state: str


def decode(mode1, mode0, reset_low):
    if reset_low:
        return ISOLATE
    return {(0, 1): TX, (1, 0): RX}.get((mode1, mode0), ISOLATE)


def segments(time, mode1, mode0, reset_n):
    """Intervals of one requested state, split wherever MODE or RST_N changes."""
    threshold = 0.5 * max(np.max(reset_n), np.max(mode1), np.max(mode0))
    if threshold <= 0.1:
        raise MeasureError("the control waves never rise, so no state can be decoded")
    bits = np.column_stack([mode1 > threshold, mode0 > threshold, reset_n < threshold]).astype(int)
    found, start = [], time[0]
    for index in np.flatnonzero(np.any(np.diff(bits, axis=0) != 0, axis=1)) + 1:
        found.append(Segment(start, time[index], decode(*bits[index - 1])))
        start = time[index]
    found.append(Segment(start, time[-1], decode(*bits[-1])))
    merged = [found[0]]
    for segment in found[1:]:
        if segment.state == merged[-1].state:
            merged[-1].stop = segment.stop
        else:
            merged.append(segment)
    return merged


def db(ratio):
    return -20 * np.log10(np.maximum(ratio, 1e-12))


@dataclass
class Paths:
    """Voltage transmission of each path, 2|V_out|/|V_source|, at each window centre."""
    time: np.ndarray
    tx_ant: np.ndarray
    ant_rx: np.ndarray
    tx_rx: np.ndarray
    bias: np.ndarray


def paths(table, start, stop):
    time = wrdata.column(table, "time")
    source_tx = abs(tones.fit(time, wrdata.column(table, "src_tx"), TX_TONE, start, start + WINDOW)[1][0])
    source_ant = abs(tones.fit(time, wrdata.column(table, "src_ant"), ANT_TONE, start, start + WINDOW)[1][0])
    if source_tx <= 0 or source_ant <= 0:
        raise MeasureError("a source tone is missing")
    both = (TX_TONE, ANT_TONE)
    centres, at_ant, _ = tones.envelope(time, wrdata.column(table, "ant"), both, WINDOW, STEP, start, stop)
    _, at_rx, _ = tones.envelope(time, wrdata.column(table, "rx"), both, WINDOW, STEP, start, stop)
    _, _, bias = tones.envelope(time, wrdata.column(table, "anti"), both, WINDOW, STEP, start, stop)
    return Paths(centres, 2 * at_ant[:, 0] / source_tx, 2 * at_rx[:, 1] / source_ant, 2 * at_rx[:, 0] / source_tx, bias)


def value_at(times, values, when):
    """The value of the last window that ends by the given time."""
    index = np.searchsorted(times + WINDOW / 2, when, side="right") - 1
    if index < 0:
        raise MeasureError(f"no window ends by {when * 1e9:.1f} ns")
    return values[index]


def errors_of(state, loss):
    """State errors: loss and isolation limits, and blocked paths in isolate."""
    found = []
    if state == TX and loss["tx_ant"] > MAX_LOSS_DB:
        found.append(f"TX to ANT loss {loss['tx_ant']:.2f} dB")
    if state == RX and loss["ant_rx"] > MAX_LOSS_DB:
        found.append(f"ANT to RX loss {loss['ant_rx']:.2f} dB")
    if loss["tx_rx"] < MIN_ISOLATION_DB:
        found.append(f"TX to RX isolation {loss['tx_rx']:.2f} dB")
    if state == ISOLATE:
        for name in ("tx_ant", "ant_rx"):
            if loss[name] < MIN_BLOCKED_DB:
                found.append(f"blocked {name} only {loss[name]:.2f} dB down")
    return found


def settle_time(times, values, edge, stop, initial, final):
    """Time from the edge to the last window, before stop, outside 10% of the step around the final value."""
    band = 0.1 * abs(final - initial)
    after = (times >= edge) & (times + WINDOW / 2 <= stop)
    outside = after & (np.abs(values - final) > band)
    if not np.any(outside):
        return 0.0
    return float(times[outside][-1] - edge)


def measure(table, min_hold=MIN_HOLD, guard=1e-9):
    time = wrdata.column(table, "time")
    parts = segments(time, wrdata.column(table, "mode1"), wrdata.column(table, "mode0"), wrdata.column(table, "rst_n"))
    waves = paths(table, time[0], time[-1])
    held = [part for part in parts if part.stop - part.start >= min_hold]
    if len(held) < 2:
        raise MeasureError("fewer than two states are held long enough to measure")

    results = {"states": [], "settle_s": 0.0, "kick_v": 0.0, "errors": []}
    names = ("tx_ant", "ant_rx", "tx_rx")
    for previous, part in zip([None] + held[:-1], held):
        final = {name: value_at(waves.time, getattr(waves, name), part.stop - guard) for name in names}
        loss = {name: float(db(value)) for name, value in final.items()}
        results["states"].append((part, loss))
        results["errors"] += [f"{part.state} at {part.stop * 1e9:.0f} ns: {text}" for text in errors_of(part.state, loss)]
        if previous is None or previous.state == part.state:
            continue
        for name in ("tx_ant", "ant_rx"):
            initial = value_at(waves.time, getattr(waves, name), part.start)
            if abs(db(initial) - db(final[name])) >= 6:
                results["settle_s"] = max(results["settle_s"], settle_time(waves.time, getattr(waves, name), part.start, part.stop, initial, final[name]))
        settled_bias = value_at(waves.time, waves.bias, part.stop - guard)
        window = (waves.time >= part.start) & (waves.time <= part.stop - guard)
        results["kick_v"] = max(results["kick_v"], float(np.max(np.abs(waves.bias[window] - settled_bias))))
    return results


def bias_drift(table, states=(ISOLATE, TX, RX), min_hold=MIN_HOLD, guard=1e-9):
    """Largest change of vb, in V, between the ends of two successive holds of the same state.

    A state held only once gives no pair; a run with no pair at all fails."""
    time = wrdata.column(table, "time")
    parts = segments(time, wrdata.column(table, "mode1"), wrdata.column(table, "mode0"), wrdata.column(table, "rst_n"))
    vb = wrdata.column(table, "vb")
    worst = None
    for state in states:
        held = [part for part in parts if part.state == state and part.stop - part.start >= min_hold]
        ends = [tones.fit(time, vb, (TX_TONE, ANT_TONE), part.stop - guard - WINDOW, part.stop - guard)[0] for part in held]
        for first, second in zip(ends, ends[1:]):
            if worst is None or abs(second - first) > abs(worst):
                worst = float(second - first)
    if worst is None:
        raise MeasureError(f"no state among {', '.join(states)} is held twice, so the bias drift can't be taken")
    return worst


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", nargs="?", default="switching.txt")
    parser.add_argument("--prefix", default="")
    arguments = parser.parse_args()
    table = wrdata.read(wrdata.run_folder() / arguments.table)
    results = measure(table)
    for text in results["errors"]:
        print(f"state error: {text}")
    states = results["states"]
    worst = {
        "il_tx_ant_db": max([loss["tx_ant"] for part, loss in states if part.state == TX], default=float("nan")),
        "il_ant_rx_db": max([loss["ant_rx"] for part, loss in states if part.state == RX], default=float("nan")),
        "iso_tx_rx_db": min(loss["tx_rx"] for _, loss in states),
        "blocked_db": min([min(loss["tx_ant"], loss["ant_rx"]) for part, loss in states if part.state == ISOLATE], default=float("nan")),
    }
    wrdata.emit(f"{arguments.prefix}state_errors", len(results["errors"]))
    wrdata.emit(f"{arguments.prefix}settle_ns", results["settle_s"] * 1e9)
    wrdata.emit(f"{arguments.prefix}bias_kick_mv", results["kick_v"] * 1e3)
    wrdata.emit(f"{arguments.prefix}drift_mv", abs(bias_drift(table)) * 1e3)
    for name, value in worst.items():
        if np.isfinite(value):
            wrdata.emit(f"{arguments.prefix}{name}", value)


if __name__ == "__main__":
    main()
