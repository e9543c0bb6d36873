# ------------------------------------------------------------------------------
# p1db_steady.py   Steady-state input P1dB with a settled bias
# ------------------------------------------------------------------------------
"""The source is an ideal tone behind 50 ohm, so the available power is
|V_source|^2 / (8 * 50) and the transducer gain is 4 |V_out|^2 / |V_source|^2.
Each power is a short fixed-power run from a preset bias vb and RF node
offsets. The bias is searched until it no longer drifts, since the divider
behind vb settles in microseconds, far longer than any run."""

import argparse
import csv
import itertools
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import tones, wrdata
from .wrdata import MeasureError

ROOT = Path(__file__).resolve().parents[1]
POINT_DECK = ROOT / "benches" / "p1db_point.sp"
GROUNDED_DECK = ROOT / "benches" / "p1db_point_grounded.sp"

TONE = 5.8e9
RESISTANCE = 50.0
RF_NODES = ("txi", "anti", "rxi", "tss", "rss")
SWING_NODES = ("txi", "anti")
HARMONICS = TONE * np.arange(1, 4)

# Fixed-power runs
SMALL_SIGNAL_DBM = 0.0
RUN_TIME = 40e-9
DRIFT_WINDOW = 20e-9
GAIN_WINDOW = 10e-9
END_WINDOW = 2e-9
PROCESSES = 2

# Bias search at one power
TOLERANCE_V = 10e-3
ITERATIONS = 10
BIAS_TIME_CONSTANT = 3e-6
FIRST_SLOPE = -1.0
LARGEST_STEP_V = 0.15
GAIN_TOLERANCE_DB = 0.02
GAIN_SPREAD_DB = 0.05
GAIN_SPAN_V = 0.3
BASELINE_LIMIT_V = 30e-3
BIAS_RANGE_V = (0.2, 3.3)
LEAST_SLOPE = -0.2

# Power search
ABOVE_ONSET_DB = 3.0
SHIFT_SCALE_DB = 1.2
COMPRESSION_SLOPE = 0.5
COMPRESSION_TOLERANCE_DB = 0.1
SPAN_DB = 1.0
LARGEST_POWER_STEP_DB = 3.0
HIGHEST_DBM = 30.0
POWERS = 6

# Junction onset
ONSET_V = -0.45
ONSET_TOLERANCE_V = 25e-3
ONSET_RUNS = 4

# Compression curve
CURVE_TABLE = "curve.csv"
CURVE_AHEAD_DB = 2.0
CURVE_COLUMNS = ("power_dbm", "kind", "bias", "status", "gain_db", "compression_db", "vb_shift_mv",
                 "lowest_txi_v", "lowest_anti_v", "runs")


# ==============================================================================
# Deck writing and running
# ==============================================================================
def localize(line, folder):
    """An .include line with its relative path made absolute."""
    match = re.match(r'(?i)(\s*\.include\s+)"?([^"\s]+)"?\s*$', line)
    if not match or Path(match[2]).is_absolute():
        return line
    return f'{match[1]}"{(folder / match[2]).resolve()}"'


def standard_cells():
    """The kit's standard-cell netlist, for the enable buffers, which the listed cells leave out."""
    root = os.environ.get("PDK_ROOT")
    path = Path(root or "", "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    if not root or not path.is_file():
        raise MeasureError(f"no standard-cell netlist at {path}")
    return path


def compose(template, values, header, netlist, keep_ic=True):
    """The template deck behind the corner's header and netlist, with values set ahead of .control."""
    lines = template.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{template}: empty deck")
    out = [lines[0], f'.include "{header}"', f'.include "{netlist}"', f'.include "{standard_cells()}"']
    in_ic = False
    for line in lines[1:]:
        lowered = line.strip().lower()
        in_ic = lowered.startswith(".ic") or (in_ic and lowered.startswith("+"))
        if in_ic and not keep_ic:
            continue
        if lowered == ".control" and values:
            out.append(".param " + " ".join(f"{name}={value:.6g}" for name, value in values.items()))
        out.append(localize(line, template.parent))
    return "\n".join(out) + "\n"


SPICE_ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                         r"unable to open|undefined parameter|no such vector|"
                         r"too (few|many) parameters for subcircuit|is not a valid .* line")


