# ------------------------------------------------------------------------------
# test_merge_rings.py   Merging extracted fingers into rings
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/merge_rings"

spec = importlib.util.spec_from_file_location("merge_rings", ROOT / "layout/merge_rings.py")
merge_rings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_rings)


def run(text=None, table=None):
    text = text if text is not None else (CASES / "extracted.spice").read_text()
    devices = merge_rings.read_table(table or CASES / "devices.tab")
    schematic = merge_rings.schematic_devices(CASES / "core.spice")
    return merge_rings.merge(text, devices, schematic)


def params(line):
    return dict(token.split("=") for token in line.split() if "=" in token)


# ==============================================================================
# Known answer
# ==============================================================================
def test_merged_instances():
    lines = run().splitlines()
    devices = [line for line in lines if "sg13_hv_nmos" in line]
    assert len(devices) == 2
    series, shunt = devices

    assert series.split()[:6] == ["XM_A", "tx", "g", "ant", "VSS", "sg13_hv_nmos"]
    assert params(series) == {"ad": "10p", "pd": "17u", "as": "11p", "ps": "18u",
                              "w": "8u", "l": "0.45u", "ng": "4", "pre_layout": "0"}

    # X5 is extracted with drain and source swapped
    assert shunt.split()[:6] == ["XM_B", "xarm_mid", "gsh", "tx", "VSS", "sg13_hv_nmos"]
    assert params(shunt) == {"ad": "0.625p", "pd": "1.5u", "as": "1p", "ps": "3.5u",
                             "w": "4u", "l": "0.45u", "ng": "2", "pre_layout": "0"}


def test_other_lines_pass_through():
    lines = run().splitlines()
    core = lines.index(".subckt leota_core TX ANT G GSH VSS")
    assert lines[0] == "* leota_core, extracted by Magic"
    assert lines[core + 2:] == ["C0 tx VSS 1.5e-15", "X6 xarm_mid VSS VSS rhigh l=3u w=1u b=0",
                                "Rfloat0 net_1 0 1e15", ".ends"]


def test_devices_keep_their_schematic_path():
    # XM_A and XM_B sit in instance xarm of the schematic, so the merged
    # devices go into an instance of that name, ahead of the others.
    lines = run().splitlines()
    core = lines.index(".subckt leota_core TX ANT G GSH VSS")
    assert lines[1] == ".subckt leota_core_xarm tx g ant VSS xarm_mid gsh"
    assert [line.split()[0] for line in lines[2:4]] == ["XM_A", "XM_B"]
    assert lines[4] == ".ends leota_core_xarm"
    assert lines[core + 1] == "Xarm tx g ant VSS xarm_mid gsh leota_core_xarm"


# ==============================================================================
# Inputs that must fail
# ==============================================================================
@pytest.mark.parametrize("old, new", [
    ("ad=5p pd=6u", "ad=5p pd=six"),
    ("X2 tx g ant VSS", "X2 tx g ant"),
    ("C0 tx VSS 1.5e-15", "C0 tx VSS"),
    (".ends", ".ends\n.param x=1"),
])
def test_garbled_line_fails(old, new):
    text = (CASES / "extracted.spice").read_text()
    with pytest.raises(merge_rings.MergeError):
        run(text.replace(old, new, 1))


def test_missing_finger_fails():
    text = (CASES / "extracted.spice").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("X2 "))
    with pytest.raises(merge_rings.MergeError, match="M_A: 3 fingers extracted, expected 4"):
        run(text)


@pytest.mark.parametrize("old, new, message", [
    ("M_A       tx   series  2         0.45    2        2", "M_A       tx   series  2         0.45    2        3",
     "expected 6"),
    ("M_B       tx   shunt   2", "M_B       tx   shunt   1", "finger of 2 um"),
    ("M_B       tx   shunt   2         0.45", "M_B       tx   shunt   2         0.5", "length"),
    ("2        1     1", "2        1     2", "rings"),
    ("M_B ", "M_C ", "instances named xm_c"),
])
def test_table_mismatch_fails(tmp_path, old, new, message):
    table = tmp_path / "devices.tab"
    table.write_text((CASES / "devices.tab").read_text().replace(old, new, 1))
    with pytest.raises(merge_rings.MergeError, match=message):
        run(table=table)


def test_unplaced_finger_fails():
    text = (CASES / "extracted.spice").read_text().replace("X2 tx g ant", "X2 tx gsh ant")
    with pytest.raises(merge_rings.MergeError, match="no device"):
        run(text)


def test_command_writes_and_fails(tmp_path):
    out = tmp_path / "rings.spice"
    common = ["--table", str(CASES / "devices.tab"), "--schematic", str(CASES / "core.spice"), "--out", str(out)]
    assert merge_rings.main(["--extracted", str(CASES / "extracted.spice"), *common]) == 0
    assert "XM_B xarm_mid" in out.read_text()
    assert merge_rings.main(["--extracted", str(tmp_path / "none.spice"), *common]) == 1
