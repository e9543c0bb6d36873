# ------------------------------------------------------------------------------
# test_spicerun.py   Deck composition and ngspice runs
# ------------------------------------------------------------------------------
import pytest

from measure import spicerun
from measure.wrdata import MeasureError


def test_compose_sets_values_and_paths(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    cells = tmp_path / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    cells.parent.mkdir(parents=True)
    cells.write_text("")
    template = tmp_path / "bench.sp"
    template.write_text("title\n.include enables.inc\n.param p_in=0\n.ic v(vb)={vb0}\n+ v(x)={vb0}\n.tran 1p 1n\n"
                        ".control\nrun\n.endc\n.end\n")
    text = spicerun.compose(template, {"p_in": 12.5}, "/h.spice", "/n.spice", keep_ic=False)
    lines = text.splitlines()
    assert lines[:3] == ["title", '.include "/h.spice"', '.include "/n.spice"']
    assert f'.include "{tmp_path / "enables.inc"}"' in lines
    assert lines.index(".param p_in=12.5") == lines.index(".control") - 1
    assert not any(line.startswith((".ic", "+")) for line in lines)
    kept = spicerun.compose(template, {}, "/h.spice", "/n.spice").splitlines()
    assert ".ic v(vb)={vb0}" in kept and "+ v(x)={vb0}" in kept


def test_compose_without_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    template = tmp_path / "bench.sp"
    template.write_text("title\n.end\n")
    with pytest.raises(MeasureError):
        spicerun.compose(template, {}, "/h.spice", "/n.spice")


def test_corner_files_need_both(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasureError):
        spicerun.corner_files()
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    assert spicerun.corner_files() == ("/h.spice", "/n.spice")


def fake_ngspice(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")


GOOD_LOG = "echo 'No. of Data Rows : 3'\n"


def test_simulate_reads_table(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, GOOD_LOG + "printf 'time vb\\n0 1.3\\n1e-12 1.3\\n' > point.txt\n")
    table = spicerun.simulate(tmp_path / "run", "deck\n", "point.txt")
    assert list(table["vb"]) == [1.3, 1.3]


@pytest.mark.parametrize("script", [
    GOOD_LOG + "exit 1\n",
    GOOD_LOG,
    GOOD_LOG + "printf 'time vb\\n0 1.3 7\\n' > point.txt\n",
    GOOD_LOG + "printf 'time vb\\n0 nan\\n1 1.3\\n' > point.txt\n",
    "printf 'time vb\\n0 1.3\\n1 1.3\\n' > point.txt\n",
    "echo 'Error: unknown subckt: xbuf_tx'\n" + GOOD_LOG + "printf 'time vb\\n0 1.3\\n1 1.3\\n' > point.txt\n",
    "echo 'doAnalyses: TRAN:  Timestep too small'\n" + GOOD_LOG + "printf 'time vb\\n0 1.3\\n1 1.3\\n' > point.txt\n",
], ids=["status", "no table", "garbled", "not finite", "no transient", "error line", "timestep"])
def test_simulate_bad_output_fails(tmp_path, monkeypatch, script):
    fake_ngspice(tmp_path, monkeypatch, script)
    with pytest.raises(MeasureError):
        spicerun.simulate(tmp_path / "run", "deck\n", "point.txt")


def test_halve_step_takes_the_tran_line_only():
    deck = ".param tstop=40n\n.tran 5p {tstop} 0 12.5p\n.end\n"
    assert spicerun.halve_step(deck) == ".param tstop=40n\n.tran 5p {tstop} 0 6.25p\n.end\n"
    assert spicerun.halve_step(".tran 5p 40n\n") == ".tran 5p 40n\n"
