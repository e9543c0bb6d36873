# ------------------------------------------------------------------------------
# p1db.py   Input 1 dB compression from an amplitude ramp
# ------------------------------------------------------------------------------
"""The source is an ideal tone behind 50 ohm, so the available power is
|V_source|^2 / (8 * 50) and the transducer gain is 4 |V_out|^2 / |V_source|^2."""

import argparse

import numpy as np

from . import tones, wrdata
from .wrdata import MeasureError

TONE = 5.8e9
RESISTANCE = 50.0
SMOOTHING = 9
BLOCK = 20


class NotCompressed(MeasureError):
    """The ramp ended before the gain fell 1 dB."""

    def __init__(self, message, top_dbm):
        super().__init__(message)
        self.top_dbm = top_dbm


def per_cycle(time, source, output, start, cycles):
    """Source amplitude and output amplitude of each whole cycle."""
    period = 1 / TONE
    ends = start + period * np.arange(1, cycles + 1)
    pairs = [(abs(tones.fit(time, source, TONE, end - period, end)[1][0]), abs(tones.fit(time, output, TONE, end - period, end)[1][0]))
             for end in ends]
    return ends - period / 2, np.array(pairs)


def compression(time, source, output, start=None, stop=None, reference_cycles=40):
    """Available input power in dBm where the gain has fallen 1 dB, and the cycle's centre time."""
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    cycles = int((stop - start) * TONE)
    if cycles < reference_cycles + SMOOTHING:
        raise MeasureError("the ramp holds too few cycles")
    centres, amplitudes = per_cycle(time, source, output, start, cycles)
    if np.any(amplitudes[:, 0] <= 0):
        raise MeasureError("the source tone vanishes")
    gain = 20 * np.log10(np.maximum(2 * amplitudes[:, 1] / amplitudes[:, 0], 1e-12))
    gain = np.convolve(gain, np.ones(SMOOTHING) / SMOOTHING, mode="same")
    power = 10 * np.log10(amplitudes[:, 0] ** 2 / (8 * RESISTANCE) / 1e-3)
    # Single-cycle fits scatter by about 0.01 dB near the top of the ramp, so
    # the ramp must rise from block to block of 20 cycles, not cycle to cycle.
    blocks = power[: len(power) // BLOCK * BLOCK].reshape(-1, BLOCK).mean(axis=1)
    if power[-1] - power[0] < 3 or np.any(np.diff(blocks) <= 0) or np.any(np.diff(power) < -0.2):
        raise MeasureError(f"the source does not ramp up ({power[0]:.2f} to {power[-1]:.2f} dBm)")
    usable = slice(SMOOTHING, len(gain) - SMOOTHING)
    gain, power, centres = gain[usable], power[usable], centres[usable]
    small_signal = float(np.median(gain[:reference_cycles]))
    below = np.flatnonzero(gain < small_signal - 1)
    if len(below) == 0:
        raise NotCompressed(f"the gain never falls 1 dB (last {gain[-1] - small_signal:.2f} dB at {power[-1]:.2f} dBm)", float(power[-1]))
    i = below[0]
    if i == 0:
        raise MeasureError("the gain is compressed from the first cycle")
    share = (small_signal - 1 - gain[i - 1]) / (gain[i] - gain[i - 1])
    return float(power[i - 1] + share * (power[i] - power[i - 1])), float(centres[i]), small_signal


def node_swing(time, wave, centre):
    """Peak amplitude and lowest value of a node over the cycle at the given centre."""
    period = 1 / TONE
    dc, tone = tones.fit(time, wave, TONE, centre - period / 2, centre + period / 2)
    inside = (time >= centre - period / 2) & (time <= centre + period / 2)
    return float(abs(tone[0])), float(np.min(wave[inside])) if np.any(inside) else float(dc - abs(tone[0]))


def compare(table):
    """P1dB of the biased switch over its copy whose RF nodes sit at ground, in dB."""
    time = wrdata.column(table, "time")
    biased = compression(time, wrdata.column(table, "src_tx"), wrdata.column(table, "ant"))[0]
    grounded = compression(time, wrdata.column(table, "src_gnd"), wrdata.column(table, "ant_gnd"))[0]
    return biased, grounded


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", nargs="?", default="p1db.txt")
    parser.add_argument("--source", default="src_tx")
    parser.add_argument("--output", default="ant")
    parser.add_argument("--nodes", default="txi anti")
    parser.add_argument("--compare", action="store_true")
    arguments = parser.parse_args()
    table = wrdata.read(wrdata.run_folder() / arguments.table)
    if arguments.compare:
        biased, grounded = compare(table)
        wrdata.emit("p1db_biased_dbm", biased)
        wrdata.emit("p1db_grounded_dbm", grounded)
        wrdata.emit("p1db_gain_db", biased - grounded)
        return
    time = wrdata.column(table, "time")
    p1db, centre, gain = compression(time, wrdata.column(table, arguments.source), wrdata.column(table, arguments.output))
    wrdata.emit("p1db_in_dbm", p1db)
    wrdata.emit("small_signal_loss_db", -gain)
    for node in arguments.nodes.split():
        swing, lowest = node_swing(time, wrdata.column(table, node), centre)
        wrdata.emit(f"swing_{node}_v", swing)
        wrdata.emit(f"lowest_{node}_v", lowest)


if __name__ == "__main__":
    main()
