# ------------------------------------------------------------------------------
# test_arms.py   Instance table and the arm netlists typed from it
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "spice"))
import arms  # noqa: E402

ROW = "M_TS tx series 0.6 0.45 42 20 1\n"


def test_committed_netlists_follow_the_table():
    assert arms.main(["--check"]) == 0


def test_junctions_of_a_known_ring():
    # 4 fingers of 2 um in 3 rows: diffusions E S E S E, ends of 0.34 um
    (even_area, even_perim), (odd_area, odd_perim) = arms.junctions(2.0, 4, 3)
    assert even_area == pytest.approx(2.0 * (0.68 + 0.38) * 3)
    assert odd_area == pytest.approx(2.0 * 2 * 0.38 * 3)
    assert even_perim == pytest.approx(2 * (0.68 + 0.38 + 3 * 2.0) * 3)
    assert odd_perim == pytest.approx(2 * (2 * 0.38 + 2 * 2.0) * 3)


def test_one_instance_per_ring_with_its_fingers(tmp_path):
    table = tmp_path / "devices.tab"
    table.write_text("# comment\n" + ROW)
    device = arms.read_table(table)[0]
    lines = [line for line in arms.ring_lines(device, "TXI", "GS", "ANTI", margin=False)]
    assert len(lines) == 1
    assert "ng=840 " in lines[0] and "w=504u " in lines[0]
    assert lines[0].split()[1:4] == ["TXI", "GS", "ANTI"]


def test_margin_splits_each_ring_in_three(tmp_path):
    table = tmp_path / "devices.tab"
    table.write_text(ROW.replace(" 1\n", " 2\n"))
    device = arms.read_table(table)[0]
    lines = arms.ring_lines(device, "TXI", "GS", "ANTI", margin=True)
    assert len(lines) == 6
    assert sum(int(line.split("ng=")[1].split()[0]) for line in lines) == 2 * 840


@pytest.mark.parametrize("text", [
    "",
    "M_TS tx series 0.6 0.45 42 20\n",
    "M_TS tx series 0.6 0.45 41 20 1\n",
    "M_TS tx series 0.6 0.45 42 0 1\n",
    "M_TS tx gate 0.6 0.45 42 20 1\n",
    "M_TS tx series wide 0.45 42 20 1\n",
])
def test_garbled_tables_fail(tmp_path, text):
    table = tmp_path / "devices.tab"
    table.write_text(text)
    with pytest.raises(ValueError):
        arms.read_table(table)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        arms.read_table(tmp_path / "none.tab")