def check_log(text, source):
    """Raise on any line of an ngspice log that voids its results."""
    found = SPICE_ERROR.search(text)
    if found:
        line = text[found.start():].splitlines()[0].strip()
        raise MeasureError(f"{source}: ngspice: {line[:160]}")
    if "No. of Data Rows" not in text:
        raise MeasureError(f"{source}: ngspice ran no transient")


RUNNING = set()


def simulate(folder, deck_text, table_name, retry=True):
    """Run one deck in its own folder and return its table.

    Far above the 1 dB point the solver can stop with "Timestep too small" on
    a supply branch. Such a run is made once more with half the maximum step,
    which passed where the first did not."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(deck_text)
    table = folder / table_name
    table.unlink(missing_ok=True)

    # signoff's environment names the start-up file that loads the kit's models on one thread.
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=os.environ.copy())
        RUNNING.add(process)
        try:
            status = process.wait()
        finally:
            RUNNING.discard(process)
    text = (folder / "run.log").read_text(errors="replace")
    finer = halve_step(deck_text)
    if retry and "Timestep too small" in text and finer != deck_text:
        print(f"# {folder.name}: timestep too small, run again with half the maximum step", file=sys.stderr)
        return simulate(folder, finer, table_name, retry=False)
    if status != 0:
        check_log(text, folder.name)
        raise MeasureError(f"{folder.name}: ngspice exit status {status}")
    check_log(text, folder.name)
    return wrdata.read(table)


def halve_step(deck_text):
    """The deck with the maximum step of its .tran line halved."""
    def half(match):
        step = float(match[2])
        return f"{match[1]}{step / 2:g}p"
    return re.sub(r"(?im)^(\.tran\s+\S+\s+\S+\s+\S+\s+)([0-9.]+)p\s*$", half, deck_text, count=1)


def stop_running():
    """End the ngspice runs this bench started, once a result is already lost."""
    for process in list(RUNNING):
        process.terminate()


# ==============================================================================
# One fixed-power run
# ==============================================================================
@dataclass
class Run:
    power_dbm: float
    vb0: float
    gain_db: float
    drift: float
    vb: float
    offsets: dict
    swing: dict = field(default_factory=dict)
    lowest: dict = field(default_factory=dict)
    level: dict = field(default_factory=dict)


def drift_rate(time, vb, start, stop):
    """Slope of vb in V/s by least squares over the window, with the tone and two harmonics taken out."""
    cycles = int((stop - start) * TONE)
    if cycles < 8:
        raise MeasureError("the drift window holds too few cycles")
    start = stop - cycles / TONE
    grid, samples = tones.uniform(time, vb, start, stop, cycles * 32)
    centred = grid - grid.mean()
    columns = [np.ones_like(grid), centred]
    for frequency in HARMONICS:
        columns += [np.cos(2 * np.pi * frequency * grid), np.sin(2 * np.pi * frequency * grid)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return float(solution[1])


def analyse(table, power_dbm, vb0):
    """Gain, vb drift and level, node offsets, swings, levels and lows of one fixed-power run."""
    time = wrdata.column(table, "time")
    stop = time[-1]
    if stop < DRIFT_WINDOW + GAIN_WINDOW:
        raise MeasureError(f"the run ends at {stop * 1e9:.1f} ns, short of the drift and gain windows")
    period = 1 / TONE
    gain_start = stop - int(GAIN_WINDOW / period) * period
    source = abs(tones.fit(time, wrdata.column(table, "src_tx"), TONE, gain_start, stop)[1][0])
    output = abs(tones.fit(time, wrdata.column(table, "ant"), TONE, gain_start, stop)[1][0])
    if source <= 0 or output <= 0:
        raise MeasureError(f"no tone at {power_dbm:.2f} dBm")
    delivered = 10 * np.log10(source ** 2 / (8 * RESISTANCE) / 1e-3)
    if abs(delivered - power_dbm) > 0.05:
        raise MeasureError(f"the source gives {delivered:.2f} dBm, not {power_dbm:.2f} dBm")

    vb = wrdata.column(table, "vb")
    end_start = stop - int(END_WINDOW / period) * period
    vb_end = tones.fit(time, vb, HARMONICS, end_start, stop)[0]
    offsets = {node: float(tones.fit(time, wrdata.column(table, node), HARMONICS, end_start, stop)[0] - vb_end)
               for node in RF_NODES}
    run = Run(power_dbm=power_dbm, vb0=vb0, gain_db=float(20 * np.log10(2 * output / source)),
              drift=drift_rate(time, vb, stop - DRIFT_WINDOW, stop),
              vb=float(tones.fit(time, vb, HARMONICS, gain_start, stop)[0]), offsets=offsets)

    inside = time >= gain_start
    for node in SWING_NODES:
        wave = wrdata.column(table, node)
        level, tone = tones.fit(time, wave, TONE, gain_start, stop)
        run.swing[node] = float(abs(tone[0]))
        run.level[node] = float(level)
        run.lowest[node] = float(np.min(wave[inside]))
    return run


# ==============================================================================
# Bias search
# ==============================================================================
class NotSettled(MeasureError):
    """A bias search that ran out of runs, as opposed to a run that failed."""


def secant(drift, start, slope, tolerance=TOLERANCE_V, iterations=ITERATIONS, largest_step=LARGEST_STEP_V,
           bounds=BIAS_RANGE_V, least_slope=LEAST_SLOPE, close=None):
    """Search x for drift(x)[0] = 0 from a start and a first slope; returns the last x, its result and the slope.

    The drift is the shift of x per time constant of the divider, which
    falls with x at least as steeply as least_slope. A run therefore places
    the root on one side of it and within drift / least_slope of it, so the
    root lies in an interval that every run narrows, above or below the
    start. Each step is a secant through the last two runs, or along the
    given slope while only one is known or when the two give a slope of the
    wrong sign. A step that would leave the interval, or follows two runs
    that failed to halve it, goes to its middle instead. A run is settled
    once its drift is within the tolerance, or once runs of both signs lie
    within twice the tolerance of each other, when the one nearer the root
    interpolated between them is taken. An interval that closes without a
    root, as from a drift that never crosses zero, fails. Where close is
    given, runs of both signs whose results it finds close enough end the
    search the same way, at any distance.
    A drift function may return a third item, the x that its value belongs
    to, where a run has moved away from its start, and the next start is
    then set back by the last run's move."""
    if slope >= 0:
        raise ValueError("the first slope must be negative")
    low, high = bounds
    x, previous, widths = start, None, [high - low]
    below = above = None
    for _ in range(iterations):
        value, result, *reached = drift(x)
        moved = reached[0] - x if reached else 0.0
        x += moved
        if abs(value) <= tolerance:
            return x, result, slope
        if previous is not None and x != previous[0]:
            measured = (value - previous[1]) / (x - previous[0])
            if measured < 0:
                slope = measured
        previous = (x, value)

        # Runs either side of the root
        if value > 0 and (below is None or x > below[0]):
            below = (x, value, result)
        if value < 0 and (above is None or x < above[0]):
            above = (x, value, result)
        bracketed = below is not None and above is not None
        if bracketed and (0 <= above[0] - below[0] <= 2 * tolerance
                          or close is not None and close(below[2], above[2])):
            root = below[0] - below[1] * (above[0] - below[0]) / (above[1] - below[1])
            nearest = min(below, above, key=lambda end: abs(end[0] - root))
            return nearest[0], nearest[2], slope

        # Interval that holds the root
        reach = x - value / least_slope
        low, high = (max(low, x), min(high, reach)) if value > 0 else (max(low, reach), min(high, x))
        if high - low < tolerance / 2:
            raise NotSettled(f"no settled bias between {bounds[0]:.2f} and {bounds[1]:.2f} V "
                             f"(drift {value * 1e3:+.1f} mV per time constant at {x:.3f} V)")
        widths.append(high - low)

        target = x + float(np.clip(-value / slope, -largest_step, largest_step))
        stalled = len(widths) > 3 and widths[-1] > widths[-3] / 2
        if stalled or not low < target < high:
            target = x + float(np.clip((low + high) / 2 - x, -largest_step, largest_step))

        # The next run is preset short of the target by what the last run moved on its own.
        x = target - moved
    raise NotSettled(f"the bias search did not settle in {iterations} runs (root between {low:.3f} and {high:.3f} V)")


