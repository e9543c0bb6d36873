# ------------------------------------------------------------------------------
# test_model.py   Model fit from block runs
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from measure import model, wrdata
from measure.model import OMEGA, RESISTANCE
from measure.wrdata import MeasureError

# ==============================================================================
# Known networks
# ==============================================================================
# A core with every branch of the model's topology, values near the drawn core's
CORE = {
    "plate_tx": 1e-6 + 1j * OMEGA * 29e-15,
    "block_tx": 1 / (0.055 + 1 / (1j * OMEGA * 4.0e-12)),
    "node_tx": 5e-4 + 1j * OMEGA * 228e-15,
    "series_tx": 1 / 6.8 + 1j * OMEGA * 121e-15,
    "node_ant": 6e-4 + 1j * OMEGA * 230e-15,
    "block_ant": 1 / (0.06 + 1 / (1j * OMEGA * 3.9e-12)),
    "plate_ant": 2e-6 + 1j * OMEGA * 31e-15,
    "series_rx": 1e-5 + 1j * OMEGA * 55e-15,
    "node_rx": 1 / (12.4 + 1 / (1j * OMEGA * 4.1e-12)),
    "block_rx": 1 / (0.05 + 1 / (1j * OMEGA * 4.1e-12)),
    "plate_rx": 1j * OMEGA * 28e-15,
}
NODES = ("txp", "txi", "anti", "antp", "rxi", "rxp")


def solve(branches, driven):
    """Node voltages of the core with each port behind 50 ohm and one source of 1 V."""
    index = {node: number for number, node in enumerate(NODES)}
    matrix = np.zeros((len(NODES), len(NODES)), dtype=complex)
    for name, first, second in model.BRANCHES:
        admittance = branches[name]
        matrix[index[first], index[first]] += admittance
        if second:
            matrix[index[second], index[second]] += admittance
            matrix[index[first], index[second]] -= admittance
            matrix[index[second], index[first]] -= admittance
    currents = np.zeros(len(NODES), dtype=complex)
    for port, node in model.SOURCES.items():
        matrix[index[node], index[node]] += 1 / RESISTANCE
        if port == driven:
            currents[index[node]] = 1 / RESISTANCE
    return dict(zip(NODES, np.linalg.solve(matrix, currents)))


def core_table(table_file, branches, driven, name="core.txt"):
    voltages = solve(branches, driven)
    columns = {"frequency": [model.FREQUENCY]}
    columns |= {f"v({port})": [1.0 + 0j if port == driven else 0j] for port in model.SOURCES}
    columns |= {probe: [voltages[node]] for node, probe in model.PROBES.items()}
    return wrdata.read(table_file(name, columns))


def excitations(table_file, branches):
    return [model.excitation(core_table(table_file, branches, port, f"core_{port}.txt"), port)
            for port in model.SOURCES]


# ==============================================================================
# Lumped fit
# ==============================================================================
def test_branches_are_recovered(table_file):
    fitted, residual = model.fit_branches(excitations(table_file, CORE))
    assert residual < 1e-6
    for name, admittance in CORE.items():
        assert fitted[name] == pytest.approx(admittance, rel=1e-5), name


def test_doubled_on_resistance_is_seen(table_file):
    changed = CORE | {"series_tx": 1 / 13.6 + 1j * OMEGA * 121e-15}
    fitted, _ = model.fit_branches(excitations(table_file, changed))
    assert 1 / fitted["series_tx"].real == pytest.approx(13.6, rel=1e-4)


def test_a_missing_branch_leaves_a_residual(table_file):
    coupled = dict(CORE)
    branches = model.BRANCHES + (("coupling", "txi", "rxi"),)
    coupled["coupling"] = 0.01
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(model, "BRANCHES", branches)
        tables = excitations(table_file, coupled)
    _, residual = model.fit_branches(tables)
    assert residual > 1e-3


def test_one_excitation_cannot_fit(table_file):
    with pytest.raises(MeasureError):
        model.fit_branches(excitations(table_file, CORE)[:1])


def test_series_rc_known_answer():
    resistance, capacitance = model.series_rc(1 / (7.0 + 1 / (1j * OMEGA * 4e-12)))
    assert resistance == pytest.approx(7.0, rel=1e-9)
    assert capacitance == pytest.approx(4e-12, rel=1e-9)


