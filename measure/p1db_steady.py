# ------------------------------------------------------------------------------
# p1db_steady.py   Steady-state input P1dB with a settled bias
# ------------------------------------------------------------------------------
"""A ramp gives a first estimate. At each power near it, the bias vb and the
RF nodes are preset and the bias is searched until it no longer drifts, since
the divider behind vb settles in microseconds and a fast ramp outruns it."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import p1db, tones, wrdata
from .wrdata import MeasureError

ROOT = Path(__file__).resolve().parents[1]
RAMP_DECK = ROOT / "benches" / "p1db.sp"
POINT_DECK = ROOT / "benches" / "p1db_point.sp"

RF_NODES = ("txi", "anti", "rxi", "tss", "rss")
SWING_NODES = ("txi", "anti")
HARMONICS = p1db.TONE * np.arange(1, 4)

# Search settings
SMALL_SIGNAL_DBM = 0.0
OFFSETS_DB = (-1.5, -0.75, 0.0)
STEP_DB = 0.75
RUN_TIME = 100e-9
DRIFT_WINDOW = 40e-9
GAIN_WINDOW = 20e-9
END_WINDOW = 2e-9
TOLERANCE_V = 3e-3
ITERATIONS = 10
BIAS_TIME_CONSTANT = 3e-6
LARGEST_STEP_V = 0.25
PROCESSES = 2

# The ramp of the ramp bench, from 8 dBm at its own rate of 12.5 dB/us and on
# to 24 dBm, since at tt the gain is still within 0.1 dB at 19 dBm.
RAMP = {"p_start": 8, "p_stop": 24, "tramp": 1.28e-6}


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


def simulate(folder, deck_text, table_name):
    """Run one deck in its own folder and return its table."""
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
    if status != 0:
        check_log(text, folder.name)
        raise MeasureError(f"{folder.name}: ngspice exit status {status}")
    check_log(text, folder.name)
    return wrdata.read(table)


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


def drift_rate(time, vb, start, stop):
    """Slope of vb in V/s by least squares over the window, with the tone and two harmonics taken out."""
    cycles = int((stop - start) * p1db.TONE)
    if cycles < 8:
        raise MeasureError("the drift window holds too few cycles")
    start = stop - cycles / p1db.TONE
    grid, samples = tones.uniform(time, vb, start, stop, cycles * 32)
    centred = grid - grid.mean()
    columns = [np.ones_like(grid), centred]
    for frequency in HARMONICS:
        columns += [np.cos(2 * np.pi * frequency * grid), np.sin(2 * np.pi * frequency * grid)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return float(solution[1])


def analyse(table, power_dbm, vb0):
    """Gain, vb drift and level, node offsets, swings and lows of one fixed-power run."""
    time = wrdata.column(table, "time")
    stop = time[-1]
    if stop < DRIFT_WINDOW + GAIN_WINDOW:
        raise MeasureError(f"the run ends at {stop * 1e9:.1f} ns, short of the drift and gain windows")
    period = 1 / p1db.TONE
    gain_start = stop - int(GAIN_WINDOW / period) * period
    source = abs(tones.fit(time, wrdata.column(table, "src_tx"), p1db.TONE, gain_start, stop)[1][0])
    output = abs(tones.fit(time, wrdata.column(table, "ant"), p1db.TONE, gain_start, stop)[1][0])
    if source <= 0 or output <= 0:
        raise MeasureError(f"no tone at {power_dbm:.2f} dBm")
    delivered = 10 * np.log10(source ** 2 / (8 * p1db.RESISTANCE) / 1e-3)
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
        run.swing[node] = float(abs(tones.fit(time, wave, p1db.TONE, gain_start, stop)[1][0]))
        run.lowest[node] = float(np.min(wave[inside]))
    return run


# ==============================================================================
# Bias search
# ==============================================================================
def secant(drift, start, slope, tolerance=TOLERANCE_V, iterations=ITERATIONS, largest_step=LARGEST_STEP_V):
    """Search x for drift(x)[0] = 0 from a start and a first slope; returns the last x, its result and the slope.

    Each step is a secant through the last two runs, or along the given slope
    while only one is known or when the two give a slope of the wrong sign.
    Once runs lie on both sides of the root, a step that would leave them is
    replaced by false position, with the value of an end that has stood for
    two runs halved, since the drift is far from linear in the bias."""
    if slope >= 0:
        raise ValueError("the first slope must be negative")
    x, previous = start, None
    below = above = None
    for _ in range(iterations):
        value, result = drift(x)
        if previous is not None and x != previous[0]:
            measured = (value - previous[1]) / (x - previous[0])
            if measured < 0:
                slope = measured
        step = -value / slope
        if abs(step) <= tolerance:
            return x, result, slope

        # Bracket, with drift above zero below the root
        if value > 0:
            if below is not None and above is not None and previous[1] > 0:
                above = (above[0], above[1] / 2)
            below = (x, value)
        else:
            if below is not None and above is not None and previous[1] <= 0:
                below = (below[0], below[1] / 2)
            above = (x, value)
        target = x + float(np.clip(step, -largest_step, largest_step))
        if below is not None and above is not None and not min(below[0], above[0]) < target < max(below[0], above[0]):
            target = below[0] - below[1] * (above[0] - below[0]) / (above[1] - below[1])
        previous = (x, value)
        x = target
    raise MeasureError(f"the bias search did not settle in {iterations} runs (last step {step * 1e3:.1f} mV)")


class Bench:
    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = folder, header, netlist
        self.count = 0

    def run_point(self, power_dbm, vb0, offsets):
        self.count += 1
        name = f"point{self.count:02d}"
        values = {"p_in": power_dbm, "tstop": RUN_TIME}
        if vb0 is not None:
            values["vb0"] = vb0
            values |= {f"off_{node}": offsets.get(node, 0.0) for node in RF_NODES}
        deck = compose(POINT_DECK, values, self.header, self.netlist, keep_ic=vb0 is not None)
        table = simulate(self.folder / name, deck, "point.txt")
        run = analyse(table, power_dbm, vb0)
        print(f"# {name}: {power_dbm:.2f} dBm, vb0 {vb0 if vb0 is not None else float('nan'):.4f} V, "
              f"drift {run.drift * 1e-3:+.3f} mV/us, vb {run.vb:.4f} V, gain {run.gain_db:.3f} dB",
              file=sys.stderr)
        return run

    def steady(self, power_dbm, vb0, offsets, slope):
        """Settled run at one power: the bias search from a guess."""
        state = {"offsets": dict(offsets)}

        def drift(x):
            run = self.run_point(power_dbm, x, state["offsets"])
            state["offsets"] = run.offsets
            return run.drift, run

        _, run, slope = secant(drift, vb0, slope)
        return run, slope

    def small_signal(self):
        """Run from the divider's own operating point, which is steady with no conduction."""
        run = self.run_point(SMALL_SIGNAL_DBM, None, {})
        if abs(run.drift * BIAS_TIME_CONSTANT) > TOLERANCE_V:
            raise MeasureError(f"vb drifts {run.drift * 1e-3:.3f} mV/us at {SMALL_SIGNAL_DBM} dBm")
        return run

    def ramp(self):
        """The ramp's 1 dB point, or None and the ramp's top where it never compresses that far."""
        deck = compose(RAMP_DECK, RAMP, self.header, self.netlist)
        table = simulate(self.folder / "ramp", deck, "p1db.txt")
        time = wrdata.column(table, "time")
        try:
            return p1db.compression(time, wrdata.column(table, "src_tx"), wrdata.column(table, "ant"))[0], None
        except p1db.NotCompressed as error:
            return None, error.top_dbm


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


