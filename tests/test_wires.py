# ------------------------------------------------------------------------------
# test_wires.py   Wiring capacitance typed out from the extraction
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("wires", ROOT / "layout/wires.py")
wires = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wires)

EXTRACTION = """\
.subckt leota_core TXP RXP ANTP DTS DTSH DRS DRSH VB VDDH VSS
Cw0 txi anti 2e-15
Cw1 ANTI TXI 3e-15
Cw2 g_ts VSS 4e-15
Cw3 net_7_n30 VSS 9e-15
Cw4 txi VSS 0.5e-15
XM_TS txi g_ts anti VSS sg13_hv_nmos w=1u l=0.45u
.ends
"""


def test_pairs_are_summed_in_both_orders():
    pairs, other = wires.capacitances(EXTRACTION)
    assert pairs[("txi", "anti")] == pytest.approx(5e-15)
    assert pairs[("g_ts", "VSS")] == pytest.approx(4e-15)
    assert other == pytest.approx(9e-15)


def test_small_pairs_are_left_out_and_counted():
    text = wires.netlist(*wires.capacitances(EXTRACTION))
    assert ".subckt leota_wires txi anti g_ts VSS" in text
    assert "cw0   txi   anti     5.0f" in text
    assert "(0.5 fF in all)" in text and "(9.0 fF)" in text


def test_committed_wires_follow_the_extraction():
    if not wires.EXTRACTED.is_file():
        pytest.fail(f"{wires.EXTRACTED} is missing: run make layout first")
    assert wires.main(["--check"]) == 0


@pytest.mark.parametrize("line", ["Cw9 txi anti", "Cw9 txi anti two"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(wires.WiresError):
        wires.capacitances(EXTRACTION.replace(".ends", line + "\n.ends"))


def test_no_core_nets_fails():
    with pytest.raises(wires.WiresError):
        wires.capacitances("Cw0 net_1 net_2 1e-15\n")