def settle_offsets(point, offsets, tolerance=TOLERANCE_V, iterations=ITERATIONS):
    """Runs that carry the RF node offsets over until no offset moves more than the tolerance.

    With VB held at ground there is no slow bias to search, only the nodes'
    own R_B*C_B, so each run starts where the last one ended."""
    for _ in range(iterations):
        run = point(offsets)
        moved = max(abs(run.offsets[node] - offsets.get(node, 0.0)) for node in RF_NODES)
        if moved <= tolerance:
            return run
        offsets = run.offsets
    raise MeasureError(f"the node offsets did not settle in {iterations} runs (last move {moved * 1e3:.1f} mV)")


class Bench:
    def __init__(self, folder, header, netlist, grounded=False):
        self.folder, self.header, self.netlist, self.grounded = folder, header, netlist, grounded
        self.numbers = itertools.count(1)
        self.count = 0
        self.baseline = 0.0

    def run_point(self, power_dbm, vb0, offsets):
        number = next(self.numbers)
        self.count = max(self.count, number)
        name = f"{'grounded' if self.grounded else 'point'}{number:02d}"
        values = {"p_in": power_dbm, "tstop": RUN_TIME}
        if vb0 is not None:
            values["vb0"] = vb0
            values |= {f"off_{node}": offsets.get(node, 0.0) for node in RF_NODES}
        deck = compose(GROUNDED_DECK if self.grounded else POINT_DECK, values, self.header, self.netlist,
                       keep_ic=vb0 is not None)
        table = simulate(self.folder / name, deck, "point.txt")
        run = analyse(table, power_dbm, vb0)
        print(f"# {name}: {power_dbm:.2f} dBm, vb0 {vb0 if vb0 is not None else float('nan'):.4f} V, "
              f"drift {run.drift * 1e-3:+.3f} mV/us, vb {run.vb:.4f} V, gain {run.gain_db:.3f} dB, "
              f"lowest {min(run.lowest.values()):.3f} V", file=sys.stderr)
        return run

    def steady(self, power_dbm, vb0, offsets, slope):
        """Settled run at one power: the bias search from a guess, or the offsets alone with VB at ground."""
        if self.grounded:
            return settle_offsets(lambda carried: self.run_point(power_dbm, 0.0, carried), offsets), slope
        state = {"offsets": dict(offsets)}
        runs = []

        # vb can move by tenths of a volt in one run far from its settled
        # level, so the drift is taken at the level reached, not the preset.
        # The small-signal run's drift, where nothing conducts, is the
        # solver's own and is taken off every run's.
        def drift(x):
            run = self.run_point(power_dbm, x, state["offsets"])
            state["offsets"] = run.offsets
            runs.append(run)
            return (run.drift - self.baseline) * BIAS_TIME_CONSTANT, run, run.vb

        # Far above the onset the drift turns steep while the gain hardly
        # moves with the bias, so runs of both signs whose gains agree end it.
        agree = lambda one, other: abs(one.gain_db - other.gain_db) <= GAIN_TOLERANCE_DB
        try:
            _, run, slope = secant(drift, vb0, slope, close=agree)
        except NotSettled:
            run = gain_settled(runs)
            print(f"# {power_dbm:.2f} dBm: bias not settled, gain within {GAIN_SPREAD_DB} dB "
                  f"over {len(runs)} runs", file=sys.stderr)
        return run, slope

    def small_signal(self):
        """Run from the operating point, which is steady with no conduction."""
        run = self.run_point(SMALL_SIGNAL_DBM, None, {})
        if abs(run.drift * BIAS_TIME_CONSTANT) > BASELINE_LIMIT_V:
            raise MeasureError(f"vb drifts {run.drift * 1e-3:.3f} mV/us at {SMALL_SIGNAL_DBM} dBm")
        self.baseline = run.drift
        return run