def test_series_rc_refuses_an_inductor():
    with pytest.raises(MeasureError):
        model.series_rc(1 / (7.0 + 1j * OMEGA * 1e-9))


def test_port_drive_must_match(table_file):
    table = core_table(table_file, CORE, "st")
    with pytest.raises(MeasureError):
        model.excitation(table, "sa")


def test_missing_probe_fails(table_file):
    table = core_table(table_file, CORE, "st")
    del table["v(xdut.anti)"]
    with pytest.raises(MeasureError):
        model.excitation(table, "st")


# ==============================================================================
# Threshold and spiral
# ==============================================================================
def test_threshold_known_answer():
    bias, threshold, high = 1.4, 0.85, 3.3
    full = high - bias - threshold
    on, off = 1 / 6.8 + 1j * 1e-3, 1j * 1e-3
    low = off + (on - off).real * (full - 0.3) / full
    assert model.threshold(on, off, low, high, high - 0.3, bias) == pytest.approx(threshold, abs=1e-9)


def test_threshold_needs_a_smaller_share():
    with pytest.raises(MeasureError):
        model.threshold(1 / 6.8, 0, 1 / 3.4, 3.3, 3.0, 1.4)


def test_spiral_known_answer(table_file):
    series = 1 / (2.0 + 1j * OMEGA * 1.2e-9)
    outer, inner = 1e-4 + 1j * OMEGA * 6e-15, 2e-4 + 1j * OMEGA * 9e-15
    matrix = np.array([[series + outer, -series], [-series, series + inner]]) + np.eye(2) / RESISTANCE
    tables = []
    for driven in ("si", "so"):
        drive = np.array([1.0, 0.0]) if driven == "si" else np.array([0.0, 1.0])
        ends = np.linalg.solve(matrix, drive / RESISTANCE)
        columns = {"frequency": [model.FREQUENCY], "v(si)": [drive[0] + 0j], "v(so)": [drive[1] + 0j],
                   "v(ia)": [ends[0]], "v(ib)": [ends[1]]}
        tables.append((driven, wrdata.read(table_file(f"spiral_{driven}.txt", columns))))
    values = model.spiral_elements(tables)
    assert values["R_SPIRAL"] == pytest.approx(2.0, rel=1e-6)
    assert values["L_SPIRAL"] == pytest.approx(1.2e-9, rel=1e-6)
    assert values["C_SPIRAL_OUTER"] == pytest.approx(6e-15, rel=1e-6)
    assert values["C_SPIRAL_INNER"] == pytest.approx(9e-15, rel=1e-6)
    assert values["G_SPIRAL_INNER"] == pytest.approx(2e-4, rel=1e-6)


# ==============================================================================
# Compression
# ==============================================================================
def rapp_points(gain=0.85, saturation=2.5, smoothness=2.6):
    incident = np.geomspace(0.05, 12.0, 150)
    return incident, model.rapp(incident, gain, saturation, smoothness)


def test_rapp_is_recovered():
    gain, saturation, smoothness, rms = model.fit_rapp(*rapp_points())
    assert gain == pytest.approx(0.85, rel=1e-4)
    assert saturation == pytest.approx(2.5, rel=1e-3)
    assert smoothness == pytest.approx(2.6, rel=1e-3)
    assert rms < 1e-4


def test_rapp_saturation_doubled_is_seen():
    _, saturation, _, _ = model.fit_rapp(*rapp_points(saturation=5.0))
    assert saturation == pytest.approx(5.0, rel=1e-3)


def test_rapp_p1db_known_answer():
    gain, saturation, smoothness = 0.85, 2.5, 2.6
    p1db = model.rapp_p1db(gain, saturation, smoothness)
    amplitude = np.sqrt(2 * RESISTANCE * 1e-3 * 10 ** (p1db / 10))
    compression = 20 * np.log10(gain * amplitude / model.rapp(amplitude, gain, saturation, smoothness))
    assert compression == pytest.approx(1.0, abs=1e-9)


def test_rapp_p1db_from_a_ramp_that_stops_short_of_it():
    # The ramp ends where the curve is compressed by about 0.4 dB, as at ff_cold.
    gain, saturation, smoothness = 0.85, 2.5, 2.6
    incident, outgoing = rapp_points(gain, saturation, smoothness)
    kept = 20 * np.log10(gain * incident / outgoing) <= 0.4
    assert 0.3 < 20 * np.log10(gain * incident[kept][-1] / outgoing[kept][-1]) <= 0.4
    fitted = model.fit_rapp(incident[kept], outgoing[kept])[:3]
    assert model.rapp_p1db(*fitted) == pytest.approx(model.rapp_p1db(gain, saturation, smoothness), abs=0.05)


