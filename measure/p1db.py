# ------------------------------------------------------------------------------
# p1db.py   Settled input P1dB of the switch in TX
# ------------------------------------------------------------------------------
"""The source is an ideal tone behind 50 ohm, so the available power is
|V_source|^2 / (8 * 50) and the transducer gain is 4 |V_out|^2 / |V_source|^2.
Each power is settled in a few fixed-power runs, each preset where the last
one said the bias would come to rest."""

import argparse
import csv
import itertools
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import spicerun, tones, wrdata
from .hot import JUNCTION_V
from .wrdata import MeasureError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "fixed_power.sp"
GROUNDED_DECK = ROOT / "benches" / "fixed_power_grounded.sp"

TONE = 5.8e9
HARMONICS = TONE * np.arange(1, 4)
RESISTANCE = 50.0
RF_NODES = ("txi", "anti", "rxi", "tss", "rss")
SWING_NODES = ("txi", "anti")

# The bias network's charge sits on C_VB and on the blocking and bypass
# capacitors behind each R_B. Its level is their charge over their sum, which
# the fast exchange through R_B (R_B*C_B near 34 ns) leaves alone. Offsets
# far from their rest still change what the junctions inject, so the drift
# is read only after they have settled.
HOLDING_PF = {"vb": 2.0, "txi": 4.0, "anti": 4.0, "rxi": 4.0, "tss": 5.0, "rss": 5.0}

# Fixed-power runs. With a preset from a settled run, the nodes' offsets
# from vb come to rest within about 40 ns, and the drift is read after that.
RUN_TIME = 60e-9
GAIN_WINDOW = 10e-9
DRIFT_WINDOW = 20e-9
SMALL_SIGNAL_DBM = 0.0

# Settling at one power. The restoring time is the slope of level against
# drift, 2.2 us between two 80 ns runs at tt and 20.9 dBm (+22.3 mV/us at
# 1.232 V and -31.6 mV/us at 1.355 V, read from 60 to 80 ns), and down to
# 0.7 us at ff_cold near its 1 dB point. The tolerance is a level error,
# about 0.04 dB of gain at tt.
RESTORE_TIME = 2.5e-6
RESTORE_RANGE = (0.3e-6, 5e-6)
GAIN_SPREAD_DB = 0.05
SETTLED_V = 50e-3
LARGEST_STEP_V = 0.3
SETTLE_RUNS = 6
OFFSET_TOLERANCE_V = 10e-3

# Power search. The 1 dB point lay 6.6 to 9.8 dB above the scaled onset of
# the 0 dBm run at the five corners, and the grounded copy's 4.5 dB below
# the switch's at tt.
ONSET_V = JUNCTION_V
ABOVE_ONSET_DB = 7.5
COMPRESSION_SLOPE = 0.5
LARGEST_POWER_STEP_DB = 3.0
SPAN_DB = 1.0
CLOSE_DB = 0.15
GROUNDED_BELOW_DB = 4.0
POWERS = 6
HIGHEST_DBM = 30.0

CURVE_COLUMNS = ("power_dbm", "gain_db", "compression_db", "vb_shift_mv", "drift_mv_per_us",
                 "lowest_txi_v", "lowest_anti_v", "runs", "status")


class NotSettled(MeasureError):
    """A power whose bias still moved after the last run allowed."""


# ==============================================================================
# One fixed-power run
# ==============================================================================
@dataclass
class Run:
    power_dbm: float
    gain_db: float
    level: float
    drift: float
    vb: float
    vb_drift: float
    offsets: dict
    lowest: dict = field(default_factory=dict)
    swing: dict = field(default_factory=dict)
    to_rest: float = 0.0


