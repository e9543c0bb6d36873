# ------------------------------------------------------------------------------
# test_wells.py   Drawn p-well sizes against the isolbox netlist
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "wells.py"
sys.path.insert(0, str(ROOT / "spice"))
sys.path.insert(0, str(ROOT / "layout"))
import arms  # noqa: E402
import wells  # noqa: E402

# Two wells of the core, one of them placed through a subcell
SERIES = ("W_TS",  0.0,  0.0, 24.0, 27.5)
SHUNT  = ("W_TSH", 40.0, 0.0, 15.7, 27.5)

LINES = {
    "W_TS":  "XI_TS    W_TS   N_TS   VSS  isolbox  w=24u l=27.5u",
    "W_TSH": "XI_TSH   W_TSH  N_TSH  VSS  isolbox  w=15.7u l=27.5u",
}


# ==============================================================================
# Inputs
# ==============================================================================
def write_gds(path, boxes, labels, dbu=0.001, child=()):
    """boxes and child boxes (x, y, w, l) on nBuLay, labels (text, x, y) on
    Metal1's text layer, all in um; child shapes sit in a subcell moved by
    (5, 3) um."""
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell("leota_core")
    nbulay = layout.layer(32, 0)
    text = layout.layer(8, 25)
    for x, y, w, l in boxes:
        top.shapes(nbulay).insert(db.DBox(x, y, x + w, y + l))
    for string, x, y in labels:
        top.shapes(text).insert(db.DText(string, x, y))
    if child:
        well = layout.create_cell("well")
        for x, y, w, l in child:
            well.shapes(nbulay).insert(db.DBox(x, y, x + w, y + l))
            well.shapes(text).insert(db.DText("w_tsh", x + w / 2, y + l / 2))
        top.insert(db.DCellInstArray(well.cell_index(), db.DTrans(5.0, 3.0)))
    layout.write(str(path))
    return path


def write_netlist(path, lines, name="leota_wells"):
    text = [
        "* wells under test",
        f".subckt {name} W_TS W_TSH N_TS N_TSH VSS",
        *lines,
        f".ends {name}",
        "",
        ".subckt leota_wells_margin W_TS W_TSH N_TS N_TSH VSS",
        "XI_TS    W_TS   N_TS   VSS  isolbox  w=48u l=55u mf=2",
        ".ends leota_wells_margin",
    ]
    path.write_text("\n".join(text) + "\n")
    return path


def well_boxes(*wells):
    return [well[1:] for well in wells], [(well[0], well[1] + 1.0, well[2] + 1.0) for well in wells]


def pair(tmp_path, dbu=0.001):
    boxes, labels = well_boxes(SERIES, SHUNT)
    return write_gds(tmp_path / "core.gds", boxes, labels, dbu)


def check(gds, netlist, *extra):
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), str(netlist), *extra],
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


# ==============================================================================
# Known answers
# ==============================================================================
@pytest.mark.parametrize("dbu", [0.001, 0.005])
def test_matching_pair_passes(tmp_path, dbu):
    netlist = write_netlist(tmp_path / "wells.spice", LINES.values())
    code, output = check(pair(tmp_path, dbu), netlist)
    assert code == 0, output
    assert output.splitlines()[-1] == "wells: 2 of 2 match"
    assert "W_TSH    drawn   15.700 x   27.500 um   netlist   15.700 x   27.500 um" in output


def test_well_in_a_subcell_passes(tmp_path):
    boxes, labels = well_boxes(SERIES)
    gds = write_gds(tmp_path / "core.gds", boxes, labels, child=[(35.0, -3.0, 15.7, 27.5)])
    code, output = check(gds, write_netlist(tmp_path / "wells.spice", LINES.values()))
    assert code == 0, output


@pytest.mark.parametrize("size, passes", [
    ("w=24.003u l=27.5u", True),
    ("w=24.01u l=27.5u",  False),
    ("w=12u l=27.5u",     False),
    ("w=24u l=55u",       False),
    ("w=27.5u l=24u",     False),
    ("w=24e-6 l=0.0275m", True),
])
def test_size_of_the_series_well(tmp_path, size, passes):
    lines = [LINES["W_TS"].replace("w=24u l=27.5u", size), LINES["W_TSH"]]
    code, output = check(pair(tmp_path), write_netlist(tmp_path / "wells.spice", lines))
    assert (code == 0) == passes, output
    if not passes:
        assert output.count("FAIL") == 1 and "FAIL W_TS " in output


@pytest.mark.parametrize("order", [("W_TS", "W_TSH"), ("W_TSH", "W_TS")])
def test_sizes_swapped_between_wells_fail(tmp_path, order):
    swapped = {
        "W_TS":  LINES["W_TS"].replace("w=24u", "w=15.7u"),
        "W_TSH": LINES["W_TSH"].replace("w=15.7u", "w=24u"),
    }
    code, output = check(pair(tmp_path), write_netlist(tmp_path / "wells.spice", [swapped[net] for net in order]))
    assert code == 1
    assert output.count("disagree") == 2
    assert output.splitlines()[-1] == "wells: 0 of 2 match"