def test_rapp_needs_compression():
    incident, outgoing = rapp_points()
    with pytest.raises(MeasureError):
        model.fit_rapp(incident[:40], outgoing[:40])


def test_rapp_refuses_garbled_points():
    incident, outgoing = rapp_points()
    outgoing[10] = -outgoing[10]
    with pytest.raises(MeasureError):
        model.fit_rapp(incident, outgoing)


def test_ramp_points_known_answer(table_file):
    time = np.arange(0, 20e-9, 2e-12)
    envelope = 0.2 * np.exp(time / 10e-9)
    columns = {"time": time, "src": 2 * envelope * np.sin(OMEGA * time),
               "ant": 0.5 * envelope * np.sin(OMEGA * time - 1.0)}
    incident, outgoing = model.ramp_points(wrdata.read(table_file("ramp.txt", columns)))
    assert np.allclose(outgoing / incident, 0.5, rtol=5e-3)
    first_centre = model.RAMP_START + model.RAMP_WINDOW_CYCLES / 2 / model.FREQUENCY
    assert incident[0] == pytest.approx(0.2 * np.exp(first_centre / 10e-9), rel=5e-3)


# ==============================================================================
# Gate edges
# ==============================================================================
VDD, VDDL = 3.3, 1.2


def gate_table(table_file, series_tau=(3.0e-9, 2.0e-9), shunt_tau=(3.5e-9, 1.5e-9)):
    """Enable high at 5 ns and low at 45 ns; drivers after known delays, gates exponential from them."""
    time = np.arange(0, 85e-9, 10e-12)

    def step(at, rising):
        return VDD * ((time >= at) if rising else (time < at))

    def settle(at, rising, tau, before):
        after = np.where(time >= at, np.exp(-np.clip(time - at, 0, None) / tau), 1.0)
        return VDD * (1 - after) if rising else VDD * after if before else 0 * time

    ser_on, ser_off, shu_off, shu_on = 6.0e-9, 50.0e-9, 12.0e-9, 47.0e-9
    g_ts = np.where(time < 45e-9, settle(ser_on, True, series_tau[0], False),
                    VDD * (1 - np.exp(-(45e-9 - ser_on) / series_tau[0]))
                    * np.exp(-np.clip(time - ser_off, 0, None) / series_tau[1]))
    g_tsh = np.where(time < 45e-9, settle(shu_off, False, shunt_tau[1], True),
                     VDD * (1 - np.exp(-np.clip(time - shu_on, 0, None) / shunt_tau[0])))
    columns = {
        "time": time,
        "en_tx": VDDL * ((time >= 5e-9) & (time < 45e-9)),
        "dts": step(ser_on, True) * (time < ser_off),
        "dtsh": np.where(time < 45e-9, step(shu_off, False), step(shu_on, True)),
        "g_ts": g_ts,
        "g_tsh": g_tsh,
        "vb": np.full_like(time, 1.4),
    }
    return wrdata.read(table_file("gate.txt", columns))


def test_gate_timing_known_answer(table_file):
    values, extras = model.gate_timing(gate_table(table_file), VDD, VDDL)
    assert values["TAU_SERIES_RISE"] == pytest.approx(3.0, rel=0.01)
    assert values["TAU_SERIES_FALL"] == pytest.approx(2.0, rel=0.01)
    assert values["TAU_SHUNT_RISE"] == pytest.approx(3.5, rel=0.01)
    assert values["TAU_SHUNT_FALL"] == pytest.approx(1.5, rel=0.01)
    assert values["DELAY_SERIES_RISE"] == pytest.approx(1.0, abs=0.03)
    assert values["DELAY_SERIES_FALL"] == pytest.approx(5.0, abs=0.03)
    assert values["DELAY_SHUNT_FALL"] == pytest.approx(7.0, abs=0.03)
    assert values["DELAY_SHUNT_RISE"] == pytest.approx(2.0, abs=0.03)
    assert extras["ls_series_fall_ns"] == pytest.approx(5.0, abs=0.02)