def analyse(table, power_dbm):
    """Gain, bias level and drift, node offsets and swings of one run."""
    time = wrdata.column(table, "time")
    stop = time[-1]
    if stop - time[0] < DRIFT_WINDOW + GAIN_WINDOW / 2:
        raise MeasureError(f"the run ends at {stop * 1e9:.1f} ns, short of its windows")
    period = 1 / TONE
    gain_start = stop - int(GAIN_WINDOW / period) * period
    drift_start = stop - int(DRIFT_WINDOW / period) * period
    source = abs(tones.fit_samples(time, wrdata.column(table, "src_tx"), TONE, gain_start, stop)[1][0])
    output = abs(tones.fit_samples(time, wrdata.column(table, "ant"), TONE, gain_start, stop)[1][0])
    if source <= 0 or output <= 0:
        raise MeasureError(f"no tone at {power_dbm:.2f} dBm")
    delivered = 10 * np.log10(source ** 2 / (8 * RESISTANCE) / 1e-3)
    if abs(delivered - power_dbm) > 0.05:
        raise MeasureError(f"the source gives {delivered:.2f} dBm, not {power_dbm:.2f} dBm")

    # End levels and slopes, with the tone and two harmonics taken out
    levels, slopes = {}, {}
    for node in HOLDING_PF:
        wave = wrdata.column(table, node)
        levels[node], _, slopes[node] = tones.fit_samples(time, wave, HARMONICS, drift_start, stop, slope=True)
        levels[node] += slopes[node] * (stop - drift_start) / 2
    total = sum(HOLDING_PF.values())
    run = Run(power_dbm=power_dbm, gain_db=float(20 * np.log10(2 * output / source)),
              level=sum(HOLDING_PF[node] * levels[node] for node in HOLDING_PF) / total,
              drift=sum(HOLDING_PF[node] * slopes[node] for node in HOLDING_PF) / total,
              vb=float(levels["vb"]), vb_drift=float(slopes["vb"]),
              offsets={node: float(levels[node] - levels["vb"]) for node in RF_NODES})

    inside = time >= gain_start
    for node in SWING_NODES:
        wave = wrdata.column(table, node)
        run.swing[node] = float(abs(tones.fit_samples(time, wave, TONE, gain_start, stop)[1][0]))
        run.lowest[node] = float(np.min(wave[inside]))
    return run


def onset_dbm(run, threshold=ONSET_V):
    """Power at which txi or anti would first reach the threshold, each node's swing scaled from the run."""
    powers = []
    for node in SWING_NODES:
        level = run.vb + run.offsets[node]
        headroom, reach = level - threshold, level - run.lowest[node]
        if headroom <= 0 or reach <= 0:
            raise MeasureError(f"{node} sits at or below {threshold} V, or does not swing, at {run.power_dbm:.2f} dBm")
        powers.append(run.power_dbm + 20 * np.log10(headroom / reach))
    return float(min(powers))


# ==============================================================================
# Settling at one power
# ==============================================================================
def mix(first, second, share):
    """The run a share of the way from the first run to the second, every figure interpolated."""
    blend = lambda one, other: one + share * (other - one)
    numbers = {name: blend(getattr(first, name), getattr(second, name))
               for name in ("gain_db", "level", "drift", "vb", "vb_drift")}
    tables = {name: {key: blend(value, getattr(second, name)[key]) for key, value in getattr(first, name).items()}
              for name in ("offsets", "lowest", "swing")}
    return Run(power_dbm=first.power_dbm, **numbers, **tables)


def settle(point, preset, baseline=0.0, runs=SETTLE_RUNS, restore_time=RESTORE_TIME, tolerance=SETTLED_V):
    """Runs at one power until the bias level would move no more than the
    tolerance to its rest; returns the settled run and the count.

    point(vb0, offsets) makes one run from the preset. The distance to rest
    is the drift times the restoring time, which the last two runs measure
    where they give one inside RESTORE_RANGE. The first run of a power
    starts far from its nodes' rest and can read a slope well outside it.
    Until runs of both signs of drift bracket the rest, the next preset
    moves every node by that distance. Once it is bracketed, the next preset
    is the zero of the drift between the two runs nearest it, and the power
    is settled there, with every figure interpolated, when the two lie
    within twice the tolerance or their gains within GAIN_SPREAD_DB. The
    solver's own drift, the baseline, is taken off each run's."""
    vb0, offsets = preset
    last = rising = falling = None
    for count in range(1, runs + 1):
        run = point(vb0, offsets)
        drift = run.drift - baseline
        if last is not None and drift != last[1]:
            measured = (last[0] - run.level) / (drift - last[1])
            if RESTORE_RANGE[0] <= measured <= RESTORE_RANGE[1]:
                restore_time = measured
        last = (run.level, drift)
        if abs(drift) * restore_time <= tolerance:
            run.to_rest = drift * restore_time
            return run, count
        if drift > 0 and (rising is None or run.level > rising[0].level):
            rising = (run, drift)
        if drift < 0 and (falling is None or run.level < falling[0].level):
            falling = (run, drift)

        if rising and falling:
            share = rising[1] / (rising[1] - falling[1])
            close = abs(falling[0].level - rising[0].level) <= 2 * tolerance
            if close or abs(falling[0].gain_db - rising[0].gain_db) <= GAIN_SPREAD_DB:
                return mix(rising[0], falling[0], share), count
            target = rising[0].level + share * (falling[0].level - rising[0].level)
        else:
            target = run.level + drift * restore_time
        step = float(np.clip(target - run.level, -LARGEST_STEP_V, LARGEST_STEP_V))
        vb0, offsets = run.vb + step, run.offsets
    raise NotSettled(f"the bias still drifts {drift * 1e-3:+.1f} mV/us after {runs} runs at {run.power_dbm:.2f} dBm")


