#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# arms.py   Types out the arm and well netlists from the device table
# ------------------------------------------------------------------------------
"""Writes spice/leota_arm_tx.spice and spice/leota_arm_rx.spice, one
sg13_hv_nmos instance per finger of spice/leota_devices.tab with its body on
its well's net, and spice/leota_wells.spice, the isolbox diode of each well
at its drawn size and the copy with each area doubled.

    python3 spice/arms.py                 the netlists of the project
    python3 spice/arms.py --check         fails if a written netlist is stale
"""

import argparse
import sys
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
TABLE = FOLDER / "leota_devices.tab"

END_DIFF = 0.34     # um, outer diffusion of the end fingers
SHARED_DIFF = 0.38  # um, diffusion shared by two fingers

ARMS = {
    "tx": {"title": "Transmit", "rf": "TXI"},
    "rx": {"title": "Receive", "rf": "RXI"},
}

NOTES = {
    "series": """\
* The width sets R_on near 11 ohm at ss_hot.  Each finger's junctions reach
* the well directly below them, so wide fingers cost no loss and keep the
* instance count of every transient bench low.""",
    "shunt": """\
* The width sets TX to RX isolation and holds txi below V_B + V_F when a
* 14 dBm PA drives an isolated or receiving switch.""",
}


# ==============================================================================
# Device table
# ==============================================================================
COLUMNS = ("device", "arm", "role", "finger_w", "length", "fingers", "well_w", "well_l")


def read_table(path=TABLE):
    """Rows of the device table as dicts; a malformed row raises."""
    devices = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        if len(text) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(text)} columns, expected {len(COLUMNS)}")
        row = dict(zip(COLUMNS, text))
        for key in ("finger_w", "length", "well_w", "well_l"):
            row[key] = float(row[key])
            if row[key] <= 0:
                raise ValueError(f"{path}:{number}: {key} must be positive")
        row["fingers"] = int(row["fingers"])
        if row["fingers"] < 2 or row["fingers"] % 2:
            raise ValueError(f"{path}:{number}: fingers must be even and at least 2")
        if row["role"] not in NOTES or row["arm"] not in ARMS:
            raise ValueError(f"{path}:{number}: unknown arm or role")
        if not row["device"].startswith("M_"):
            raise ValueError(f"{path}:{number}: device names start with M_")
        devices.append(row)
    if not devices:
        raise ValueError(f"{path}: no devices")
    return devices


def well_net(device):
    """The p-well net of a device (M_TS: W_TS)."""
    return "W_" + device["device"][2:]


def ring_net(device):
    """The n-well ring net of a device's well (M_TS: N_TS)."""
    return "N_" + device["device"][2:]


# ==============================================================================
# Fingers
# ==============================================================================
def finger_junctions(finger_w, fingers, index):
    """Drain-side and source-side junction (area um2, perimeter um) of one
    finger.  Diffusion k lies left of finger k; the two end diffusions are
    the finger's own, and a shared one is split evenly between its fingers.
    Perimeters take the gate edges too, as Magic's extraction and the card's
    own formulas do."""
    def side(diffusion):
        if diffusion in (0, fingers):
            return finger_w * END_DIFF, 2 * (END_DIFF + finger_w)
        return finger_w * SHARED_DIFF / 2, SHARED_DIFF + finger_w
    left, right = side(index), side(index + 1)
    return left, right


def finger_lines(device, even, gate, odd, body):
    """One instance per finger, its body on body.  Even diffusions, both row
    ends among them, go to the first net, so even fingers have it as drain
    and odd fingers as source."""
    w = device["finger_w"]
    lines = []
    for index in range(device["fingers"]):
        (area_d, perim_d), (area_s, perim_s) = finger_junctions(w, device["fingers"], index)
        drain, source = (even, odd) if index % 2 == 0 else (odd, even)
        name = f"X{device['device']}_{index}"
        lines.append(
            f"{name:<10s} {drain:<5s} {gate:<4s} {source:<5s} {body:<4s} sg13_hv_nmos  "
            f"w={w:g}u l={device['length']:g}u ng=1 "
            f"ad={area_d:.3f}p as={area_s:.3f}p pd={perim_d:.3f}u ps={perim_s:.3f}u"
        )
    return lines


def terminals(device, rf):
    """Even diffusions, the larger side with the row ends, on txi or rxi for
    a series device, so that anti, which carries both series devices, has
    the smaller side, and on the bypassed source for a shunt."""
    if device["role"] == "series":
        return rf, "GS", "ANTI"
    return "SS", "GSH", rf


def arm_devices(key, devices):
    chosen = {row["role"]: row for row in devices if row["arm"] == key}
    if set(chosen) != set(NOTES):
        raise ValueError(f"arm {key} needs one series and one shunt device")
    return chosen["series"], chosen["shunt"]


def arm_netlist(key, devices):
    arm = ARMS[key]
    series, shunt = arm_devices(key, devices)
    lines = [
        "* " + "-" * 78,
        f"* leota_arm_{key}.spice   {arm['title']} series-shunt arm, one instance per finger",
        "* " + "-" * 78,
        "* Generated by spice/arms.py from spice/leota_devices.tab; edit those, not",
        "* this netlist.",
        "",
        f".subckt leota_arm_{key} {arm['rf']} ANTI GS GSH SS WS WSH",
    ]
    for device, body in ((series, "WS"), (shunt, "WSH")):
        even, gate, odd = terminals(device, arm["rf"])
        fingers = device["fingers"]
        lines += [
            "",
            "* " + "=" * 78,
            f"* {device['role'].capitalize()} device {device['device']}",
            "* " + "=" * 78,
            NOTES[device["role"]],
            f"* {fingers} fingers of {device['finger_w']:g} um ({fingers * device['finger_w']:g} um), "
            f"bodies on the well {body}.",
            *finger_lines(device, even, gate, odd, body),
        ]
    lines += ["", f".ends leota_arm_{key}"]
    return "\n".join(lines) + "\n"


# ==============================================================================
# Well diodes
# ==============================================================================
def wells_subckt(name, devices, copies):
    """The isolbox of every well; copies (the model's mf) multiplies each
    diode's area and perimeter."""
    wells = " ".join(well_net(device) for device in devices)
    rings = " ".join(ring_net(device) for device in devices)
    lines = [f".subckt {name} {wells} {rings} VSS"]
    for device in devices:
        size = f"w={device['well_w']:g}u l={device['well_l']:g}u"
        if copies != 1:
            size += f" mf={copies}"
        lines.append(
            f"XI_{device['device'][2:]:<5s} {well_net(device):<6s} {ring_net(device):<6s} VSS  isolbox  {size}"
        )
    lines.append(f".ends {name}")
    return lines


def wells_netlist(devices):
    banner = "* " + "-" * 78
    lines = [
        banner,
        "* leota_wells.spice   Isolated p-well diodes of the switch devices",
        banner,
        "* Generated by spice/arms.py from spice/leota_devices.tab; edit those, not",
        "* this netlist.  netgen does not know the isolbox and Magic does not",
        "* extract it, so the diodes sit one level above the drawn core, on its",
        "* well and ring ports.  w and l are the drawn nBuLay size.",
        "",
        *wells_subckt("leota_wells", devices, 1),
        "",
        "* Each well's diode doubled, for the loss margin of the body network",
        *wells_subckt("leota_wells_margin", devices, 2),
    ]
    return "\n".join(lines) + "\n"


def outputs(devices):
    files = {f"leota_arm_{key}.spice": arm_netlist(key, devices) for key in ARMS}
    files["leota_wells.spice"] = wells_netlist(devices)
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
