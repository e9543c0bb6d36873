# ------------------------------------------------------------------------------
# sparam_wide.py   Wide-band loss, isolation and return loss tables
# ------------------------------------------------------------------------------
import csv
import os

import numpy as np

from . import sparam, wrdata
from .wrdata import MeasureError

STATES = ("tx", "rx", "iso")
TONE = 5.8e9
PATHS = (
    ("tx_ant_db", sparam.ANT, sparam.TX),
    ("ant_rx_db", sparam.RX, sparam.ANT),
    ("tx_rx_db",  sparam.RX, sparam.TX),
    ("rl_tx_db",  sparam.TX, sparam.TX),
    ("rl_ant_db", sparam.ANT, sparam.ANT),
    ("rl_rx_db",  sparam.RX, sparam.RX),
)
COLUMNS = ("state", "frequency_ghz") + tuple(name for name, _, _ in PATHS)


# ==============================================================================
# Tables
# ==============================================================================
def rows(nets):
    """One row per state and frequency, each path's loss in dB (transmission or reflection)."""
    if set(nets) != set(STATES):
        raise MeasureError(f"the states are {', '.join(sorted(nets))}, not {', '.join(STATES)}")
    frequencies = nets["tx"].f
    found = []
    for state in STATES:
        net = nets[state]
        if len(net.f) != len(frequencies) or np.any(net.f != frequencies):
            raise MeasureError(f"the {state} sweep has other frequencies than the tx sweep")
        for index, frequency in enumerate(net.f):
            row = {"state": state, "frequency_ghz": frequency / 1e9}
            for name, to_port, from_port in PATHS:
                row[name] = float(-net.s_db[index, to_port, from_port])
            found.append(row)
    return found


def write_csv(path, found):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for row in found:
            writer.writerow([row["state"], f"{row['frequency_ghz']:.4f}"] + [f"{row[name]:.4f}" for name in COLUMNS[2:]])


def spiral_q(table, frequency=TONE, source="spiral.txt"):
    """Q of the one-port spiral, Im(Z)/Re(Z), with Z the voltage under a 1 A AC drive."""
    frequencies = np.real(wrdata.column(table, "frequency", source))
    impedance = wrdata.column(table, "v(lq)", source)
    if not np.iscomplexobj(impedance):
        raise MeasureError(f"{source}: v(lq) is not complex")
    index = np.flatnonzero(np.isclose(frequencies, frequency, rtol=1e-6))
    if len(index) != 1:
        raise MeasureError(f"{source}: no single point at {frequency / 1e9:g} GHz")
    value = impedance[index[0]]
    if value.real <= 0 or value.imag <= 0:
        raise MeasureError(f"{source}: the spiral is not inductive and lossy ({value:.4g} ohm)")
    return float(value.imag / value.real)


def summary(nets, q):
    return {
        "tm2_rsh_mohm": 1e3 * float(os.environ.get("SIGNOFF_TM2_RSH", "nan")),
        "spiral_q":     q,
        "il_tx_ant_db": sparam.loss_db(nets["tx"], sparam.ANT, sparam.TX, TONE),
        "il_ant_rx_db": sparam.loss_db(nets["rx"], sparam.RX, sparam.ANT, TONE),
        "iso_tx_rx_db": sparam.loss_db(nets["tx"], sparam.RX, sparam.TX, TONE),
        "rl_ant_db":    min(sparam.worst_return_loss_db(nets[state], sparam.ANT, 5e9, 6e9) for state in ("tx", "rx")),
    }


# ==============================================================================
# Bench
# ==============================================================================
def main():
    folder = wrdata.run_folder()
    nets = {state: sparam.network(wrdata.read(folder / f"wide_{state}.txt"), f"wide_{state}.txt") for state in STATES}
    write_csv(folder / "wide.csv", rows(nets))
    figures = summary(nets, spiral_q(wrdata.read(folder / "spiral.txt")))
    if not np.isfinite(figures["tm2_rsh_mohm"]):
        raise MeasureError("SIGNOFF_TM2_RSH is not set")
    with open(folder / "summary.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(figures)
        writer.writerow([f"{value:.4f}" for value in figures.values()])
    for name, value in figures.items():
        wrdata.emit(name, value)


if __name__ == "__main__":
    main()