def settle_offsets(point, offsets, runs=SETTLE_RUNS, tolerance=OFFSET_TOLERANCE_V):
    """Runs that carry the node offsets over until none moves more than the
    tolerance in a run, for the copy whose VB port is held at ground and so
    has no slow bias to settle."""
    for count in range(1, runs + 1):
        run = point(0.0, offsets)
        moved = max(abs(run.offsets[node] - offsets[node]) for node in RF_NODES)
        if moved <= tolerance:
            return run, count
        offsets = run.offsets
    raise NotSettled(f"the node offsets still move {moved * 1e3:.1f} mV after {runs} runs at {run.power_dbm:.2f} dBm")


# ==============================================================================
# 1 dB point
# ==============================================================================
def crossing(powers, gains, reference):
    """Power where the gain first falls 1 dB below the reference, interpolated, and the index above it;
    None and "below" or "above" where no pair of runs brackets it."""
    order = np.argsort(powers)
    powers, compression = np.asarray(powers, float)[order], reference - np.asarray(gains, float)[order]
    if compression[0] >= 1:
        return None, "below"
    for index in range(1, len(powers)):
        if compression[index] >= 1:
            share = (1 - compression[index - 1]) / (compression[index] - compression[index - 1])
            return float(powers[index - 1] + share * (powers[index] - powers[index - 1])), index
    return None, "above"


def next_power(runs, reference, where):
    """A secant on compression through the two runs nearest the open side, or the assumed slope."""
    ordered = sorted(runs, key=lambda run: run.power_dbm)
    pair = ordered[-2:] if where == "above" else ordered[:2]
    compression = [reference - run.gain_db for run in pair]
    slope = COMPRESSION_SLOPE
    if len(pair) == 2 and pair[1].power_dbm != pair[0].power_dbm:
        measured = (compression[1] - compression[0]) / (pair[1].power_dbm - pair[0].power_dbm)
        if measured > 0.05:
            slope = measured
    last = pair[-1] if where == "above" else pair[0]
    step = float(np.clip((1 - (reference - last.gain_db)) / slope, -LARGEST_POWER_STEP_DB, LARGEST_POWER_STEP_DB))
    return last.power_dbm + step


def nearest_preset(runs, power_dbm):
    """The end state of the settled run nearest in power as the next preset,
    its level moved along the line through the two nearest runs."""
    ordered = sorted(runs, key=lambda run: abs(run.power_dbm - power_dbm))
    nearest, shift = ordered[0], 0.0
    if len(ordered) > 1 and ordered[1].power_dbm != nearest.power_dbm:
        slope = (nearest.level - ordered[1].level) / (nearest.power_dbm - ordered[1].power_dbm)
        shift = float(np.clip(slope * (power_dbm - nearest.power_dbm), -LARGEST_STEP_V, LARGEST_STEP_V))
    return nearest.vb + shift, nearest.offsets


