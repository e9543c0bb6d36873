# ------------------------------------------------------------------------------
# test_flow.py   Violations and slack of the sequencer flow
# ------------------------------------------------------------------------------
import json

import pytest

from measure import flow
from measure.wrdata import MeasureError

RULES = {
    "M1.b": "Min. Metal1 space or notch = 0.18",
    "M1.j/k": "Global Metal1 density [%] = 35.0 .. 60.0",
    "AFil.g2/g3": "Activ coverage ratio for any 800 x 800 um2 chip area [%] = 25.00 .. 65.00",
}


def lyrdb(markers):
    """A KLayout report database with the given rule names as markers."""
    categories = "".join(
        f"<category><name>{name}</name><description>{text}</description><categories/></category>"
        for name, text in RULES.items())
    items = "".join(f"<item><category>'{name}'</category><cell>leota_seq</cell>"
                    f"<values><value>box: (0,0;1,1)</value></values></item>" for name in markers)
    return (f"<?xml version='1.0' encoding='utf-8'?><report-database><categories>{categories}</categories>"
            f"<cells/><items>{items}</items></report-database>")


def work(tmp_path, route=(0, 0), drv=(0, 0, 0), markers=(), slack=None):
    """A flow work folder with the files that measure reads."""
    logs = tmp_path / "logs" / flow.DESIGN
    reports = tmp_path / "reports" / flow.DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps(dict(zip(flow.ROUTE_METRICS, route))))
    (logs / "6_report.json").write_text(json.dumps(dict(zip(flow.FINISH_METRICS, drv))))
    (reports / "6_drc.lyrdb").write_text(lyrdb(markers))
    slack = slack or {("slow", "setup"): 8.9, ("slow", "hold"): 0.6, ("fast", "setup"): 9.5, ("fast", "hold"): 0.2}
    (reports / "slack.txt").write_text(
        "\n".join(f"slack {corner} {check} {value:.4f}" for (corner, check), value in slack.items()) + "\n")
    return tmp_path


def test_clean_run(tmp_path):
    figures = flow.measure(work(tmp_path))
    assert figures["violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(8.9)
    assert figures["hold_slack_ns"] == pytest.approx(0.2)


def test_violations_add_up(tmp_path):
    figures = flow.measure(work(tmp_path, route=(3, 2), drv=(1, 0, 4), markers=["M1.b", "M1.b", "M1.j/k"]))
    assert figures["route_drc"] == 3
    assert figures["antenna_nets"] == 2
    assert figures["drv"] == 5
    assert figures["drc_markers"] == 2
    assert figures["density_markers"] == 1
    assert figures["violations"] == 12


def test_density_rules_counted_apart(tmp_path):
    figures = flow.measure(work(tmp_path, markers=["M1.j/k", "AFil.g2/g3"]))
    assert figures["density_markers"] == 2
    assert figures["violations"] == 0


@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_worst_corner_either_way(tmp_path, worse):
    better = "fast" if worse == "slow" else "slow"
    slack = {(worse, "setup"): -0.3, (worse, "hold"): 0.05, (better, "setup"): 2.0, (better, "hold"): 0.4}
    figures = flow.measure(work(tmp_path, slack=slack))
    assert figures["setup_slack_ns"] == pytest.approx(-0.3)
    assert figures["hold_slack_ns"] == pytest.approx(0.05)
    assert figures[f"setup_slack_{better}_ns"] == pytest.approx(2.0)


def test_missing_corner_fails(tmp_path):
    folder = work(tmp_path)
    report = folder / "reports" / flow.DESIGN / "slack.txt"
    report.write_text("slack slow setup 8.9\nslack slow hold 0.6\nslack fast setup 9.5\n")
    with pytest.raises(MeasureError, match="hold slack at the fast"):
        flow.measure(folder)


@pytest.mark.parametrize("name", ["5_2_route.json", "6_report.json"])
def test_missing_metrics_fail(tmp_path, name):
    folder = work(tmp_path)
    (folder / "logs" / flow.DESIGN / name).unlink()
    with pytest.raises(MeasureError, match="no such metrics file"):
        flow.measure(folder)


def test_missing_metric_fails(tmp_path):
    folder = work(tmp_path)
    (folder / "logs" / flow.DESIGN / "5_2_route.json").write_text(json.dumps({flow.ROUTE_METRICS[0]: 0}))
    with pytest.raises(MeasureError, match="no metric"):
        flow.measure(folder)


def test_garbled_metric_fails(tmp_path):
    folder = work(tmp_path)
    (folder / "logs" / flow.DESIGN / "6_report.json").write_text('{"finish__timing__drv__max_slew": ')
    with pytest.raises(MeasureError, match="unreadable"):
        flow.measure(folder)


def test_missing_drc_report_fails(tmp_path):
    folder = work(tmp_path)
    (folder / "reports" / flow.DESIGN / "6_drc.lyrdb").unlink()
    with pytest.raises(MeasureError, match="no DRC report"):
        flow.measure(folder)


def test_unknown_rule_fails(tmp_path):
    with pytest.raises(MeasureError, match="unknown rule"):
        flow.measure(work(tmp_path, markers=["Gat.z"]))


def test_garbled_slack_fails(tmp_path):
    folder = work(tmp_path)
    (folder / "reports" / flow.DESIGN / "slack.txt").write_text(
        "slack slow setup 8.9\nslack slow hold 0.6\nslack fast setup nan0\nslack fast hold 0.2\n")
    with pytest.raises(MeasureError, match="unreadable slack"):
        flow.measure(folder)