def gain_settled(runs, spread=GAIN_SPREAD_DB, span=GAIN_SPAN_V):
    """The run of least drift where the bias search found no root but every
    run gave the same gain within spread over at least span of bias, so that
    the compression does not depend on where the bias settles; otherwise
    NotSettled."""
    if len(runs) < 2:
        raise NotSettled("the bias search gave fewer than two runs")
    gains = [run.gain_db for run in runs]
    biases = [run.vb for run in runs]
    if max(gains) - min(gains) > spread or max(biases) - min(biases) < span:
        raise NotSettled(f"the bias did not settle, and the gain moved {max(gains) - min(gains):.3f} dB "
                         f"over {max(biases) - min(biases):.3f} V of bias")
    return min(runs, key=lambda run: abs(run.drift))


# ==============================================================================
# Junction onset
# ==============================================================================
def onset_step(run, threshold=ONSET_V):
    """Power at which the first of txi and anti would reach the threshold, scaling each node's swing from the run."""
    powers = []
    for node in SWING_NODES:
        headroom, reach = run.level[node] - threshold, run.level[node] - run.lowest[node]
        if headroom <= 0:
            return run.power_dbm if reach > 0 else float("-inf")
        if reach <= 0:
            raise MeasureError(f"{node} has no swing at {run.power_dbm:.2f} dBm")
        powers.append(run.power_dbm + 20 * np.log10(headroom / reach))
    return float(min(powers))