def search(steady, reference, start_dbm, powers=POWERS):
    """Settled powers from the start until the 1 dB point is bracketed closely; returns it and the runs.

    steady(power, preset) returns a settled run. The answer is interpolated
    between the two runs either side of 1 dB once they lie within SPAN_DB or
    one of them is within CLOSE_DB of 1 dB. Where every run lies on one side
    and the nearest is within CLOSE_DB, the secant's next step is the answer."""
    settled, power = [], start_dbm
    for _ in range(powers):
        if power > HIGHEST_DBM:
            break
        settled.append(steady(power, nearest_preset(settled or [reference], power)))
        found, where = crossing([run.power_dbm for run in settled], [run.gain_db for run in settled],
                                reference.gain_db)
        if found is None:
            power = next_power(settled, reference.gain_db, where)
            ordered = sorted(settled, key=lambda run: run.power_dbm)
            end = ordered[0] if where == "below" else ordered[-1]
            if abs(reference.gain_db - end.gain_db - 1) <= CLOSE_DB:
                return power, (end, ordered[1] if where == "below" else ordered[-2]) if len(ordered) > 1 else (end, end)
            continue
        ordered = sorted(settled, key=lambda run: run.power_dbm)
        low, high = ordered[where - 1], ordered[where]
        if high.power_dbm - low.power_dbm <= SPAN_DB or min(abs(reference.gain_db - run.gain_db - 1)
                                                            for run in (low, high)) <= CLOSE_DB:
            return found, (low, high)
        power = found
    raise MeasureError(f"the settled gain is not 1 dB compressed closely enough between "
                       f"{min([run.power_dbm for run in settled] or [start_dbm]):.2f} and "
                       f"{max([run.power_dbm for run in settled] or [start_dbm]):.2f} dBm")


def between(pair, found, value):
    """A figure of the two bracketing runs, interpolated to the 1 dB point."""
    low, high = sorted(pair, key=lambda run: run.power_dbm)
    if high.power_dbm == low.power_dbm:
        return value(low)
    share = (found - low.power_dbm) / (high.power_dbm - low.power_dbm)
    return value(low) + share * (value(high) - value(low))


# ==============================================================================
# Bench
# ==============================================================================
class Bench:
    def __init__(self, folder, header, netlist, grounded=False):
        self.folder, self.header, self.netlist, self.grounded = folder, header, netlist, grounded
        self.kind = "grounded" if grounded else "biased"
        self.numbers = itertools.count(1)
        self.runs = 0
        self.baseline = 0.0

    def point(self, power_dbm, preset=None):
        number = next(self.numbers)
        self.runs += 1
        name = f"{self.kind}{number:02d}"
        values = {"p_in": power_dbm, "tstop": RUN_TIME}
        if preset is not None:
            vb0, offsets = preset
            values |= {"vb0": vb0} | {f"off_{node}": offsets[node] for node in RF_NODES}
        deck = spicerun.compose(GROUNDED_DECK if self.grounded else DECK, values, self.header, self.netlist,
                                keep_ic=preset is not None)
        run = analyse(spicerun.simulate(self.folder / name, deck, "point.txt"), power_dbm)
        print(f"# {name}: {power_dbm:.2f} dBm, vb {run.vb:.4f} V, level {run.level:.4f} V, "
              f"drift {run.drift * 1e-3:+.2f} mV/us, gain {run.gain_db:.3f} dB", file=sys.stderr)
        return run

    def small_signal(self):
        """The run from the operating point, whose drift is the solver's own."""
        run = self.point(SMALL_SIGNAL_DBM)
        if abs(run.drift) * RESTORE_TIME > SETTLED_V:
            raise MeasureError(f"the bias drifts {run.drift * 1e-3:+.2f} mV/us at {SMALL_SIGNAL_DBM} dBm")
        self.baseline, self.reference = run.drift, run
        return run

    def steady(self, power_dbm, preset):
        point = lambda vb0, offsets: self.point(power_dbm, (vb0, offsets))
        if self.grounded:
            run, count = settle_offsets(point, preset[1])
        else:
            run, count = settle(point, preset, self.baseline)
        print(f"# {self.kind} {power_dbm:.2f} dBm settled in {count} runs", file=sys.stderr)
        return run

    def p1db(self, reference, start_dbm):
        return search(self.steady, reference, start_dbm)


