# ------------------------------------------------------------------------------
# plots.py   Datasheet plots from the records in doc/records
# ------------------------------------------------------------------------------
import csv
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DOC = Path(__file__).resolve().parent
RECORDS = DOC / "records"
CORNERS = ("tt", "ss_hot")
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red"}
SIZE = (6.4, 4.2)
DPI = 90
TONE_GHZ = 5.8
BAND_GHZ = (5.0, 6.0)
MODEL_WINDOW_NS = 2000.0


class RecordError(Exception):
    pass


# ==============================================================================
# Records
# ==============================================================================
def record_parts(path):
    """The comment lines and the rows, as dicts, of one record."""
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    rows = list(csv.DictReader(io.StringIO("\n".join(line for line in lines if not line.startswith("#")))))
    if not rows:
        raise RecordError(f"{path}: no rows")
    return comments, rows


def read_record(path):
    """The rows of a sweep record; a record of a failed sweep is refused."""
    comments, rows = record_parts(path)
    if not any(line.startswith("# status: every run passed") for line in comments):
        raise RecordError(f"{path}: the sweep did not pass ({next((line for line in comments if 'status' in line), 'no status line')})")
    return rows


def numbers(rows, name):
    try:
        return [float(row[name]) for row in rows]
    except (KeyError, ValueError) as error:
        raise RecordError(f"column {name}: {error}") from None