def junction_onset(point, reference, threshold=ONSET_V, tolerance=ONSET_TOLERANCE_V, runs=ONSET_RUNS):
    """Incident power at which txi or anti first falls below the threshold, at the small-signal bias.

    Below the onset nothing conducts, so the settled bias is the small-signal
    one and each run starts from it. The swing is scaled from the last run to
    the next power until the lower node lands within the tolerance."""
    run = reference
    for _ in range(runs):
        power = onset_step(run, threshold)
        if not np.isfinite(power):
            raise MeasureError(f"a node already sits below {threshold} V")
        run = point(power)
        if abs(min(run.lowest.values()) - threshold) <= tolerance:
            return onset_step(run, threshold), run
    raise MeasureError(f"the junction onset was not found in {runs} runs (last lowest {min(run.lowest.values()):.3f} V)")


# ==============================================================================
# Steady 1 dB point
# ==============================================================================
def crossing(powers, gains, reference):
    """Power where the gain first falls 1 dB below the reference, interpolated; None below or above the range."""
    order = np.argsort(powers)
    powers, compression = np.asarray(powers, float)[order], reference - np.asarray(gains, float)[order]
    if compression[0] >= 1:
        return None, "below"
    for index in range(1, len(powers)):
        if compression[index] >= 1:
            share = (1 - compression[index - 1]) / (compression[index] - compression[index - 1])
            return float(powers[index - 1] + share * (powers[index] - powers[index - 1])), index
    return None, "above"


def interpolate(powers, values, power):
    order = np.argsort(powers)
    return float(np.interp(power, np.asarray(powers, float)[order], np.asarray(values, float)[order]))


