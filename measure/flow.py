# ------------------------------------------------------------------------------
# flow.py   Violations and slack of the sequencer flow
# ------------------------------------------------------------------------------
import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from .wrdata import MeasureError, emit

DESIGN = "ihp-sg13g2/leota_seq/base"
CORNERS = ("slow", "fast")

# Metrics the flow writes, each a count of violations
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINISH_METRICS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
)

# The kit's global density rules hold over the whole chip, and a 100 um block
# without fill can't meet them alone, so their markers are counted apart.
DENSITY = re.compile(r"density|coverage ratio", re.IGNORECASE)


def metrics(path, names):
    """The named integer metrics from one of the flow's JSON logs."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such metrics file")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    values = {}
    for name in names:
        if name not in found:
            raise MeasureError(f"{path}: no metric {name}")
        value = found[name]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0 or value != int(value):
            raise MeasureError(f"{path}: {name} = {value!r} is not a count")
        values[name] = int(value)
    return values


def drc_markers(path):
    """(rule markers, density markers) in a KLayout report database."""
    if not path.is_file():
        raise MeasureError(f"{path}: no DRC report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise MeasureError(f"{path}: not a KLayout report database")

    descriptions = {}
    for category in root.iter("category"):
        name = category.findtext("name")
        if name is not None:
            descriptions[name] = category.findtext("description") or ""

    rules = density = 0
    for item in root.find("items").iter("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in descriptions:
            raise MeasureError(f"{path}: marker of unknown rule {name!r}")
        if DENSITY.search(descriptions[name]):
            density += 1
        else:
            rules += 1
    return rules, density


def slacks(path):
    """{(corner, 'setup' or 'hold'): slack in ns} from the slack step's output."""
    if not path.is_file():
        raise MeasureError(f"{path}: no slack report")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"slack (\w+) (setup|hold)\s+(\S+)", line.strip())
        if match:
            try:
                value = float(match[3])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise MeasureError(f"{path}: unreadable slack {line.strip()!r}")
            found[match[1], match[2]] = value
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in found:
                raise MeasureError(f"{path}: no {check} slack at the {corner} corner")
    return found


def measure(work):
    """Every figure of one flow run, from its work folder."""
    work = Path(work)
    logs, reports = work / "logs" / DESIGN, work / "reports" / DESIGN
    route = metrics(logs / "5_2_route.json", ROUTE_METRICS)
    finish = metrics(logs / "6_report.json", FINISH_METRICS)
    rules, density = drc_markers(reports / "6_drc.lyrdb")
    slack = slacks(reports / "slack.txt")

    figures = {
        "route_drc": route["detailedroute__route__drc_errors"],
        "antenna_nets": route["detailedroute__antenna__violating__nets"],
        "drv": sum(finish.values()),
        "drc_markers": rules,
        "density_markers": density,
    }
    figures["violations"] = figures["route_drc"] + figures["antenna_nets"] + figures["drv"] + rules
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = slack[corner, "setup"]
        figures[f"hold_slack_{corner}_ns"] = slack[corner, "hold"]
    figures["setup_slack_ns"] = min(slack[corner, "setup"] for corner in CORNERS)
    figures["hold_slack_ns"] = min(slack[corner, "hold"] for corner in CORNERS)
    return figures


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 -m measure.flow WORK_FOLDER")
    for name, value in measure(sys.argv[1]).items():
        emit(name, value)


if __name__ == "__main__":
    main()
