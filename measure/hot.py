# ------------------------------------------------------------------------------
# hot.py   Device stress and settling with the PA transmitting
# ------------------------------------------------------------------------------
import numpy as np

from . import tones, wrdata
from .wrdata import MeasureError
from .switching import MIN_HOLD, STEP, TX, TX_TONE, WINDOW, bias_drift, segments, settle_time, value_at

# Level-shifter outputs, ahead of R_G
DRIVERS = ("dts", "dtsh", "drs", "drsh")

# Gate and its two channel nodes, per switch device
DEVICES = {
    "m_ts": ("g_ts", "txi", "anti"),
    "m_tsh": ("g_tsh", "txi", "tss"),
    "m_rs": ("g_rs", "rxi", "anti"),
    "m_rsh": ("g_rsh", "rxi", "rss"),
}

# Isolated p-well and n-well ring of each switch device
WELLS = {
    "m_ts": ("w_ts", "n_ts"),
    "m_tsh": ("w_tsh", "n_tsh"),
    "m_rs": ("w_rs", "n_rs"),
    "m_rsh": ("w_rsh", "n_rsh"),
}

# A well that never leaves VSS by this much is taken as tied to it
TIED_BODY_V = 1e-6

# Ratings of the 0.45 um switch devices. The SG13G2 Process Specification
# rates V_GS at 3.3 V only from L = 0.6 um (Sections 2.4 and 2.6), so the
# card's SOA figure of 3.0 V holds gate-source, gate-drain and drain-source,
# well inside the 5.2 V least BVDSS of the isolated device at 0.45 um.
RATING_V = 3.0
JUNCTION_V = -0.45


def device_voltages(table):
    """Gate-source, gate-drain and drain-source wave of each device, keyed (device, "gs", "gd" or "ds")."""
    found = {}
    for device, (gate, drain, source) in DEVICES.items():
        gate_wave, drain_wave, source_wave = (wrdata.column(table, node) for node in (gate, drain, source))
        found |= {(device, "gs"): gate_wave - source_wave, (device, "gd"): gate_wave - drain_wave,
                  (device, "ds"): drain_wave - source_wave}
    return found


def junction_voltages(table, floating=True):
    """Each n+ node of each device over its own well, keyed (device, node). A
    well must float unless floating is false (wells tied to VSS)."""
    found = {}
    for device, (_, *nodes) in DEVICES.items():
        well = WELLS[device][0]
        well_wave = wrdata.column(table, well)
        if floating and np.max(np.abs(well_wave)) < TIED_BODY_V:
            raise MeasureError(f"{well} never leaves VSS, so it is not the floating well of {device}")
        found |= {(device, node): wrdata.column(table, node) - well_wave for node in nodes}
    return found


def stress(table):
    """Largest |V_GS|, |V_GD| or |V_DS| of each device over the run."""
    found = {}
    for (device, _), wave in device_voltages(table).items():
        found[device] = max(found.get(device, 0.0), float(np.max(np.abs(wave))))
    return found


def junctions(table, floating=True):
    """Lowest voltage of either n+ node of each device over its own well."""
    found = {}
    for (device, _), wave in junction_voltages(table, floating).items():
        found[device] = min(found.get(device, np.inf), float(np.min(wave)))
    return found


def well_diodes(table):
    """Least reverse voltage of each well's isolbox diodes: the well to its
    ring, and the ring to the substrate."""
    found = {}
    for device, (well, ring) in WELLS.items():
        ring_wave = wrdata.column(table, ring)
        found[device] = (float(np.min(ring_wave - wrdata.column(table, well))), float(np.min(ring_wave)))
    return found


def oxide(table, switch_stress):
    """Largest gate-oxide voltage of any device of the IP.

    Every inner node of the level shifters swings between VSS and VDDH, so
    their devices see at most VDDH across the oxide. The driver outputs are
    taken from the run, because the switch gates can couple them past a rail,
    where an output device sees the output against its gate at the other
    rail."""
    supply = wrdata.column(table, "vddh")
    found = max(switch_stress, float(np.max(supply)))
    for name in DRIVERS:
        wave = wrdata.column(table, name)
        found = max(found, float(np.max(wave)), float(np.max(supply - wave)))
    return found


def tx_settle(table, guard=1e-9):
    """Settling of the TX to ANT envelope after each edge into TX."""
    time = wrdata.column(table, "time")
    parts = segments(time, wrdata.column(table, "mode1"), wrdata.column(table, "mode0"), wrdata.column(table, "rst_n"))
    centres, amplitude, _ = tones.envelope(time, wrdata.column(table, "ant"), TX_TONE, WINDOW, STEP, time[0], time[-1])
    amplitude = amplitude[:, 0]
    worst = 0.0
    for before, part in zip(parts, parts[1:]):
        if part.state != TX or part.stop - part.start < MIN_HOLD:
            continue
        initial = value_at(centres, amplitude, part.start)
        final = value_at(centres, amplitude, part.stop - guard)
        worst = max(worst, settle_time(centres, amplitude, part.start, part.stop, initial, final))
    return worst


def main():
    table = wrdata.read(wrdata.run_folder() / "hot.txt")
    found = stress(table)
    for device, value in found.items():
        wrdata.emit(f"stress_{device}_v", value)
    wrdata.emit("stress_v", max(found.values()))
    wrdata.emit("oxide_v", oxide(table, max(found.values())))
    wrdata.emit("settle_ns", tx_settle(table) * 1e9)
    wrdata.emit("drift_mv", abs(bias_drift(table)) * 1e3)
    for node in ("txi", "anti"):
        wrdata.emit(f"lowest_{node}_v", float(np.min(wrdata.column(table, node))))
    bodies = junctions(table)
    for device, value in bodies.items():
        wrdata.emit(f"junction_{device}_v", value)
    wrdata.emit("lowest_junction_v", min(bodies.values()))
    diodes = well_diodes(table)
    for device, (well, ring) in diodes.items():
        wrdata.emit(f"well_reverse_{device}_v", well)
        wrdata.emit(f"ring_reverse_{device}_v", ring)
    wrdata.emit("least_well_reverse_v", min(well for well, _ in diodes.values()))
    wrdata.emit("least_ring_reverse_v", min(ring for _, ring in diodes.values()))


if __name__ == "__main__":
    main()