def guess(solved, power_dbm, reference, onset_dbm=None):
    """Start of the bias search: the nearest solved bias, moved along the shift's trend with power.

    Given the junction onset and only one solved run above it, the shift is
    taken to grow e-fold every SHIFT_SCALE_DB above the onset and is scaled
    from that run, since a straight line from the reference falls far short."""
    known = sorted(solved, key=lambda run: abs(run.power_dbm - power_dbm))[:2]
    nearest = known[0]
    alone = len(known) < 2 or known[1] is reference or known[1].power_dbm <= (onset_dbm or 0.0)
    if onset_dbm is not None and nearest is not reference and nearest.power_dbm > onset_dbm and alone:
        growth = lambda power: np.expm1(max(power - onset_dbm, 0.0) / SHIFT_SCALE_DB)
        vb0 = reference.vb + (nearest.vb - reference.vb) * growth(power_dbm) / growth(nearest.power_dbm)
        return float(vb0), nearest.offsets
    if len(known) < 2 or known[1].power_dbm == nearest.power_dbm:
        return nearest.vb, nearest.offsets

    # A rising shift is followed, but a falling one is not carried on,
    # because the bias can fall with power and then rise again.
    trend = (nearest.vb - known[1].vb) / (nearest.power_dbm - known[1].power_dbm)
    vb0 = nearest.vb + max(trend, 0.0) * (power_dbm - nearest.power_dbm)
    return vb0, nearest.offsets


def next_power(near, reference, where):
    """Next power of the search: a secant on compression through the two runs nearest 1 dB, or the assumed slope."""
    compression = lambda run: reference - run.gain_db
    ordered = sorted(near, key=lambda run: run.power_dbm)
    pair = ordered[-2:] if where == "above" else ordered[:2]
    slope = COMPRESSION_SLOPE
    if len(pair) == 2 and pair[1].power_dbm != pair[0].power_dbm:
        measured = (compression(pair[1]) - compression(pair[0])) / (pair[1].power_dbm - pair[0].power_dbm)
        if measured > 0.05:
            slope = measured
    last = pair[-1] if where == "above" else pair[0]
    step = float(np.clip((1 - compression(last)) / slope, -LARGEST_POWER_STEP_DB, LARGEST_POWER_STEP_DB))
    return last.power_dbm + step


def search(steady, reference, start_dbm, powers=POWERS, onset_dbm=None):
    """Settled runs from a first guess until the 1 dB point is bracketed closely, by a secant on compression.

    The answer is interpolated between the two runs either side of 1 dB,
    once they lie within SPAN_DB or one of them is within
    COMPRESSION_TOLERANCE_DB of 1 dB."""
    solved, slope, near = [reference], FIRST_SLOPE, []
    power = start_dbm
    for _ in range(powers):
        if power > HIGHEST_DBM:
            break
        vb0, offsets = guess(solved, power, reference, onset_dbm)
        run, slope = steady(power, vb0, offsets, slope)
        solved.append(run)
        near.append(run)
        found, where = crossing([run.power_dbm for run in near], [run.gain_db for run in near], reference.gain_db)
        if found is not None:
            ordered = sorted(near, key=lambda run: run.power_dbm)
            low, high = ordered[where - 1], ordered[where]
            closest = min(abs(reference.gain_db - run.gain_db - 1) for run in (low, high))
            if high.power_dbm - low.power_dbm <= SPAN_DB or closest <= COMPRESSION_TOLERANCE_DB:
                return found, near
            power = found
        else:
            # A lowest run just past 1 dB needs no run below it: the secant's step is the answer.
            power = next_power(near, reference.gain_db, where)
            lowest = min(near, key=lambda run: run.power_dbm)
            if where == "below" and reference.gain_db - lowest.gain_db - 1 <= COMPRESSION_TOLERANCE_DB:
                return power, near
    if not near:
        raise MeasureError(f"the search would start at {start_dbm:.2f} dBm, above {HIGHEST_DBM} dBm")
    raise MeasureError(f"the steady gain is not 1 dB compressed between {min(run.power_dbm for run in near):.2f} "
                       f"and {max(run.power_dbm for run in near):.2f} dBm, or not closely enough")


# ==============================================================================
# Compression curve
# ==============================================================================
def curve_powers(text, highest=HIGHEST_DBM):
    """Powers in dBm from START:STOP:STEP, both ends included."""
    try:
        start, stop, step = (float(word) for word in text.split(":"))
    except ValueError:
        raise MeasureError(f"the curve takes START:STOP:STEP in dBm, not {text!r}") from None
    if not step > 0 or stop < start or stop > highest:
        raise MeasureError(f"the curve {text!r} needs a positive step, a stop above its start and at most {highest} dBm")
    count = int(np.floor((stop - start) / step + 1e-9)) + 1
    return [round(start + index * step, 6) for index in range(count)]


