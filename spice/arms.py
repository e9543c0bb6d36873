#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# arms.py   Types out the switch arm netlists from the instance table
# ------------------------------------------------------------------------------
"""Writes spice/leota_arm_tx.spice and spice/leota_arm_rx.spice, one
sg13_hv_nmos instance per guard ring of spice/leota_devices.tab, their
body-margin copies, and spice/leota_core_wired.spice.

    python3 spice/arms.py                 the netlists of the project
    python3 spice/arms.py --check         fails if a written netlist is stale
"""

import argparse
import sys
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
TABLE = FOLDER / "leota_devices.tab"

END_DIFF = 0.34     # um, outer diffusion of a row's end fingers
SHARED_DIFF = 0.38  # um, diffusion shared by two fingers
CARD_BODY = 0.002   # ohm*m, rbulko = rwello = 0.002*ng/w of the HV NMOS card
MARGIN_SPLIT = 3    # body resistance taken three times nearer the loss peak

ARMS = {
    "tx": {"title": "Transmit", "rf": "TXI"},
    "rx": {"title": "Receive", "rf": "RXI"},
}

NOTES = {
    "series": """\
* Narrow fingers in one ring give a body resistance far above the
* junctions' reactance, so the junctions follow the signal and load the RF
* nodes little.  The width sets R_on near 9 ohm at ss_hot.""",
    "shunt": """\
* The width sets TX to RX isolation against the drawn core's coupling
* across the off series device, and holds txi below V_B + V_F when a
* 14 dBm PA drives an isolated or receiving switch.""",
}


# ==============================================================================
# Instance table
# ==============================================================================
COLUMNS = ("device", "arm", "role", "finger_w", "length", "fingers", "rows", "rings")


def read_table(path=TABLE):
    """Rows of the instance table as dicts; a malformed row raises."""
    devices = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        if len(text) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(text)} columns, expected {len(COLUMNS)}")
        row = dict(zip(COLUMNS, text))
        for key in ("finger_w", "length"):
            row[key] = float(row[key])
        for key in ("fingers", "rows", "rings"):
            row[key] = int(row[key])
            if row[key] < 1:
                raise ValueError(f"{path}:{number}: {key} must be at least 1")
        if row["fingers"] % 2:
            raise ValueError(f"{path}:{number}: fingers per row must be even")
        if row["role"] not in NOTES or row["arm"] not in ARMS:
            raise ValueError(f"{path}:{number}: unknown arm or role")
        devices.append(row)
    if not devices:
        raise ValueError(f"{path}: no devices")
    return devices


# ==============================================================================
# Junctions of one ring
# ==============================================================================
def junctions(finger_w, fingers, rows):
    """Drain and source area (um2) and perimeter (um) of one ring.

    Each row has fingers + 1 diffusions.  The even ones, both row ends among
    them, go to the first net and the odd ones to the second.  Perimeters
    take the gate edges too, as Magic's extraction and the card's own
    formulas do."""
    half = fingers // 2
    even_area = finger_w * (2 * END_DIFF + (half - 1) * SHARED_DIFF) * rows
    even_perim = 2 * ((2 * END_DIFF + (half - 1) * SHARED_DIFF) + (half + 1) * finger_w) * rows
    odd_area = finger_w * half * SHARED_DIFF * rows
    odd_perim = 2 * (half * SHARED_DIFF + half * finger_w) * rows
    return (even_area, even_perim), (odd_area, odd_perim)


def ring_lines(device, even, gate, odd, margin):
    """Instances of one device: one per ring, or in the margin variant each
    ring split into MARGIN_SPLIT parallel instances of the same fingers."""
    w = device["finger_w"]
    per_ring = device["fingers"] * device["rows"]
    (area_e, perim_e), (area_o, perim_o) = junctions(w, device["fingers"], device["rows"])
    lines = []
    for ring in range(device["rings"]):
        parts = [per_ring]
        if margin:
            base = per_ring // MARGIN_SPLIT
            parts = [base] * MARGIN_SPLIT
            parts[-1] += per_ring - base * MARGIN_SPLIT
        for index, fingers in enumerate(parts):
            share = fingers / per_ring
            name = f"X{device['device']}"
            if device["rings"] > 1:
                name += f"_{ring}"
            if len(parts) > 1:
                name += f"_{chr(ord('a') + index)}"
            lines.append(
                f"{name:<10s} {even:<5s} {gate:<4s} {odd:<5s} VSS  sg13_hv_nmos  "
                f"w={w * fingers:g}u l={device['length']:g}u ng={fingers} "
                f"ad={area_e * share:.3f}p as={area_o * share:.3f}p "
                f"pd={perim_e * share:.3f}u ps={perim_o * share:.3f}u"
            )
    return lines


