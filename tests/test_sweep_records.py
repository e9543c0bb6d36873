# ------------------------------------------------------------------------------
# test_sweep_records.py   Sweep records and switching envelopes
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sweeps"))

import envelope  # noqa: E402
import sweep  # noqa: E402
from measure import switching  # noqa: E402


# ==============================================================================
# Run folders and tables
# ==============================================================================
def folders(tmp_path, tables):
    for name, text in tables.items():
        (tmp_path / name).mkdir()
        if text is not None:
            (tmp_path / name / "wide.csv").write_text(text)
    return sorted(path for path in tmp_path.iterdir())


def test_gather_names_each_point(tmp_path):
    found = folders(tmp_path, {"ss_hot": "a,b\n3,4\n", "tt": "a,b\n1,2\n"})
    columns, rows, missing = sweep.gather(found, "wide.csv")
    assert columns == ["point", "a", "b"]
    assert rows == [["ss_hot", "3", "4"], ["tt", "1", "2"]] and missing == []


def test_gather_lists_missing_table(tmp_path):
    found = folders(tmp_path, {"ss_hot": None, "tt": "a,b\n1,2\n"})
    assert sweep.gather(found, "wide.csv")[2] == ["ss_hot"]


@pytest.mark.parametrize("tables", [{"tt": "a,b\n1,2\n", "ss_hot": "a,c\n1,2\n"}, {"tt": "a,b\n1,2,3\n"}, {"tt": ""}],
                         ids=["columns differ", "short row", "empty"])
def test_gather_garbled_fails(tmp_path, tables):
    with pytest.raises(sweep.RecordError):
        sweep.gather(folders(tmp_path, tables), "wide.csv")


def test_run_folder_from_output(tmp_path):
    (tmp_path / "spec" / "sparam_wide" / "tt").mkdir(parents=True)
    output = f"sparam_wide tt: il=1.4\nNot a sign-off. Configured netlists; runs in {tmp_path / 'spec'}\n"
    assert [path.name for path in sweep.run_folders(output, "sparam_wide")] == ["tt"]
    with pytest.raises(sweep.RecordError):
        sweep.run_folders("Traceback (most recent call last):\n", "sparam_wide")


def test_bench_of_command():
    assert sweep.bench_of(["signoff", "sim", "sweeps/leota_sweeps.toml", "compression", "--corner", "tt"]) == "compression"
    with pytest.raises(sweep.RecordError):
        sweep.bench_of(["signoff", "run", "signoff/leota.toml"])


def test_failed_record_says_so():
    lines = sweep.header_lines("x.csv", "gen", "signoff sim a b", 1, "ok\nError: timestep too small\n", 60.0, 30.0, [])
    assert any("FAILED, exit status 1" in line for line in lines)
    assert lines[-1] == "# failure: Error: timestep too small"


# ==============================================================================
# Envelope
# ==============================================================================
def test_state_at_takes_segment_of_time():
    parts = [switching.Segment(0.0, 10e-9, "isolate"), switching.Segment(10e-9, 20e-9, "tx")]
    assert envelope.state_at(parts, 5e-9) == "isolate"
    assert envelope.state_at(parts, 15e-9) == "tx"
    assert envelope.state_at(parts, 20e-9) == "tx"


def test_netlists_from_signoff_line():
    extracted = "Not a sign-off. Schematic of sg13g2_buf_1; runs in build/x/spec\n"
    schematic = "Not a sign-off. Schematic of sg13g2_buf_1, leota_ls; runs in build/x/spec\n"
    assert sweep.netlists(extracted).startswith("leota_core and both leota_ls extracted")
    assert sweep.netlists(schematic).startswith("schematic of leota_ls")
    assert sweep.netlists("Traceback\n") == "not named by signoff sim"


# ==============================================================================
# Plots
# ==============================================================================
def test_plots_refuse_failed_record(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
    import plots
    good = tmp_path / "good.csv"
    good.write_text("# status: every run passed\npoint,a\ntt,1.5\n")
    assert plots.numbers(plots.read_record(good), "a") == [1.5]
    failed = tmp_path / "failed.csv"
    failed.write_text("# status: FAILED, exit status 1\npoint,a\ntt,1.5\n")
    with pytest.raises(plots.RecordError):
        plots.read_record(failed)
    with pytest.raises(plots.RecordError):
        plots.numbers(plots.read_record(good), "b")
