#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge_rings.py   Merges extracted fingers into one device per ring
# ------------------------------------------------------------------------------
"""Rewrites Magic's extraction of leota_core with the sg13_hv_nmos fingers of
each guard ring as one instance, named and wired as in the schematic."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "spice"))
import arms  # noqa: E402

CELL = "leota_core"
MODEL = "sg13_hv_nmos"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
RELATIVE = 1e-6


class MergeError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def same(a, b):
    return abs(a - b) <= RELATIVE * max(abs(a), abs(b))


# ==============================================================================
# SPICE lines
# ==============================================================================
def logical_lines(text, name):
    """(where, physical lines, tokens) of each statement, continuations joined
    and comments dropped."""
    statements = []
    for line_number, line in enumerate(text.splitlines(), 1):
        where = f"{name}:{line_number}"
        body = line.split("$", 1)[0].strip()
        if body.startswith("+"):
            if not statements or statements[-1][2] is None:
                raise MergeError(f"{where}: continuation with nothing to continue")
            statements[-1][1].append(line)
            statements[-1][2].extend(body[1:].split())
            continue
        tokens = None if not body or body.startswith("*") else body.split()
        statements.append((where, [line], tokens))
    return statements


def split_instance(tokens, where):
    """Nodes, model and parameters of an X line."""
    bare = [token for token in tokens[1:] if "=" not in token]
    params = {}
    for token in tokens[1 + len(bare):]:
        key, _, value = token.partition("=")
        if not key or not value or "=" in value:
            raise MergeError(f"{where}: unreadable parameter '{token}'")
        params[key.lower()] = value
    if len(bare) < 2 or len(tokens) != 1 + len(bare) + len(params):
        raise MergeError(f"{where}: unreadable instance line")
    return [node.lower() for node in bare[:-1]], bare[-1].lower(), params


# ==============================================================================
# Device table
# ==============================================================================
def read_table(path):
    """The instance table as spice/arms.py reads it, with one ring per device."""
    try:
        devices = arms.read_table(path)
    except (OSError, ValueError) as error:
        raise MergeError(str(error)) from None
    for row in devices:
        if row["rings"] != 1:
            raise MergeError(f"{path}: {row['device']} has {row['rings']} rings, and one ring per device is drawn")
    return devices


# ==============================================================================
# Schematic terminals
# ==============================================================================
def read_subckts(path, subckts=None):
    """Subcircuits of a schematic file and the files it includes."""
    subckts = {} if subckts is None else subckts
    current = None
    for where, _, tokens in logical_lines(Path(path).read_text(), str(path)):
        if tokens is None:
            continue
        head = tokens[0].lower()
        if head == ".include":
            read_subckts(Path(path).parent / tokens[1].strip("'\""), subckts)
        elif head == ".subckt":
            current = tokens[1].lower()
            subckts[current] = {"ports": [t.lower() for t in tokens[2:] if "=" not in t], "lines": []}
        elif head == ".ends":
            current = None
        elif current is not None:
            subckts[current]["lines"].append((where, tokens))
    return subckts


def schematic_devices(path, cell=CELL):
    """{instance name: (path, drain, gate, source, bulk)} of every sg13_hv_nmos
    in the flattened cell, on the extraction's net names."""
    subckts = read_subckts(path)
    if cell not in subckts:
        raise MergeError(f"{path}: no subcircuit {cell}")
    found = {}

    def walk(name, nets, prefix):
        for where, tokens in subckts[name]["lines"]:
            if not tokens[0].lower().startswith("x"):
                continue
            nodes, model, _ = split_instance(tokens, where)
            local = [nets.get(node, "_".join(prefix + [node])) for node in nodes]
            instance = tokens[0].lower()
            if model == MODEL:
                if len(local) != 4:
                    raise MergeError(f"{where}: {MODEL} needs four nodes")
                found.setdefault(instance, []).append((".".join(prefix + [instance]), *local))
            elif model in subckts:
                ports = subckts[model]["ports"]
                if len(ports) != len(local):
                    raise MergeError(f"{where}: {len(local)} nodes for {len(ports)} ports of {model}")
                walk(model, dict(zip(ports, local)), prefix + [instance])

    top = subckts[cell]["ports"]
    walk(cell, {port: port for port in top}, [])
    return found