def report(prefix, found, pair, reference):
    pick = lambda value: between(pair, found, value)
    wrdata.emit(f"{prefix}p1db_in_dbm", found)
    wrdata.emit(f"{prefix}small_signal_loss_db", -reference.gain_db)
    wrdata.emit(f"{prefix}vb_shift_mv", 1e3 * pick(lambda run: run.vb - reference.vb))
    wrdata.emit(f"{prefix}vb_drift_mv_per_us", 1e-3 * pick(lambda run: run.vb_drift))
    wrdata.emit(f"{prefix}bias_drift_mv_per_us", 1e-3 * max(abs(run.drift) for run in pair))
    wrdata.emit(f"{prefix}bias_to_rest_mv", 1e3 * max(abs(run.to_rest) for run in pair))
    for node in SWING_NODES:
        wrdata.emit(f"{prefix}swing_{node}_v", pick(lambda run: run.swing[node]))
        wrdata.emit(f"{prefix}lowest_{node}_v", pick(lambda run: run.lowest[node]))


def curve_powers(text):
    """Powers in dBm from START:STOP:STEP, both ends included."""
    try:
        start, stop, step = (float(word) for word in text.split(":"))
    except ValueError:
        raise MeasureError(f"the curve takes START:STOP:STEP in dBm, not {text!r}") from None
    if not step > 0 or stop < start or stop > HIGHEST_DBM:
        raise MeasureError(f"the curve {text!r} needs a positive step, a stop above its start and at most "
                           f"{HIGHEST_DBM} dBm")
    count = int(np.floor((stop - start) / step + 1e-9)) + 1
    return [round(start + index * step, 6) for index in range(count)]


def curve(bench, powers, path):
    """Settled runs over the powers in rising order, each preset from the last, written as CSV.

    The curve ends at the first power that fails to run or to settle, which
    keeps its row with the reason."""
    reference = bench.small_signal()
    rows, last = [], reference
    for power in sorted(powers):
        before = bench.runs
        try:
            last = bench.steady(power, (last.vb, last.offsets))
        except MeasureError as error:
            rows.append([power] + [""] * 6 + [bench.runs - before, f"failed: {error}"])
            break
        rows.append([power, last.gain_db, reference.gain_db - last.gain_db, 1e3 * (last.vb - reference.vb),
                     1e-3 * last.drift, last.lowest["txi"], last.lowest["anti"], bench.runs - before, "settled"])
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(CURVE_COLUMNS)
        writer.writerows([[f"{value:.4f}" if isinstance(value, float) else value for value in row] for row in rows])
    settled = [row for row in rows if row[-1] == "settled"]
    if not settled:
        raise MeasureError("no power of the curve settled")
    found, _ = crossing([row[0] for row in settled], [row[1] for row in settled], reference.gain_db)
    wrdata.emit("small_signal_loss_db", -reference.gain_db)
    wrdata.emit("curve_highest_settled_dbm", max(row[0] for row in settled))
    if found is not None:
        wrdata.emit("curve_p1db_in_dbm", found)


def main():
    parser = argparse.ArgumentParser()
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--compare", action="store_true", help="the switch and its copy with VB at ground")
    choice.add_argument("--curve", metavar="START:STOP:STEP", help="settled runs over these powers, to curve.csv")
    arguments = parser.parse_args()
    powers = curve_powers(arguments.curve) if arguments.curve else None
    folder = wrdata.run_folder()
    header, netlist = spicerun.corner_files()
    biased = Bench(folder, header, netlist)
    grounded = Bench(folder, header, netlist, grounded=True)

    # The switch and its grounded copy share nothing, so they run side by side.
    pool = ThreadPoolExecutor(max_workers=1)
    try:
        if powers:
            curve(biased, powers, folder / "curve.csv")
        else:
            reference = biased.small_signal()
            start = onset_dbm(reference) + ABOVE_ONSET_DB
            if arguments.compare:
                copy = pool.submit(lambda: grounded.p1db(grounded.small_signal(), start - GROUNDED_BELOW_DB))
            found, pair = biased.p1db(reference, start)
            report("", found, pair, reference)
            if arguments.compare:
                found_grounded, pair_grounded = copy.result()
                report("grounded_", found_grounded, pair_grounded, grounded.reference)
                wrdata.emit("p1db_grounded_dbm", found_grounded)
                wrdata.emit("p1db_gain_db", found - found_grounded)
    except BaseException:
        spicerun.stop_running()
        raise
    finally:
        pool.shutdown()
    print(f"# {biased.runs + grounded.runs} fixed-power runs, {spicerun.cpu_seconds():.0f} s of ngspice CPU",
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"p1db: {error}", file=sys.stderr)
        sys.exit(1)