def settled_at_reference(run, tolerance=TOLERANCE_V, time_constant=BIAS_TIME_CONSTANT):
    """Whether a run from the small-signal bias stays there, as it does until the junctions conduct.

    Only a rise counts. Below the onset vb falls by up to about 15 mV/us
    while the node offsets of the small-signal run relax within R_B*C_B, and
    with nothing conducting the settled bias is the small-signal one."""
    return run.drift * time_constant <= tolerance


def curve_row(run, reference, kind, bias, runs):
    return {"power_dbm": run.power_dbm, "kind": kind, "bias": bias, "status": "settled", "gain_db": run.gain_db,
            "compression_db": reference.gain_db - run.gain_db, "vb_shift_mv": 1e3 * (run.vb - reference.vb),
            "lowest_txi_v": run.lowest["txi"], "lowest_anti_v": run.lowest["anti"], "runs": runs}


def curve(at_reference, steady, reference, powers, onset_dbm=None, count=lambda: 0):
    """Settled rows over the powers in rising order, ending at the first power whose bias search does not settle.

    Each power is first run from the small-signal bias, which is its settled
    bias while nothing conducts. From the first power where that run drifts,
    every higher power is searched like a P1dB point."""
    rows, solved, slope, searching = [], [reference], FIRST_SLOPE, False
    for power in sorted(powers):
        if not searching:
            run = at_reference(power)
            if settled_at_reference(run):
                rows.append(curve_row(run, reference, "curve", "small-signal", 1))
                continue
            searching = True
        vb0, offsets = guess(solved, power, reference, onset_dbm)
        before = count()
        try:
            run, slope = steady(power, vb0, offsets, slope)
        except NotSettled as error:
            rows.append({name: "" for name in CURVE_COLUMNS} | {"power_dbm": power, "kind": "curve", "bias": "searched",
                                                                "status": f"not settled: {error}",
                                                                "runs": count() - before})
            break
        solved.append(run)
        rows.append(curve_row(run, reference, "curve", "searched", count() - before))
    return rows


def write_curve(path, rows):
    """The rows as CSV, numbers to four decimals, a failed row's figures left empty."""
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(CURVE_COLUMNS)
        for row in rows:
            writer.writerow([f"{row[name]:.4f}" if isinstance(row[name], float) else row[name] for name in CURVE_COLUMNS])


def curve_figures(rows, reference):
    """The figures a curve prints: its 1 dB point where it reaches one, and the last settled power."""
    settled = [row for row in rows if row["kind"] == "curve" and row["status"] == "settled"]
    if not settled:
        raise MeasureError("no power of the curve settled")
    figures = {"small_signal_loss_db": -reference.gain_db,
               "curve_settled_points": float(len(settled)),
               "curve_highest_settled_dbm": max(row["power_dbm"] for row in settled)}
    found, _ = crossing([row["power_dbm"] for row in settled], [row["gain_db"] for row in settled], reference.gain_db)
    if found is not None:
        figures["curve_p1db_in_dbm"] = found
    return figures


# ==============================================================================
# Bench
# ==============================================================================
def first_guess(reference):
    """First power of the search, a fixed step above the linear junction onset."""
    return onset_step(reference) + ABOVE_ONSET_DB


def report(prefix, found, near, reference):
    pick = lambda values: interpolate([run.power_dbm for run in near], values, found)
    wrdata.emit(f"{prefix}p1db_in_dbm", found)
    wrdata.emit(f"{prefix}small_signal_loss_db", -reference.gain_db)
    wrdata.emit(f"{prefix}vb_shift_mv", 1e3 * (pick([run.vb for run in near]) - reference.vb))
    for node in SWING_NODES:
        wrdata.emit(f"{prefix}swing_{node}_v", pick([run.swing[node] for run in near]))
        wrdata.emit(f"{prefix}lowest_{node}_v", pick([run.lowest[node] for run in near]))