def place(devices, schematic):
    """{(gate, drain/source pair, bulk): device row with its schematic nets}."""
    places = {}
    for device in devices:
        name = "x" + device["device"].lower()
        instances = schematic.get(name, [])
        if len(instances) != 1:
            raise MergeError(f"{device['device']}: {len(instances)} instances named {name} in the schematic, expected 1")
        path, drain, gate, source, bulk = instances[0]
        key = (gate, frozenset((drain, source)), bulk)
        if key in places:
            raise MergeError(f"{device['device']} and {places[key]['device']} share gate, drain, source and bulk")
        places[key] = dict(device, path=path, drain=drain, gate=gate, source=source, bulk=bulk)
    return places


# ==============================================================================
# Merging
# ==============================================================================
def merged_line(device, fingers):
    total = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    width = 0.0
    lengths = {finger["l"] for finger in fingers}
    extra = None
    for finger in fingers:
        where = finger["where"]
        if not same(finger["w"], device["finger_w"] * 1e-6):
            raise MergeError(f"{where}: finger of {finger['w'] * 1e6:g} um in {device['device']}, "
                             f"expected {device['finger_w']:g} um")
        width += finger["w"]
        forward = finger["drain"] == device["drain"]
        total["ad"] += finger["ad"] if forward else finger["as"]
        total["as"] += finger["as"] if forward else finger["ad"]
        total["pd"] += finger["pd"] if forward else finger["ps"]
        total["ps"] += finger["ps"] if forward else finger["pd"]
        if extra is None:
            extra = finger["extra"]
        elif finger["extra"] != extra:
            raise MergeError(f"{where}: parameters {finger['extra']} differ from {extra} in {device['device']}")
    if len(lengths) != 1:
        raise MergeError(f"{device['device']}: fingers of lengths {sorted(lengths)}")
    length = lengths.pop()
    if not same(length, device["length"] * 1e-6):
        raise MergeError(f"{device['device']}: length {length * 1e6:g} um, expected {device['length']:g} um")
    params = [f"ad={total['ad'] * 1e12:.6g}p", f"pd={total['pd'] * 1e6:.6g}u",
              f"as={total['as'] * 1e12:.6g}p", f"ps={total['ps'] * 1e6:.6g}u",
              f"w={width * 1e6:.6g}u", f"l={length * 1e6:.6g}u", f"ng={len(fingers)}"]
    params += [f"{key}={value}" for key, value in extra]
    # Nets keep the extraction's spelling, since the ports are in upper case.
    spelling = fingers[0]["spelling"]
    nets = [spelling[device[key]] for key in ("drain", "gate", "source", "bulk")]
    return " ".join([f"X{device['device']}", *nets, MODEL, *params])


def read_finger(where, tokens):
    nodes, _, params = split_instance(tokens, where)
    if len(nodes) != 4:
        raise MergeError(f"{where}: {MODEL} with {len(nodes)} nodes")
    finger = {"where": where, "drain": nodes[0], "gate": nodes[1], "source": nodes[2], "bulk": nodes[3]}
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise MergeError(f"{where}: {MODEL} without {key}")
        finger[key] = number(params.pop(key), where)
    for key in ("ng", "m"):
        if key in params and not same(number(params.pop(key), where), 1.0):
            raise MergeError(f"{where}: {key} other than 1 in an extracted finger")
    finger["extra"] = tuple(sorted(params.items()))
    finger["spelling"] = {node.lower(): node for node in tokens[1:5]}
    return finger