def save(figure, name):
    figure.tight_layout()
    path = DOC / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path.relative_to(DOC.parent)} ({path.stat().st_size // 1024} kB)")


def band(axis):
    axis.axvspan(*BAND_GHZ, color="0.92", zorder=0)
    axis.axvline(TONE_GHZ, color="0.6", linewidth=0.8, linestyle=":")
    axis.grid(True, linewidth=0.4)


# ==============================================================================
# Plots
# ==============================================================================
def sparam_plot():
    rows = read_record(RECORDS / "sparam_wide.csv")
    figure, (loss, isolation, reflection) = plt.subplots(3, 1, figsize=(SIZE[0], 6.4), sharex=True)
    for corner in CORNERS:
        colour = COLOURS[corner]
        state = lambda name: [row for row in rows if row["point"] == corner and row["state"] == name]
        tx, rx, isolate = state("tx"), state("rx"), state("iso")
        if not (tx and rx and isolate):
            raise RecordError(f"sparam_wide.csv: {corner} lacks a state")
        frequency = numbers(tx, "frequency_ghz")
        loss.plot(frequency, numbers(tx, "tx_ant_db"), color=colour, label=f"TX to ANT, TX state, {corner}")
        loss.plot(frequency, numbers(rx, "ant_rx_db"), color=colour, linestyle="--", label=f"ANT to RX, RX state, {corner}")
        isolation.plot(frequency, numbers(tx, "tx_rx_db"), color=colour, label=f"TX to RX, TX state, {corner}")
        isolation.plot(frequency, numbers(isolate, "tx_ant_db"), color=colour, linestyle="--",
                       label=f"TX to ANT, isolate, {corner}")
        reflection.plot(frequency, numbers(tx, "rl_ant_db"), color=colour, label=f"ANT, TX state, {corner}")
        reflection.plot(frequency, numbers(rx, "rl_ant_db"), color=colour, linestyle="--", label=f"ANT, RX state, {corner}")
    for axis, label in ((loss, "Insertion loss (dB)"), (isolation, "Isolation (dB)"), (reflection, "Return loss (dB)")):
        band(axis)
        axis.set_ylabel(label)
        axis.legend(fontsize=6, loc="best")
    loss.set_ylim(0, 6)
    reflection.set_xlabel("Frequency (GHz)")
    save(figure, "leota_sparam.png")


def compression_plot():
    figure, (gain, lowest) = plt.subplots(2, 1, figsize=(SIZE[0], 5.6), sharex=True)
    for corner in CORNERS:
        rows = [row for row in read_record(RECORDS / f"compression_{corner}.csv") if row["status"] == "settled"]
        colour = COLOURS[corner]
        if not rows:
            raise RecordError(f"compression_{corner}.csv: no settled power")
        power = numbers(rows, "power_dbm")
        compression = numbers(rows, "compression_db")
        gain.plot(power, [-value for value in numbers(rows, "gain_db")], color=colour, marker=".", label=f"{corner}")
        lowest.plot(power, numbers(rows, "lowest_txi_v"), color=colour, marker=".", label=f"lowest txi, {corner}")
        lowest.plot(power, [value / 1e3 for value in numbers(rows, "vb_shift_mv")], color=colour, linestyle="--",
                    label=f"vb shift, {corner}")
        above = [index for index, value in enumerate(compression) if value >= 1]
        if above and above[0] > 0:
            low, high = above[0] - 1, above[0]
            share = (1 - compression[low]) / (compression[high] - compression[low])
            p1db_dbm = power[low] + share * (power[high] - power[low])
            gain.axvline(p1db_dbm, color=colour, linewidth=0.8, linestyle=":")
            gain.annotate(f"P1dB {p1db_dbm:.1f} dBm", (p1db_dbm, 0.02), xycoords=("data", "axes fraction"),
                          rotation=90, fontsize=6, color=colour, ha="right", va="bottom")
    gain.set_ylabel("Loss TX to ANT (dB)")
    gain.invert_yaxis()
    lowest.set_ylabel("Volts")
    lowest.set_xlabel("Available input power at TX (dBm)")
    for axis in (gain, lowest):
        axis.grid(True, linewidth=0.4)
        axis.legend(fontsize=6, loc="best")
    save(figure, "leota_compression.png")


def switching_plot():
    rows = read_record(RECORDS / "switching_tt.csv")
    figure, axis = plt.subplots(figsize=SIZE)
    time = numbers(rows, "time_ns")
    for name, label in (("tx_ant_db", "TX to ANT (5.8 GHz)"), ("ant_rx_db", "ANT to RX (5.6 GHz)"),
                        ("tx_rx_db", "TX to RX (5.8 GHz)")):
        axis.plot(time, [-value for value in numbers(rows, name)], label=label, linewidth=1)
    start = 0
    for index in range(1, len(rows) + 1):
        if index == len(rows) or rows[index]["state"] != rows[start]["state"]:
            middle = (time[start] + time[index - 1]) / 2
            axis.annotate(rows[start]["state"], (middle, 1.0), xycoords=("data", "axes fraction"), ha="center",
                          va="bottom", fontsize=7)
            if index < len(rows):
                axis.axvline(time[index], color="0.6", linewidth=0.6, linestyle=":")
            start = index
    axis.set_ylim(-70, 2)
    axis.set_xlabel("Time (ns)")
    axis.set_ylabel("Transmission (dB)")
    axis.grid(True, linewidth=0.4)
    axis.legend(fontsize=7, loc="lower right")
    save(figure, "leota_switching.png")


def spiral_plot():
    rows = sorted(read_record(RECORDS / "spiral_q.csv"), key=lambda row: float(row["spiral_q"]))
    figure, axis = plt.subplots(figsize=SIZE)
    quality = numbers(rows, "spiral_q")
    axis.plot(quality, numbers(rows, "il_tx_ant_db"), marker="o", label="TX to ANT, TX state")
    axis.plot(quality, numbers(rows, "il_ant_rx_db"), marker=".", linestyle="--", label="ANT to RX, RX state")
    for row in rows:
        axis.annotate(f"{float(row['tm2_rsh_mohm']):g} mohm/sq", (float(row["spiral_q"]), float(row["il_tx_ant_db"])),
                      textcoords="offset points", xytext=(4, 4), fontsize=6)
    axis.set_xlabel("Spiral Q at 5.8 GHz")
    axis.set_ylabel("Insertion loss at 5.8 GHz (dB)")
    axis.grid(True, linewidth=0.4)
    axis.legend(fontsize=7)
    save(figure, "leota_spiral_q.png")


def model_switching_plot():
    """The first microseconds of the model's switching record, whose own last line counts its failures."""
    path = RECORDS / "model_switching.csv"
    comments, rows = record_parts(path)
    summary = [line for line in comments if "outside their limits" in line]
    if len(summary) != 1:
        raise RecordError(f"{path}: no summary line")
    rows = [row for row in rows if float(row["time_ns"]) <= MODEL_WINDOW_NS]
    figure, (transmission, gates) = plt.subplots(2, 1, figsize=(SIZE[0], 5.6), sharex=True)
    time = numbers(rows, "time_ns")
    transmission.plot(time, [-value for value in numbers(rows, "loss_tx_ant_db")], label="TX to ANT", linewidth=1)
    transmission.plot(time, [-value for value in numbers(rows, "loss_ant_rx_db")], label="ANT to RX", linewidth=1)
    transmission.plot(time, [-value for value in numbers(rows, "iso_tx_rx_db")], label="TX to RX", linewidth=1)
    gates.plot(time, numbers(rows, "gate_ts_v"), label="g_ts", linewidth=1)
    gates.plot(time, numbers(rows, "gate_rs_v"), label="g_rs", linewidth=1)
    for row in rows:
        if row["verdict"] not in ("", "ok"):
            transmission.axvline(float(row["time_ns"]), color="tab:red", linewidth=0.8)
    transmission.set_title(summary[0].lstrip("# "), fontsize=8)
    transmission.set_ylabel("Transmission (dB)")
    gates.set_ylabel("Series gate (V)")
    gates.set_xlabel("Time (ns)")
    for axis in (transmission, gates):
        axis.grid(True, linewidth=0.4)
        axis.legend(fontsize=7, loc="lower right")
    save(figure, "leota_model_switching.png")


def main():
    failed = []
    for plot in (sparam_plot, compression_plot, switching_plot, spiral_plot, model_switching_plot):
        try:
            plot()
        except RecordError as error:
            failed.append(f"{plot.__name__}: {error}")
    for text in failed:
        print(f"plots.py: {text}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