def run_curve(bench, pool, powers, folder):
    """The compression curve and the junction onset, written to the run folder and printed."""
    reference = bench.small_signal()
    estimate = onset_step(reference)
    at_reference = lambda power: bench.run_point(power, reference.vb, reference.offsets)

    # The onset and the runs expected to stay at the small-signal bias go
    # first, two at a time. The searches above them then run one at a time,
    # since each starts from the bias of the last.
    onset = pool.submit(junction_onset, at_reference, reference)
    ahead = {power: pool.submit(at_reference, power) for power in powers if power <= estimate + CURVE_AHEAD_DB}
    onset_dbm, onset_run = onset.result()
    ahead = {power: future.result() for power, future in ahead.items()}

    rows = curve(lambda power: ahead[power] if power in ahead else at_reference(power), bench.steady, reference,
                 powers, onset_dbm=estimate, count=lambda: bench.count)
    rows.append(curve_row(onset_run, reference, "onset", "small-signal", "") | {"power_dbm": onset_dbm})
    write_curve(folder / CURVE_TABLE, sorted(rows, key=lambda row: row["power_dbm"]))
    for name, value in curve_figures(rows, reference).items():
        wrdata.emit(name, value)
    wrdata.emit("junction_onset_dbm", onset_dbm)


def main():
    parser = argparse.ArgumentParser()
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--compare", action="store_true", help="also the copy with VB at ground, and the difference")
    choice.add_argument("--curve", metavar="START:STOP:STEP", help=f"settled runs over these powers in dBm, to {CURVE_TABLE}")
    arguments = parser.parse_args()
    powers = curve_powers(arguments.curve) if arguments.curve else None
    folder = wrdata.run_folder()
    header, netlist = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    bench = Bench(folder, header, netlist)
    grounded = Bench(folder, header, netlist, grounded=True)

    # Searches that share nothing run side by side.
    pool = ThreadPoolExecutor(max_workers=PROCESSES)
    try:
        if powers:
            run_curve(bench, pool, powers, folder)
        elif arguments.compare:
            biased_reference = pool.submit(bench.small_signal)
            grounded_reference = pool.submit(grounded.run_point, SMALL_SIGNAL_DBM, 0.0, {})
            # The copy starts where the switch does, since its own onset lies near 0 dBm.
            reference = biased_reference.result()
            start = first_guess(reference)
            biased = pool.submit(search, bench.steady, reference, start, onset_dbm=onset_step(reference))
            copy = grounded_reference.result()
            found_grounded, near_grounded = pool.submit(search, grounded.steady, copy, start).result()
            found, near = biased.result()
            report("", found, near, reference)
            report("grounded_", found_grounded, near_grounded, copy)
            wrdata.emit("p1db_biased_dbm", found)
            wrdata.emit("p1db_grounded_dbm", found_grounded)
            wrdata.emit("p1db_gain_db", found - found_grounded)
        else:
            # The grounded copy runs here too, so that its difference is
            # known at every corner and not only where the stretch row is.
            reference = bench.small_signal()
            start = first_guess(reference)
            onset = pool.submit(junction_onset, lambda power: bench.run_point(power, reference.vb, reference.offsets),
                                reference)
            settled = pool.submit(search, bench.steady, reference, start, onset_dbm=onset_step(reference))
            onset_dbm, _ = onset.result()
            copy = grounded.run_point(SMALL_SIGNAL_DBM, 0.0, {})
            found_grounded, _ = search(grounded.steady, copy, start)
            found, near = settled.result()
            report("", found, near, reference)
            wrdata.emit("junction_onset_dbm", onset_dbm)
            wrdata.emit("p1db_over_onset_db", found - onset_dbm)
            wrdata.emit("p1db_grounded_dbm", found_grounded)
            wrdata.emit("p1db_gain_db", found - found_grounded)
    except BaseException:
        stop_running()
        raise
    finally:
        pool.shutdown()
    used = os.times()
    print(f"# {bench.count + grounded.count} fixed-power runs, "
          f"{used.children_user + used.children_system:.0f} s of ngspice CPU", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"p1db_steady: {error}", file=sys.stderr)
        sys.exit(1)