def merge(text, devices, schematic, name="extraction"):
    """The extraction with every ring's fingers merged, as text."""
    places = place(devices, schematic)
    statements = logical_lines(text, name)
    groups = defaultdict(list)
    first = {}
    names = set()
    cells = 0
    for index, (where, _, tokens) in enumerate(statements):
        if tokens is None:
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            if len(tokens) < 2 or tokens[1].lower() != CELL:
                raise MergeError(f"{where}: subcircuit other than {CELL}")
            cells += 1
        elif head == ".ends":
            continue
        elif head[0] in "cr":
            if len(tokens) != 4:
                raise MergeError(f"{where}: unreadable {head[0].upper()} line")
            number(tokens[3], where)
        elif head[0] == "x":
            nodes, model, _ = split_instance(tokens, where)
            names.add(head)
            if model != MODEL:
                continue
            finger = read_finger(where, tokens)
            key = (finger["gate"], frozenset((finger["drain"], finger["source"])), finger["bulk"])
            if key not in places:
                raise MergeError(f"{where}: finger on gate {key[0]}, channel {'/'.join(sorted(key[1]))}, "
                                 f"bulk {key[2]} belongs to no device of the table")
            groups[key].append(finger)
            first.setdefault(key, index)
        else:
            raise MergeError(f"{where}: unreadable line '{tokens[0]}'")
    if cells != 1:
        raise MergeError(f"{name}: {cells} subcircuits {CELL}, expected 1")

    merged = {}
    wrappers = defaultdict(list)
    for key, device in places.items():
        expected = device["fingers"] * device["rows"] * device["rings"]
        if len(groups[key]) != expected:
            raise MergeError(f"{device['device']}: {len(groups[key])} fingers extracted, expected {expected}")
        if f"x{device['device'].lower()}" in names:
            raise MergeError(f"{name}: an instance is already named X{device['device']}")
        line = merged_line(device, groups[key])
        parent = device["path"].rpartition(".")[0]
        if not parent:
            merged[first[key]] = line
            continue
        if "." in parent:
            raise MergeError(f"{device['device']}: {device['path']} lies more than one level down")
        if parent in names:
            raise MergeError(f"{name}: an instance is already named {parent}")
        wrappers[parent].append((first[key], line))

    # Each merged device goes back into an instance named as its schematic
    # parent, so that benches reach its internal nodes by the same path in
    # the schematic and the extraction.
    definitions = []
    for parent, members in wrappers.items():
        members.sort()
        ports = []
        for _, line in members:
            for net in line.split()[1:5]:
                if net not in ports:
                    ports.append(net)
        cell = f"{CELL}_{parent}"
        definitions += [f".subckt {cell} {' '.join(ports)}", *[line for _, line in members], f".ends {cell}"]
        merged[members[0][0]] = f"X{parent[1:]} {' '.join(ports)} {cell}"
    skipped = {index for members in wrappers.values() for index, _ in members[1:]}

    fingers = {f["where"] for group in groups.values() for f in group}
    lines = []
    for index, (where, physical, tokens) in enumerate(statements):
        if tokens is not None and tokens[0].lower() == ".subckt":
            lines.extend(definitions)
        if index in merged:
            lines.append(merged[index])
        elif where not in fingers and index not in skipped:
            lines.extend(physical)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge each guard ring's fingers into one instance")
    parser.add_argument("--extracted", default=ROOT / "build/extracted/magic/leota_core.spice", type=Path)
    parser.add_argument("--table", default=ROOT / "spice/leota_devices.tab", type=Path)
    parser.add_argument("--schematic", default=ROOT / "spice/leota_core.spice", type=Path)
    parser.add_argument("--out", default=ROOT / "build/extracted/leota_core_rings.spice", type=Path)
    args = parser.parse_args(argv)
    try:
        for path in (args.extracted, args.table, args.schematic):
            if not path.is_file():
                raise MergeError(f"{path}: no such file")
        text = merge(args.extracted.read_text(), read_table(args.table),
                     schematic_devices(args.schematic), str(args.extracted))
    except MergeError as error:
        print(f"merge_rings: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
