# ------------------------------------------------------------------------------
# envelope.py   Decimated path envelopes of a switching run
# ------------------------------------------------------------------------------
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import switching, wrdata  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402

TABLE = "switching.txt"
RECORD = "envelope.csv"
STRIDE = 2
COLUMNS = ("time_ns", "state", "tx_ant_db", "ant_rx_db", "tx_rx_db", "anti_v")


def state_at(parts, when):
    for part in parts:
        if part.start <= when < part.stop:
            return part.state
    return parts[-1].state


def envelope(table, stride=STRIDE):
    """Loss of each path in dB and the DC level of anti, every stride-th window of the switching bench's."""
    time = wrdata.column(table, "time")
    parts = switching.segments(time, wrdata.column(table, "mode1"), wrdata.column(table, "mode0"),
                               wrdata.column(table, "rst_n"))
    waves = switching.paths(table, time[0], time[-1])
    rows = []
    for index in range(0, len(waves.time), stride):
        centre = waves.time[index]
        rows.append({"time_ns": 1e9 * centre, "state": state_at(parts, centre),
                     "tx_ant_db": float(switching.db(waves.tx_ant[index])),
                     "ant_rx_db": float(switching.db(waves.ant_rx[index])),
                     "tx_rx_db": float(switching.db(waves.tx_rx[index])),
                     "anti_v": float(waves.bias[index])})
    return rows


def write(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{row['time_ns']:.2f}", row["state"]] + [f"{row[name]:.4f}" for name in COLUMNS[2:]])


def main(argv):
    if len(argv) != 1:
        raise MeasureError("usage: envelope.py RUN_FOLDER")
    folder = Path(argv[0])
    write(folder / RECORD, envelope(wrdata.read(folder / TABLE)))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"envelope.py: {error}", file=sys.stderr)
        sys.exit(1)
