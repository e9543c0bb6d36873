# ------------------------------------------------------------------------------
# body_forms.py   Spiral sweep and 17 dBm tone of one body form
# ------------------------------------------------------------------------------
import csv
import math
import re

import numpy as np

from . import core_il, hot, sparam, wrdata
from .wrdata import MeasureError

# Bench form numbers, their names and whether isolbox diodes are placed
FORMS = {
    1: ("bodies_vss", False),
    2: ("wells_ring_vddh", True),
    3: ("wells_ring_rhigh", True),
    4: ("doubled_ring_rhigh", True),
    5: ("doubled_ring_vddh", True),
}

TONE = 5.8e9
MIN_RETURN_DB = 10.0
FIT_S = 5e-9
SMALL, LARGE = "tone_0dbm.txt", "tone_17dbm.txt"
SPIRAL_TABLE = re.compile(r"^sp_dout_(\d+)\.txt$")

SWEEP_COLUMNS = ("form", "form_name", "dout_um", "il_tx_ant_db", "iso_tx_rx_db", "rl_ant_db", "best")
TONE_COLUMNS = (("available_dbm", "small_loss_db", "tone_loss_db", "compression_db", "lowest_junction_v")
                + tuple(f"junction_{device}_v" for device in hot.DEVICES)
                + ("least_well_reverse_v", "least_ring_reverse_v")
                + tuple(f"well_reverse_{device}_v" for device in hot.DEVICES)
                + tuple(f"ring_reverse_{device}_v" for device in hot.DEVICES))


# ==============================================================================
# Spiral sweep
# ==============================================================================
def spiral_points(folder):
    """Loss, isolation and ANT return loss at each spiral size, smallest first."""
    points = []
    for path in folder.iterdir():
        found = SPIRAL_TABLE.match(path.name)
        if not found:
            continue
        net = sparam.network(wrdata.read(path), path.name)
        figures = core_il.figures(net)
        points.append({
            "dout_um": int(found[1]),
            "il_tx_ant_db": figures["il_tx_ant_db"],
            "iso_tx_rx_db": sparam.loss_db(net, sparam.RX, sparam.TX, TONE),
            "rl_ant_db": figures["rl_ant_db"],
        })
    if len(points) < 2:
        raise MeasureError(f"{folder}: {len(points)} spiral tables, a sweep needs at least two")
    return sorted(points, key=lambda point: point["dout_um"])


def best_point(points):
    """The spiral of least loss among those with enough ANT return loss."""
    matched = [point for point in points if point["rl_ant_db"] >= MIN_RETURN_DB]
    if not matched:
        raise MeasureError(f"no spiral reaches {MIN_RETURN_DB:g} dB of ANT return loss")
    best = min(matched, key=lambda point: point["il_tx_ant_db"])
    if best is points[0] or best is points[-1]:
        raise MeasureError(f"the least loss lies at the {best['dout_um']} um end of the sweep, so it is not centred")
    return best


# ==============================================================================
# Tone runs
# ==============================================================================
def amplitude(time, wave, frequency=TONE, span=FIT_S):
    """Amplitude of the tone over the last whole cycles of a run, fitted on the
    raw samples, since interpolating the 6 ps steps takes 0.03 dB off."""
    cycles = int(span * frequency)
    window = time >= time[-1] - cycles / frequency
    if cycles < 1 or window.sum() < 8 * cycles:
        raise MeasureError(f"fewer than 8 samples per cycle over the last {cycles} cycles")
    phase = 2 * np.pi * frequency * time[window]
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    coefficients = np.linalg.lstsq(basis, wave[window], rcond=None)[0]
    return float(np.hypot(coefficients[0], coefficients[1]))


def tone_loss_db(table, source="tone"):
    """Loss TX to ANT as available power over the power into ANT's 50 ohm.

    The source column is the open-circuit voltage behind the TX port's 50 ohm."""
    time = wrdata.column(table, "time", source)
    drive = amplitude(time, wrdata.column(table, "source", source))
    received = amplitude(time, wrdata.column(table, "ant", source))
    if drive <= 0 or received <= 0:
        raise MeasureError(f"{source}: no tone at TX or ANT")
    return 20 * math.log10(drive / (2 * received))


def available_dbm(table, source="tone"):
    drive = amplitude(wrdata.column(table, "time", source), wrdata.column(table, "source", source))
    return 10 * math.log10(drive ** 2 / (8 * 50) / 1e-3)


def constant(table, name, source="tone"):
    values = wrdata.column(table, name, source)
    if np.ptp(values) > 1e-9:
        raise MeasureError(f"{source}: {name} changes during the run")
    return float(values[0])


def form_of(*tables):
    """The form number that the runs carry, the same in every table."""
    numbers = {round(constant(table, "form", name)) for name, table in tables}
    if len(numbers) != 1:
        raise MeasureError(f"the tone runs carry forms {sorted(numbers)}")
    number = numbers.pop()
    if number not in FORMS:
        raise MeasureError(f"form {number} is not one of {sorted(FORMS)}")
    return number


def tone_figures(small, large, diodes):
    """Compression and junction figures of the 17 dBm run against the 0 dBm run."""
    found = {
        "available_dbm": available_dbm(large, LARGE),
        "small_loss_db": tone_loss_db(small, SMALL),
        "tone_loss_db": tone_loss_db(large, LARGE),
    }
    found["compression_db"] = found["tone_loss_db"] - found["small_loss_db"]
    bodies = hot.junctions(large, floating=diodes)
    found["lowest_junction_v"] = min(bodies.values())
    for device, value in bodies.items():
        found[f"junction_{device}_v"] = value
    if diodes:
        reverse = hot.well_diodes(large)
        found["least_well_reverse_v"] = min(well for well, _ in reverse.values())
        found["least_ring_reverse_v"] = min(ring for _, ring in reverse.values())
        for device, (well, ring) in reverse.items():
            found[f"well_reverse_{device}_v"] = well
            found[f"ring_reverse_{device}_v"] = ring
    return found


# ==============================================================================
# Bench
# ==============================================================================
def write_csv(path, number, points, best, figures):
    name = FORMS[number][0]
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(SWEEP_COLUMNS + TONE_COLUMNS)
        for point in points:
            chosen = point is best
            row = [number, name, point["dout_um"]] + [f"{point[key]:.4f}" for key in SWEEP_COLUMNS[3:6]]
            row.append(int(chosen))
            row += [f"{figures[key]:.4f}" if chosen and key in figures else "" for key in TONE_COLUMNS]
            writer.writerow(row)


def main():
    folder = wrdata.run_folder()
    points = spiral_points(folder)
    best = best_point(points)
    small, large = wrdata.read(folder / SMALL), wrdata.read(folder / LARGE)
    number = form_of((SMALL, small), (LARGE, large))
    for name, table in ((SMALL, small), (LARGE, large)):
        ran_at = constant(table, "dout_um", name)
        if ran_at != best["dout_um"]:
            raise MeasureError(f"{name} ran at a {ran_at:g} um spiral, the best is {best['dout_um']} um")
    figures = tone_figures(small, large, FORMS[number][1])
    write_csv(folder / "body_forms.csv", number, points, best, figures)

    wrdata.emit("form", number)
    wrdata.emit("best_dout_um", best["dout_um"])
    for key in SWEEP_COLUMNS[3:6]:
        wrdata.emit(key, best[key])
    for key in TONE_COLUMNS:
        if key in figures:
            wrdata.emit(key, figures[key])


if __name__ == "__main__":
    main()