def guess(solved, power_dbm, reference):
    """Start of the bias search: the nearest solved bias, moved along the shift's trend with power."""
    known = sorted(solved, key=lambda run: abs(run.power_dbm - power_dbm))[:2]
    nearest = known[0]
    if len(known) < 2 or known[1].power_dbm == nearest.power_dbm:
        return nearest.vb, nearest.offsets
    trend = (nearest.vb - known[1].vb) / (nearest.power_dbm - known[1].power_dbm)
    vb0 = nearest.vb + max(trend, 0.0) * (power_dbm - nearest.power_dbm)
    return max(vb0, reference.vb), nearest.offsets


def search(steady, reference, ramp_dbm, known=()):
    """Steady runs upward from below the ramp's estimate until the gain is 1 dB down, one step beyond them if need be.

    Runs already settled (known) start the bias searches nearer their answer."""
    solved, slope = [reference, *known], -1 / BIAS_TIME_CONSTANT

    def solve(power):
        nonlocal slope
        vb0, offsets = guess(solved, power, reference)
        run, slope = steady(power, vb0, offsets, slope)
        solved.append(run)
        near = solved[1:]
        return crossing([run.power_dbm for run in near], [run.gain_db for run in near], reference.gain_db) + (near,)

    # Powers above the first crossing can't move it, so they are left out.
    for power in sorted(ramp_dbm + offset for offset in OFFSETS_DB):
        found, where, near = solve(power)
        if found is not None:
            return found, near
        if where == "below":
            break
    powers = [run.power_dbm for run in near]
    found, where, near = solve(min(powers) - STEP_DB if where == "below" else max(powers) + STEP_DB)
    if found is not None:
        return found, near
    raise MeasureError(f"the steady gain is not 1 dB compressed between {min(run.power_dbm for run in near):.2f} "
                       f"and {max(run.power_dbm for run in near):.2f} dBm, {where} that range")