@pytest.mark.parametrize("rise, fall", [(3.0e-9, 2.0e-9), (2.0e-9, 3.0e-9)])
def test_gate_tau_is_the_slower_edge(table_file, rise, fall):
    values, _ = model.gate_timing(gate_table(table_file, series_tau=(rise, fall)), VDD, VDDL)
    assert model.gate_tau(values) == pytest.approx(3.0, rel=0.01)


def test_gate_that_never_rises_fails(table_file):
    data = gate_table(table_file)
    data["g_ts"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        model.gate_timing(data, VDD, VDDL)


def test_swapped_gate_fails(table_file):
    data = gate_table(table_file)
    data["g_ts"], data["g_tsh"] = data["g_tsh"], data["g_ts"]
    with pytest.raises(MeasureError):
        model.gate_timing(data, VDD, VDDL)


# ==============================================================================
# Reading the model and the top-level run
# ==============================================================================
def test_figures_are_read():
    found = model.read_figures("loss_tx_ant_db = 1.4137\nnoise\nbbm_ns = 7.3\n", ("loss_tx_ant_db", "bbm_ns"))
    assert found == {"loss_tx_ant_db": 1.4137, "bbm_ns": 7.3}


def test_missing_figure_fails():
    with pytest.raises(MeasureError):
        model.read_figures("loss_tx_ant_db = 1.4\n", ("loss_tx_ant_db", "bbm_ns"))


def test_garbled_figure_fails():
    with pytest.raises(MeasureError):
        model.read_figures("bbm_ns = 7.3ns\n", ("bbm_ns",))


def test_nan_figure_fails():
    with pytest.raises(MeasureError):
        model.read_figures("bbm_ns = nan\n", ("bbm_ns",))


def test_transistor_loss_known_answer(table_file):
    columns = {"frequency": [5.7e9, 5.8e9, 5.9e9], "s_2_1": np.array([0.5, 0.85j, 0.5]),
               "s_3_1": np.array([0.1, 0.02, 0.1]), "s_2_2": np.array([0.1, 0.1, 0.1])}
    figures = model.transistor_loss(wrdata.read(table_file("top.txt", columns)))
    assert figures["il"] == pytest.approx(-20 * np.log10(0.85), rel=1e-9)
    assert figures["iso"] == pytest.approx(-20 * np.log10(0.02), rel=1e-9)


def test_transistor_loss_needs_5g8(table_file):
    columns = {"frequency": [5.7e9, 5.9e9], "s_2_1": np.array([0.8, 0.8]) + 0j,
               "s_3_1": np.array([0.1, 0.1]) + 0j, "s_2_2": np.array([0.1, 0.1]) + 0j}
    with pytest.raises(MeasureError):
        model.transistor_loss(wrdata.read(table_file("top.txt", columns)))


def test_parameter_file_needs_every_value(tmp_path):
    values = {name: 1.0 for _, names in model.PARAMETER_GROUPS for name in names}
    path = model.parameter_file(tmp_path / "params.svh", values, "a test")
    assert path.read_text().count("parameter real") == len(values)
    del values["R_ON_TX"]
    with pytest.raises(MeasureError):
        model.parameter_file(tmp_path / "short.svh", values, "a test")


TOP = """xcore  txp rxp antp dts dtsh drs drsh VB VDDH VSS  leota_core
cpad_tx   TX   VSS  30f
cpad_rx   RX   VSS  30f
cpad_ant  ANT  VSS  30f
cw_txp    txp   VSS  15f
cw_rxp    rxp   VSS  15f
cw_antp   antp  VSS  15f
cw_dts    dts   VSS  10f
"""


def test_top_loads_known_answer():
    assert model.top_loads(TOP) == {"C_PAD": pytest.approx(30e-15), "C_WIRE": pytest.approx(15e-15)}


def test_top_loads_must_agree():
    with pytest.raises(MeasureError):
        model.top_loads(TOP.replace("cw_rxp    rxp   VSS  15f", "cw_rxp    rxp   VSS  1.5p"))


def test_top_loads_missing_pad_fails():
    with pytest.raises(MeasureError):
        model.top_loads(TOP.replace("cpad_ant", "* cpad_ant"))


def test_top_loads_read_the_real_netlist():
    values = model.top_loads(model.TOP_NETLIST.read_text())
    assert values["C_PAD"] == pytest.approx(30e-15)