# ==============================================================================
# Labels and regions
# ==============================================================================
def test_missing_label_fails(tmp_path):
    boxes, labels = well_boxes(SERIES, SHUNT)
    gds = write_gds(tmp_path / "core.gds", boxes, labels[:1])
    code, output = check(gds, write_netlist(tmp_path / "wells.spice", LINES.values()))
    assert code == 1 and "W_TSH: no label" in output


def test_label_outside_every_nbulay_fails(tmp_path):
    boxes, labels = well_boxes(SERIES, SHUNT)
    gds = write_gds(tmp_path / "core.gds", boxes[:1], labels)
    code, output = check(gds, write_netlist(tmp_path / "wells.spice", LINES.values()))
    assert code == 1 and "W_TSH: label at (41.000, 1.000) um lies outside every nBuLay" in output


def test_two_labels_in_one_nbulay_fail(tmp_path):
    gds = write_gds(tmp_path / "core.gds", [SERIES[1:]], [("W_TS", 1, 1), ("W_TSH", 20, 20)])
    code, output = check(gds, write_netlist(tmp_path / "wells.spice", LINES.values()))
    assert code == 1 and "W_TS and W_TSH: labels share one nBuLay" in output


def test_unlabelled_nbulay_fails(tmp_path):
    boxes, labels = well_boxes(SERIES, SHUNT)
    gds = write_gds(tmp_path / "core.gds", boxes + [(80.0, 0.0, 24.0, 27.5)], labels)
    code, output = check(gds, write_netlist(tmp_path / "wells.spice", LINES.values()))
    assert code == 1 and "nBuLay at (80.000, 0.000) um to (104.000, 27.500) um holds no well label" in output


def test_l_shaped_nbulay_fails(tmp_path):
    # The L fills the 15.7 by 27.5 um box of the netlist, so only its area can tell.
    boxes, labels = well_boxes(SERIES, SHUNT)
    boxes[1] = (40.0, 0.0, 15.7, 10.0)
    boxes.append((40.0, 10.0, 5.0, 17.5))
    gds = write_gds(tmp_path / "core.gds", boxes, labels)
    code, output = check(gds, write_netlist(tmp_path / "wells.spice", LINES.values()))
    assert code == 1 and "W_TSH: nBuLay at (40.000, 0.000) um is not a rectangle" in output


# ==============================================================================
# Missing and garbled inputs
# ==============================================================================
def test_missing_gds_fails(tmp_path):
    code, output = check(tmp_path / "none.gds", write_netlist(tmp_path / "wells.spice", LINES.values()))
    assert code == 1 and "no such GDS" in output


def test_unreadable_gds_fails(tmp_path):
    gds = tmp_path / "core.gds"
    gds.write_text("HEADER 600\n")
    code, output = check(gds, write_netlist(tmp_path / "wells.spice", LINES.values()))
    assert code == 1 and "unreadable GDS" in output


def test_missing_cell_fails(tmp_path):
    code, output = check(pair(tmp_path), write_netlist(tmp_path / "wells.spice", LINES.values()),
                         "--cell", "leota_ls")
    assert code == 1 and "no cell leota_ls" in output


def test_missing_netlist_fails(tmp_path):
    code, output = check(pair(tmp_path), tmp_path / "none.spice")
    assert code == 1 and "no such netlist" in output


def test_netlist_without_the_subckt_fails(tmp_path):
    netlist = write_netlist(tmp_path / "wells.spice", LINES.values(), name="leota_pwells")
    code, output = check(pair(tmp_path), netlist)
    assert code == 1 and "no complete .subckt leota_wells" in output


def test_no_wells_fails(tmp_path):
    code, output = check(pair(tmp_path), write_netlist(tmp_path / "wells.spice", []))
    assert code == 1 and "holds no isolbox" in output


@pytest.mark.parametrize("line", [
    "XI_TSH   W_TSH  N_TSH  VSS  isolbox  w=15.7u",
    "XI_TSH   W_TSH  N_TSH  VSS  isolbox  l=27.5u",
    "XI_TSH   W_TSH  N_TSH  VSS  isolbox  w=15.7 um l=27.5u",
    "XI_TSH   W_TSH  N_TSH  VSS  isolbox  w=15,7u l=27.5u",
    "XI_TSH   W_TSH  N_TSH  VSS  isolbox  w={wide} l=27.5u",
    "XI_TSH   W_TSH  N_TSH  VSS  isolbox  w=15.7u l=27.5u mf=2",
    "XI_TSH   W_TSH  N_TSH  isolbox  w=15.7u l=27.5u",
    "RI_TSH   W_TSH  N_TSH  1k",
])
def test_garbled_netlist_line_fails(tmp_path, line):
    code, output = check(pair(tmp_path), write_netlist(tmp_path / "wells.spice", [LINES["W_TS"], line]))
    assert code == 1 and "wells.spice:4" in output, output


def test_committed_netlist_reads_as_the_device_table():
    drawn = wells.read_wells(ROOT / "spice" / "leota_wells.spice")
    table = {arms.well_net(row): (row["well_w"], row["well_l"]) for row in arms.read_table()}
    assert {net: size[:2] for net, size in drawn.items()} == table
