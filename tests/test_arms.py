# ------------------------------------------------------------------------------
# test_arms.py   Device table and the netlists typed from it
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "spice"))
import arms  # noqa: E402

ROWS = "M_TS tx series 20 0.45 4 24.0 27.5\nM_TSH tx shunt 10 0.45 2 15.7 17.5\n"


def devices(tmp_path, text=ROWS):
    table = tmp_path / "devices.tab"
    table.write_text("# comment\n" + text)
    return arms.read_table(table)


def test_committed_netlists_follow_the_table():
    assert arms.main(["--check"]) == 0


def test_junctions_of_end_and_inner_fingers():
    # 4 fingers of 2 um: diffusions E S E S E, ends of 0.34 um, shared 0.38 um split in two
    (area_d, perim_d), (area_s, perim_s) = arms.finger_junctions(2.0, 4, 0)
    assert area_d == pytest.approx(2.0 * 0.34) and perim_d == pytest.approx(2 * (0.34 + 2.0))
    assert area_s == pytest.approx(2.0 * 0.19) and perim_s == pytest.approx(0.38 + 2.0)
    (area_d, _), (area_s, perim_s) = arms.finger_junctions(2.0, 4, 3)
    assert area_d == pytest.approx(2.0 * 0.19) and area_s == pytest.approx(2.0 * 0.34)
    assert perim_s == pytest.approx(2 * (0.34 + 2.0))


def test_one_instance_per_finger_on_its_well(tmp_path):
    series = devices(tmp_path)[0]
    lines = arms.finger_lines(series, "TXI", "GS", "ANTI", "WS")
    assert len(lines) == 4
    assert [line.split()[1:5] for line in lines[:2]] == [["TXI", "GS", "ANTI", "WS"], ["ANTI", "GS", "TXI", "WS"]]
    assert all(" w=20u " in line and " ng=1 " in line for line in lines)


def test_arm_netlist_puts_each_device_on_its_own_well(tmp_path):
    text = arms.arm_netlist("tx", devices(tmp_path))
    bodies = {line.split()[0]: line.split()[4] for line in text.splitlines() if line.startswith("XM_")}
    assert bodies == {"XM_TS_0": "WS", "XM_TS_1": "WS", "XM_TS_2": "WS", "XM_TS_3": "WS",
                      "XM_TSH_0": "WSH", "XM_TSH_1": "WSH"}


def test_wells_take_the_drawn_size_and_the_margin_doubles_them(tmp_path):
    lines = arms.wells_netlist(devices(tmp_path)).splitlines()
    assert "XI_TS    W_TS   N_TS   VSS  isolbox  w=24u l=27.5u" in lines
    assert "XI_TSH   W_TSH  N_TSH  VSS  isolbox  w=15.7u l=17.5u" in lines
    margin = lines[lines.index(".subckt leota_wells_margin W_TS W_TSH N_TS N_TSH VSS"):]
    assert "XI_TSH   W_TSH  N_TSH  VSS  isolbox  w=15.7u l=17.5u mf=2" in margin


@pytest.mark.parametrize("text", [
    "",
    "M_TS tx series 20 0.45 4 24.0\n",
    "M_TS tx series 20 0.45 3 24.0 27.5\n",
    "M_TS tx series 20 0.45 4 0 27.5\n",
    "M_TS tx gate 20 0.45 4 24.0 27.5\n",
    "M_TS tx series wide 0.45 4 24.0 27.5\n",
    "TS tx series 20 0.45 4 24.0 27.5\n",
])
def test_garbled_tables_fail(tmp_path, text):
    table = tmp_path / "devices.tab"
    table.write_text(text)
    with pytest.raises(ValueError):
        arms.read_table(table)


def test_arm_without_its_shunt_fails(tmp_path):
    with pytest.raises(ValueError):
        arms.arm_netlist("tx", devices(tmp_path, ROWS.splitlines()[0] + "\n"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        arms.read_table(tmp_path / "none.tab")