def beyond_ramp(steady, reference, top_dbm):
    """Where the ramp never compresses 1 dB: the steady run at its top, which is a lower bound if it is not 1 dB down either."""
    run, _ = steady(top_dbm, reference.vb, reference.offsets, -1 / BIAS_TIME_CONSTANT)
    return run, reference.gain_db - run.gain_db < 1


def main():
    folder = wrdata.run_folder()
    header, netlist = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    bench = Bench(folder, header, netlist)

    # The ramp and the small-signal run share nothing, so they run side by side.
    pool = ThreadPoolExecutor(max_workers=PROCESSES)
    try:
        ramp = pool.submit(bench.ramp)
        reference = pool.submit(bench.small_signal).result()
        ramp_dbm, top_dbm = ramp.result()
    except BaseException:
        stop_running()
        raise
    finally:
        pool.shutdown()

    # A switch that the ramp can't compress 1 dB is reported at the ramp's top,
    # which lies below its true 1 dB point, unless the settled bias compresses it.
    if ramp_dbm is None:
        run, bound = beyond_ramp(bench.steady, reference, top_dbm)
        if bound:
            print(f"# the steady gain at the ramp's top, {top_dbm:.2f} dBm, is {reference.gain_db - run.gain_db:.2f} dB down; "
                  "p1db_in_dbm is that top, a lower bound", file=sys.stderr)
            wrdata.emit("p1db_in_dbm", top_dbm)
            wrdata.emit("p1db_lower_bound", 1)
            wrdata.emit("small_signal_loss_db", -reference.gain_db)
            wrdata.emit("vb_shift_mv", 1e3 * (run.vb - reference.vb))
            for node in SWING_NODES:
                wrdata.emit(f"swing_{node}_v", run.swing[node])
                wrdata.emit(f"lowest_{node}_v", run.lowest[node])
            return
        # The settled bias took the 1 dB point about 1.3 dB below the ramp's at
        # tt and ss_hot, so the search starts that far below the top.
        ramp_dbm, known = top_dbm - 1.5, [run]
    else:
        known = []

    found, near = search(bench.steady, reference, ramp_dbm, known)

    pick = lambda values: interpolate([run.power_dbm for run in near], values, found)
    wrdata.emit("p1db_in_dbm", found)
    if top_dbm is None:
        wrdata.emit("p1db_ramp_dbm", ramp_dbm)
        wrdata.emit("p1db_ramp_over_steady_db", ramp_dbm - found)
    else:
        wrdata.emit("p1db_ramp_top_dbm", top_dbm)
    wrdata.emit("small_signal_loss_db", -reference.gain_db)
    wrdata.emit("vb_shift_mv", 1e3 * (pick([run.vb for run in near]) - reference.vb))
    for node in SWING_NODES:
        wrdata.emit(f"swing_{node}_v", pick([run.swing[node] for run in near]))
        wrdata.emit(f"lowest_{node}_v", pick([run.lowest[node] for run in near]))
    used = os.times()
    print(f"# {bench.count} fixed-power runs, {used.children_user + used.children_system:.0f} s of ngspice CPU", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"p1db_steady: {error}", file=sys.stderr)
        sys.exit(1)