def terminals(device, rf):
    """Even diffusions, the larger side with the row ends, on txi or rxi for
    a series device, so that anti, which carries both series devices, has
    the smaller side, and on the bypassed source for a shunt."""
    if device["role"] == "series":
        return rf, "GS", "ANTI"
    return "SS", "GSH", rf


def arm_netlist(key, devices, margin=False):
    arm = ARMS[key]
    suffix = "_margin" if margin else ""
    form = "each ring split in three" if margin else "one instance per guard ring"
    lines = [
        "* " + "-" * 78,
        f"* leota_arm_{key}{suffix}.spice   {arm['title']} series-shunt arm, {form}",
        "* " + "-" * 78,
        "* Generated by spice/arms.py from spice/leota_devices.tab; edit those, not",
        "* this netlist.",
        "",
        f".subckt leota_arm_{key}{suffix} {arm['rf']} ANTI GS GSH SS VSS",
    ]
    for device in devices:
        if device["arm"] != key:
            continue
        even, gate, odd = terminals(device, arm["rf"])
        per_ring = device["fingers"] * device["rows"]
        body = CARD_BODY / (device["finger_w"] * 1e-6)
        lines += [
            "",
            "* " + "=" * 78,
            f"* {device['role'].capitalize()} device {device['device']}",
            "* " + "=" * 78,
            NOTES[device["role"]],
            f"* {device['rings']} x {per_ring} fingers of {device['finger_w']:g} um "
            f"({per_ring * device['finger_w']:g} um a ring), card body resistance {body:.0f} ohm a ring.",
            *ring_lines(device, even, gate, odd, margin),
        ]
    lines += ["", f".ends leota_arm_{key}{suffix}"]
    return "\n".join(lines) + "\n"


# ==============================================================================
# Cores with the drawn wiring
# ==============================================================================
def wire_ports(wires_text):
    """Ports of leota_wires, which are named after the core's nets."""
    for line in wires_text.splitlines():
        tokens = line.split()
        if tokens[:2] == [".subckt", "leota_wires"] and len(tokens) > 3:
            return tokens[2:]
    raise ValueError("spice/leota_wires.spice: no .subckt leota_wires with ports")


def wired_cores(core_text, wires_text):
    """The core as drawn, with the wiring of spice/leota_wires.spice, and its
    body-margin copy, both typed out from spice/leota_core.spice."""
    body = core_text[core_text.index(".subckt leota_core "):]
    wires = f"xwires   {' '.join(wire_ports(wires_text))}  leota_wires\n"
    body = body.replace("\n.ends leota_core", "\n" + wires + "\n.ends leota_core")
    plain = body.replace(".subckt leota_core ", ".subckt leota_core_wired ")
    plain = plain.replace(".ends leota_core", ".ends leota_core_wired")
    margin = body.replace(".subckt leota_core ", ".subckt leota_core_margin ")
    margin = margin.replace(".ends leota_core", ".ends leota_core_margin")
    for arm in ARMS:
        margin = margin.replace(f" leota_arm_{arm}\n", f" leota_arm_{arm}_margin\n")
    banner = "* " + "-" * 78
    head = [
        banner,
        "* leota_core_wired.spice   Core with its drawn wiring, nominal and margin",
        banner,
        "* Generated by spice/arms.py from spice/leota_core.spice; edit that, not",
        "* this netlist.  leota_core_margin splits each ring's instance in three,",
        "* a third of the card's body resistance.",
        "",
        ".include leota_arm_tx.spice",
        ".include leota_arm_rx.spice",
        ".include leota_arm_tx_margin.spice",
        ".include leota_arm_rx_margin.spice",
        ".include leota_bias.spice",
        ".include leota_wires.spice",
        "",
    ]
    return "\n".join(head) + plain.rstrip() + "\n\n" + margin.rstrip() + "\n"


def outputs(devices):
    core = (FOLDER / "leota_core.spice").read_text()
    files = {}
    for key in ARMS:
        files[f"leota_arm_{key}.spice"] = arm_netlist(key, devices)
        files[f"leota_arm_{key}_margin.spice"] = arm_netlist(key, devices, margin=True)
    files["leota_core_wired.spice"] = wired_cores(core, (FOLDER / "leota_wires.spice").read_text())
    return files


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true")
    args = parser.parse_args(argv)
    stale = []
    for name, text in outputs(read_table()).items():
        path = FOLDER / name
        if args.check:
            if not path.exists() or path.read_text() != text:
                stale.append(name)
        else:
            path.write_text(text)
    if stale:
        print("stale: " + ", ".join(stale), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
