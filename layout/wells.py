#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# wells.py   Drawn isolated p-wells against their isolbox sizes
# ------------------------------------------------------------------------------
"""Checks that every isolbox of the leota_wells subckt has the w and l of the
merged nBuLay that holds its well's label.

    python3 layout/wells.py build/gds/leota_core.gds spice/leota_wells.spice [--cell leota_core]
"""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

NBULAY    = (32, 0)
TOLERANCE = 0.005          # um
SUBCKT    = "leota_wells"
# SPICE scale suffixes, in um
MICRONS   = {"t": 1e18, "g": 1e15, "meg": 1e12, "k": 1e9, "": 1e6,
             "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6, "f": 1e-9}
NUMBER    = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf]?)")


class Broken(Exception):
    """An input that the check cannot read."""


# ==============================================================================
# Netlist
# ==============================================================================
def micrometres(text, where):
    match = NUMBER.fullmatch(text.lower())
    if not match or float(match[1]) <= 0:
        raise Broken(f"{where}: cannot read '{text}' as a positive length")
    return float(match[1]) * MICRONS[match[2]]


def logical_lines(path):
    """(line number, text) with comments dropped and '+' lines joined."""
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = re.split(r"[;$]", raw, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1][1] += " " + text[1:]
        else:
            lines.append([number, text])
    return lines


def read_wells(path):
    """{well net: (w, l, where)} of each isolbox in leota_wells, in um."""
    if not path.is_file():
        raise Broken(f"{path}: no such netlist")
    wells, inside = {}, False
    for number, text in logical_lines(path):
        where = f"{path}:{number}"
        tokens = re.sub(r"\s*=\s*", "=", text).split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == SUBCKT:
            inside = True
        elif inside and keyword.startswith(".ends"):
            break
        elif inside:
            models = [index for index, token in enumerate(tokens) if token.lower() == "isolbox"]
            if not keyword.startswith("x") or models != [4]:
                raise Broken(f"{where}: not an isolbox instance with three pins: {text}")
            parameters = [token.lower().partition("=") for token in tokens[5:]]
            sizes = {key: value for key, sign, value in parameters if sign}
            if len(parameters) != 2 or set(sizes) != {"w", "l"}:
                raise Broken(f"{where}: an isolbox here takes w and l alone: {text}")
            net = tokens[1].upper()
            if net in wells:
                raise Broken(f"{where}: second isolbox on {net}")
            wells[net] = (micrometres(sizes["w"], where), micrometres(sizes["l"], where), where)
    else:
        raise Broken(f"{path}: no complete .subckt {SUBCKT}")
    if not wells:
        raise Broken(f"{path}: {SUBCKT} holds no isolbox")
    return wells


# ==============================================================================
# Layout
# ==============================================================================
def read_layout(path, name):
    """Merged nBuLay polygons and {text: [points]} of the flattened cell."""
    if not path.is_file():
        raise Broken(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Broken(f"{path}: unreadable GDS ({error})")
    cell = layout.cell(name)
    if cell is None:
        raise Broken(f"{path}: no cell {name}")

    layer = layout.find_layer(*NBULAY)
    region = db.Region() if layer is None else db.Region(cell.begin_shapes_rec(layer))
    polygons = list(region.merged().each())

    labels = {}
    for index in layout.layer_indexes():
        shapes = cell.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.STexts
        for item in shapes.each():
            text = item.shape().text.transformed(item.trans())
            labels.setdefault(text.string.upper(), []).append(db.Point(text.x, text.y))
    return polygons, labels, layout.dbu


# ==============================================================================
# Comparison
# ==============================================================================
def compare(wells, polygons, labels, dbu):
    """Report lines and failures of every well and every nBuLay region."""
    def at(point):
        return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"

    failures, matches, owners = [], [], {}
    for net in wells:
        points = labels.get(net, [])
        hits = {index for point in points for index, polygon in enumerate(polygons) if polygon.inside(point)}
        if not points:
            failures.append(f"{net}: no label in the layout")
        elif not hits:
            failures.append(f"{net}: label at {at(points[0])} lies outside every nBuLay")
        elif len(hits) > 1:
            failures.append(f"{net}: labels in {len(hits)} separate nBuLay regions")
        else:
            owners.setdefault(hits.pop(), []).append(net)

    for index, polygon in enumerate(polygons):
        box = polygon.bbox()
        nets = owners.get(index, [])
        if not nets:
            failures.append(f"nBuLay at {at(box.p1)} to {at(box.p2)} holds no well label")
        elif len(nets) > 1:
            failures.append(f"{' and '.join(nets)}: labels share one nBuLay at {at(box.p1)}")
        elif polygon.area() != box.area():
            failures.append(f"{nets[0]}: nBuLay at {at(box.p1)} is not a rectangle")
        else:
            net = nets[0]
            w, l, where = wells[net]
            drawn = (box.width() * dbu, box.height() * dbu)
            line = f"{net:<8s} drawn {drawn[0]:8.3f} x {drawn[1]:8.3f} um   netlist {w:8.3f} x {l:8.3f} um"
            if abs(drawn[0] - w) > TOLERANCE or abs(drawn[1] - l) > TOLERANCE:
                failures.append(f"{line}   disagree, nBuLay at {at(box.p1)}, isolbox at {where}")
            else:
                matches.append(line)
    return matches, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--cell", default="leota_core")
    args = parser.parse_args(argv)

    try:
        wells = read_wells(args.netlist)
        matches, failures = compare(wells, *read_layout(args.gds, args.cell))
    except Broken as error:
        print(f"wells: FAIL {error}", file=sys.stderr)
        return 1

    for line in matches:
        print(line)
    for line in failures:
        print(f"wells: FAIL {line}")
    print(f"wells: {len(matches)} of {len(wells)} match")
    return 0 if not failures and len(matches) == len(wells) else 1


if __name__ == "__main__":
    sys.exit(main())
