# ------------------------------------------------------------------------------
# sparam.py   Loss, isolation and return loss from S-parameters
# ------------------------------------------------------------------------------
"""Ports are numbered TX 1, ANT 2, RX 3, as in the sparam bench."""

import numpy as np
import skrf

from . import wrdata
from .wrdata import MeasureError

TX, ANT, RX = 0, 1, 2


def network(table, source="table"):
    """A three-port scikit-rf network from a wrdata table of S_i_j columns."""
    frequency = np.real(wrdata.column(table, "frequency", source))
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{source}: frequencies must rise")
    s = np.empty((len(frequency), 3, 3), dtype=complex)
    for row in range(3):
        for col in range(3):
            s[:, row, col] = wrdata.column(table, f"s_{row + 1}_{col + 1}", source)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


def loss_db(net, to_port, from_port, frequency):
    """Transmission loss in dB at one frequency, interpolated in dB between sweep points."""
    points = net.f
    if not points[0] <= frequency <= points[-1]:
        raise MeasureError(f"{frequency / 1e9:g} GHz lies outside the sweep")
    return float(np.interp(frequency, points, -net.s_db[:, to_port, from_port]))


def worst_return_loss_db(net, port, low, high):
    """Lowest return loss in dB over a band, sweep points only."""
    band = (net.f >= low - 1) & (net.f <= high + 1)
    if band.sum() < 2:
        raise MeasureError(f"the sweep has fewer than two points from {low / 1e9:g} to {high / 1e9:g} GHz")
    return float(np.min(-net.s_db[band, port, port]))


def figures(tx_state, rx_state, isolate_state):
    """The sparam bench's figures from the networks of the three states."""
    return {
        "il_tx_ant_db": loss_db(tx_state, ANT, TX, 5.8e9),
        "iso_tx_rx_db": loss_db(tx_state, RX, TX, 5.8e9),
        "rl_ant_db": min(worst_return_loss_db(net, ANT, 5e9, 6e9) for net in (tx_state, rx_state)),
        "iso_2g4_db": loss_db(tx_state, RX, TX, 2.4e9),
        "il_ant_rx_db": loss_db(rx_state, RX, ANT, 5.8e9),
        "rl_tx_db": worst_return_loss_db(tx_state, TX, 5e9, 6e9),
        "rl_rx_db": worst_return_loss_db(rx_state, RX, 5e9, 6e9),
        "iso_off_tx_ant_db": loss_db(isolate_state, ANT, TX, 5.8e9),
        "iso_rx_tx_ant_db": loss_db(rx_state, ANT, TX, 5.8e9),
    }


def main():
    folder = wrdata.run_folder()
    nets = [network(wrdata.read(folder / f"sp_{state}.txt"), f"sp_{state}.txt") for state in ("tx", "rx", "iso")]
    for name, value in figures(*nets).items():
        wrdata.emit(name, value)


if __name__ == "__main__":
    main()
