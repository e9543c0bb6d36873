# ------------------------------------------------------------------------------
# model.py   Fit, run and check of the timed real-number model
# ------------------------------------------------------------------------------
"""Block runs of the extracted core and level shifter give the model's
elements at the corner. The model then composes its own TX to ANT loss in
Icarus, which is compared with a whole-switch S-parameter run."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import spicerun, tones, wrdata
from .bbm import crossing
from .spicerun import compose, simulate, stop_running
from .wrdata import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CORE_DECK = ROOT / "benches" / "model_core.sp"
RAMP_DECK = ROOT / "benches" / "model_ramp.sp"
GATE_DECK = ROOT / "benches" / "model_gate.sp"
TOP_DECK = ROOT / "benches" / "model_top.sp"
SEQUENCER = ROOT / "rtl" / "leota_seq.sv"
MODEL = ROOT / "model" / "leota_model.sv"
TESTBENCH = ROOT / "benches" / "model_tb.sv"

FREQUENCY = 5.8e9
OMEGA = 2 * np.pi * FREQUENCY
RESISTANCE = 50.0
PROCESSES = 2

# Core fit
STATES = ("iso", "tx", "txlow", "rx")
SOURCES = {"st": "txp", "sa": "antp", "sr": "rxp"}
PROBES = {"txp": "v(txp)", "antp": "v(antp)", "rxp": "v(rxp)",
          "txi": "v(xdut.txi)", "anti": "v(xdut.anti)", "rxi": "v(xdut.rxi)"}
BRANCHES = (
    ("plate_tx", "txp", None),
    ("block_tx", "txp", "txi"),
    ("node_tx", "txi", None),
    ("series_tx", "txi", "anti"),
    ("node_ant", "anti", None),
    ("block_ant", "anti", "antp"),
    ("plate_ant", "antp", None),
    ("series_rx", "anti", "rxi"),
    ("node_rx", "rxi", None),
    ("block_rx", "rxi", "rxp"),
    ("plate_rx", "rxp", None),
)
GATE_STEP_V = 0.3
LARGEST_RESIDUAL = 1e-3

# Pads and outer-plate wiring, read from the top netlist
TOP_NETLIST = ROOT / "spice" / "leota.spice"
TOP_LOADS = {"C_PAD": ("cpad_tx", "cpad_ant", "cpad_rx"), "C_WIRE": ("cw_txp", "cw_antp", "cw_rxp")}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9}

# Ramp fit
RAMP_START = 2e-9
RAMP_WINDOW_CYCLES = 2
LEAST_COMPRESSION_DB = 0.3

# Gate fit
EDGE_LOW = 0.1
EDGE_HIGH = 0.9


# ==============================================================================
# Lumped fit of the core
# ==============================================================================
def excitation(table, driven, source="table"):
    """Node voltages and the currents injected at the ports, with one port driven."""
    voltages = {node: complex(wrdata.column(table, name, source)[0]) for node, name in PROBES.items()}
    injected = {}
    for port, node in SOURCES.items():
        drive = complex(wrdata.column(table, f"v({port})", source)[0])
        if (port == driven) != (abs(drive) > 0.5):
            raise MeasureError(f"{source}: port {port} is {'not ' if port == driven else ''}driven")
        injected[node] = (drive - voltages[node]) / RESISTANCE
    return voltages, injected


def fit_branches(excitations, branches=BRANCHES):
    """Branch admittances by Kirchhoff's current law at every node, least squares over the excitations.

    Returns the admittances by name and the residual relative to the injected currents."""
    nodes = sorted({node for _, *ends in branches for node in ends if node})
    rows, currents = [], []
    for voltages, injected in excitations:
        for node in nodes:
            row = np.zeros(len(branches), dtype=complex)
            for index, (_, first, second) in enumerate(branches):
                far = voltages[second] if second else 0.0
                if node == first:
                    row[index] = voltages[first] - far
                elif node == second:
                    row[index] = voltages[second] - voltages[first]
            rows.append(row)
            currents.append(injected.get(node, 0.0))
    matrix, currents = np.array(rows), np.array(currents)
    if np.linalg.matrix_rank(matrix) < len(branches):
        raise MeasureError("the excitations do not determine every branch")
    solution, *_ = np.linalg.lstsq(matrix, currents, rcond=None)
    residual = np.linalg.norm(matrix @ solution - currents) / np.linalg.norm(currents)
    return {name: complex(value) for (name, *_), value in zip(branches, solution)}, float(residual)


def shunt(admittance):
    """Conductance and capacitance of a shunt admittance."""
    return admittance.real, admittance.imag / OMEGA


def series_rc(admittance):
    """Resistance and capacitance of a series RC with the given admittance."""
    impedance = 1 / admittance
    if impedance.imag >= 0:
        raise MeasureError(f"an admittance of {admittance:.4g} S is not capacitive")
    return impedance.real, -1 / (OMEGA * impedance.imag)


def threshold(on, off, low, gate_high, gate_low, bias):
    """Threshold above the RF node bias, from the channel conductance at two gate levels.

    The conductance is taken as proportional to the overdrive, so the share
    left at the lower gate fixes where it would reach zero."""
    share = (low - off).real / (on - off).real
    if not 0 < share < 1:
        raise MeasureError(f"the conductance at {gate_low:.2f} V is {share:.3f} of the full one")
    return (gate_low - bias - share * (gate_high - bias)) / (1 - share)


def core_elements(fits, vdd, bias, gate_low):
    """The model's core elements from the branch fits of each state."""
    def mean(branch, states):
        return np.mean([fits[state][branch] for state in states])

    values = {"VDDH": vdd, "V_BIAS": bias}
    for port, states in (("TX", ("iso", "tx", "rx")), ("ANT", ("iso", "tx", "rx")), ("RX", ("iso", "tx", "rx"))):
        key = port.lower()
        values[f"G_PLATE_{port}"], values[f"C_PLATE_{port}"] = shunt(mean(f"plate_{key}", states))
        values[f"R_BLOCK_{port}"], values[f"C_BLOCK_{port}"] = series_rc(mean(f"block_{key}", states))

    for arm, through, other in (("TX", "tx", "rx"), ("RX", "rx", "tx")):
        key = arm.lower()
        on = fits[through][f"series_{key}"]
        if on.real <= 0:
            raise MeasureError(f"the {key} series device does not conduct in its own state")
        values[f"R_ON_{arm}"] = 1 / on.real
        values[f"C_ON_{arm}"] = on.imag / OMEGA
        values[f"G_OFF_{arm}"], values[f"C_OFF_{arm}"] = shunt(mean(f"series_{key}", ("iso", other)))
        values[f"G_NODE_{arm}"], values[f"C_NODE_{arm}"] = shunt(fits[through][f"node_{key}"])
        values[f"R_SHUNT_{arm}"], values[f"C_SHUNT_{arm}"] = series_rc(mean(f"node_{key}", ("iso", other)))
        channel = fits[through]["node_ant"] - fits["iso"]["node_ant"]
        values[f"G_CHANNEL_{arm}"], values[f"C_CHANNEL_{arm}"] = shunt(channel)

    values["G_ANTI"], values["C_ANTI"] = shunt(fits["iso"]["node_ant"])
    values["V_TH"] = threshold(fits["tx"]["series_tx"], mean("series_tx", ("iso", "rx")),
                               fits["txlow"]["series_tx"], vdd, gate_low, bias)
    return values


def spiral_elements(tables):
    """Series resistance and inductance and the shunt admittance at each end, from a two-port run."""
    voltages, currents = [], []
    for source, table in tables:
        drive = {name: complex(wrdata.column(table, f"v({name})", source)[0]) for name in ("si", "so")}
        ends = [complex(wrdata.column(table, f"v({name})", source)[0]) for name in ("ia", "ib")]
        voltages.append(ends)
        currents.append([(drive["si"] - ends[0]) / RESISTANCE, (drive["so"] - ends[1]) / RESISTANCE])
    voltages, currents = np.array(voltages).T, np.array(currents).T
    if abs(np.linalg.det(voltages)) < 1e-12:
        raise MeasureError("the spiral's two runs are not independent")
    admittance = currents @ np.linalg.inv(voltages)
    impedance = -1 / admittance[0, 1]
    values = {"R_SPIRAL": impedance.real, "L_SPIRAL": impedance.imag / OMEGA}
    values["G_SPIRAL_OUTER"], values["C_SPIRAL_OUTER"] = shunt(admittance[0, 0] + admittance[0, 1])
    values["G_SPIRAL_INNER"], values["C_SPIRAL_INNER"] = shunt(admittance[1, 1] + admittance[0, 1])
    if values["L_SPIRAL"] <= 0 or values["R_SPIRAL"] <= 0:
        raise MeasureError("the spiral is not a lossy inductor")
    return values


# ==============================================================================
# Compression
# ==============================================================================
def rapp(amplitude, gain, saturation, smoothness):
    """Output amplitude of the Rapp curve."""
    linear = gain * np.asarray(amplitude, dtype=float)
    return linear / (1 + (linear / saturation) ** (2 * smoothness)) ** (1 / (2 * smoothness))


def ramp_points(table, start=RAMP_START, cycles=RAMP_WINDOW_CYCLES):
    """Incident and outgoing wave amplitudes over windows of whole cycles along the ramp."""
    time = wrdata.column(table, "time")
    source, output = wrdata.column(table, "src"), wrdata.column(table, "ant")
    window = cycles / FREQUENCY
    if time[-1] - start < 4 * window:
        raise MeasureError(f"the ramp ends at {time[-1] * 1e9:.1f} ns, too short to fit")
    ends = np.arange(start + window, time[-1] + 1e-15, 1 / FREQUENCY)
    incident = np.array([abs(tones.fit(time, source, FREQUENCY, end - window, end)[1][0]) / 2 for end in ends])
    outgoing = np.array([abs(tones.fit(time, output, FREQUENCY, end - window, end)[1][0]) for end in ends])
    if np.any(incident <= 0) or np.any(outgoing <= 0):
        raise MeasureError("a window of the ramp holds no tone")
    return incident, outgoing


def fit_rapp(incident, outgoing, iterations=60):
    """Gain, saturation and smoothness of the Rapp curve, least squares in dB (Levenberg-Marquardt)."""
    incident, outgoing = np.asarray(incident, dtype=float), np.asarray(outgoing, dtype=float)
    if len(incident) < 8 or np.any(incident <= 0) or np.any(outgoing <= 0):
        raise MeasureError("the ramp gives too few or non-positive amplitudes")
    order = np.argsort(incident)
    incident, outgoing = incident[order], outgoing[order]
    gain = np.median((outgoing / incident)[: max(len(incident) // 5, 3)])
    compression = 20 * np.log10(gain * incident[-1] / outgoing[-1])
    if compression < LEAST_COMPRESSION_DB:
        raise MeasureError(f"the ramp compresses only {compression:.2f} dB, too little to fit")

    def residual(theta):
        return 20 * np.log10(rapp(incident, *np.exp(theta))) - 20 * np.log10(outgoing)

    theta = np.log([gain, outgoing[-1] * 1.2, 2.0])
    damping = 1e-3
    cost = np.sum(residual(theta) ** 2)
    for _ in range(iterations):
        base = residual(theta)
        jacobian = np.column_stack([(residual(theta + step) - base) / 1e-6 for step in np.eye(3) * 1e-6])
        normal = jacobian.T @ jacobian
        change = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -jacobian.T @ base)
        trial = theta + change
        trial_cost = np.sum(residual(trial) ** 2)
        if trial_cost < cost:
            theta, cost, damping = trial, trial_cost, damping / 3
            if np.max(np.abs(change)) < 1e-9:
                break
        else:
            damping *= 4
    gain, saturation, smoothness = np.exp(theta)
    rms = float(np.sqrt(cost / len(incident)))
    return float(gain), float(saturation), float(smoothness), rms


def rapp_p1db(gain, saturation, smoothness):
    """Incident power in dBm at which the Rapp curve is 1 dB compressed."""
    level = (10 ** (smoothness / 10) - 1) ** (1 / (2 * smoothness))
    amplitude = level * saturation / gain
    return float(10 * np.log10(amplitude ** 2 / (2 * RESISTANCE) / 1e-3))


# ==============================================================================
# Gate edges
# ==============================================================================
def exponential(time, wave, high, rising, after, low_share=EDGE_LOW, high_share=EDGE_HIGH):
    """Start and time constant of an exponential toward high or 0, fitted between two shares of the swing."""
    start = crossing(time, wave, (low_share if rising else high_share) * high, after, rising)
    stop = crossing(time, wave, (high_share if rising else low_share) * high, start, rising)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 4:
        raise MeasureError(f"the edge after {after * 1e9:.1f} ns holds too few points")
    remaining = 1 - wave[inside] / high if rising else wave[inside] / high
    slope, offset = np.polyfit(time[inside], np.log(remaining), 1)
    if slope >= 0:
        raise MeasureError(f"the edge after {after * 1e9:.1f} ns does not settle")
    return float(-offset / slope), float(-1 / slope)


def gate_timing(table, vdd, vddl):
    """Driver delays, and the model's delay and time constant for each gate edge, from the gate run."""
    time = wrdata.column(table, "time")
    enable = wrdata.column(table, "en_tx")
    rise = crossing(time, enable, vddl / 2, time[0], rising=True)
    fall = crossing(time, enable, vddl / 2, rise, rising=False)
    values, extras = {}, {}
    for name, driver, gate, on_edge_rising in (("SERIES", "dts", "g_ts", True), ("SHUNT", "dtsh", "g_tsh", False)):
        for edge, start in (("RISE", rise if on_edge_rising else fall), ("FALL", fall if on_edge_rising else rise)):
            rising = edge == "RISE"
            driven = crossing(time, wrdata.column(table, driver), vdd / 2, start, rising)
            origin, tau = exponential(time, wrdata.column(table, gate), vdd, rising, start)
            extras[f"ls_{name.lower()}_{edge.lower()}_ns"] = (driven - start) * 1e9
            values[f"DELAY_{name}_{edge}"] = max(origin - start, 0.0) * 1e9
            values[f"TAU_{name}_{edge}"] = tau * 1e9
    return values, extras


def top_loads(text, source="top netlist"):
    """Pad and wiring capacitance of the top netlist, each the same at all three ports."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("c"):
            match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([fpn]?)", words[3].lower())
            if match:
                found[words[0].lower()] = float(match[1]) * SUFFIXES.get(match[2], 1.0)
    values = {}
    for name, elements in TOP_LOADS.items():
        missing = [element for element in elements if element not in found]
        if missing:
            raise MeasureError(f"{source}: no {', '.join(missing)}")
        if len({found[element] for element in elements}) != 1:
            raise MeasureError(f"{source}: {', '.join(elements)} differ")
        values[name] = found[elements[0]]
    return values


def gate_tau(values):
    """The slower of the series gate's two time constants, in ns."""
    return max(values["TAU_SERIES_RISE"], values["TAU_SERIES_FALL"])


# ==============================================================================
# Model run
# ==============================================================================
PARAMETER_GROUPS = (
    ("Supply and bias", ("VDDH", "V_BIAS", "V_TH")),
    ("Outer plates and blocking capacitors", ("C_PLATE_TX", "G_PLATE_TX", "C_BLOCK_TX", "R_BLOCK_TX",
                                              "C_PLATE_ANT", "G_PLATE_ANT", "C_BLOCK_ANT", "R_BLOCK_ANT",
                                              "C_PLATE_RX", "G_PLATE_RX", "C_BLOCK_RX", "R_BLOCK_RX")),
    ("Series devices", ("R_ON_TX", "C_ON_TX", "C_OFF_TX", "G_OFF_TX",
                        "R_ON_RX", "C_ON_RX", "C_OFF_RX", "G_OFF_RX")),
    ("RF nodes", ("C_NODE_TX", "G_NODE_TX", "R_SHUNT_TX", "C_SHUNT_TX", "C_CHANNEL_TX", "G_CHANNEL_TX",
                  "C_NODE_RX", "G_NODE_RX", "R_SHUNT_RX", "C_SHUNT_RX", "C_CHANNEL_RX", "G_CHANNEL_RX",
                  "C_ANTI", "G_ANTI")),
    ("Spirals, pads and wiring", ("L_SPIRAL", "R_SPIRAL", "C_SPIRAL_OUTER", "G_SPIRAL_OUTER",
                                  "C_SPIRAL_INNER", "G_SPIRAL_INNER", "C_PAD", "C_WIRE")),
    ("Compression", ("RAPP_SAT", "RAPP_P")),
    ("Gate drive", ("DELAY_SERIES_RISE", "TAU_SERIES_RISE", "DELAY_SERIES_FALL", "TAU_SERIES_FALL",
                    "DELAY_SHUNT_RISE", "TAU_SHUNT_RISE", "DELAY_SHUNT_FALL", "TAU_SHUNT_FALL")),
)


def parameter_file(path, values, source):
    """The fitted values as SystemVerilog parameters in labelled groups, for LEOTA_MODEL_PARAMS."""
    listed = [name for _, names in PARAMETER_GROUPS for name in names]
    if sorted(listed) != sorted(values):
        missing, extra = set(listed) - set(values), set(values) - set(listed)
        raise MeasureError(f"the fit gives {sorted(extra) or 'no extra'} and lacks {sorted(missing) or 'nothing'}")
    width = max(len(name) for name in listed)
    lines = [f"// Fitted by {source}"]
    for label, names in PARAMETER_GROUPS:
        lines += ["", f"// {label}"]
        lines += [f"parameter real {name:<{width}} = {values[name]:.6e};" for name in names]
    path.write_text("\n".join(lines) + "\n")
    return path


FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")


def read_figures(text, names, source="model run"):
    """Figures printed as 'name = value', each of the names required and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"{source}: unreadable value in '{line.strip()}'") from None
    for name in names:
        if name not in found or not np.isfinite(found[name]):
            raise MeasureError(f"{source}: no finite {name}")
    return found


MODEL_FIGURES = ("loss_tx_ant_db", "iso_tx_rx_db", "loss_ant_rx_db", "iso_rx_db", "off_tx_ant_db",
                 "off_ant_rx_db", "iso_off_db", "bbm_ns", "settle_ns", "p1db_in_dbm", "state_errors")


def run_model(folder, parameters):
    """Compile and run the model's reading bench in Icarus, and return its figures."""
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "model.vvp"
    define = f'-DLEOTA_MODEL_PARAMS="{parameters}"'
    steps = (["iverilog", "-g2012", define, "-o", str(binary), str(SEQUENCER), str(MODEL), str(TESTBENCH)],
             ["vvp", "-n", str(binary)])
    output = ""
    for command in steps:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        output += result.stdout + result.stderr
        if result.returncode != 0:
            (folder / "model.log").write_text(output)
            raise MeasureError(f"{command[0]} exit status {result.returncode}: {output.strip()[-300:]}")
    (folder / "model.log").write_text(output)
    return read_figures(output, MODEL_FIGURES)


def transistor_loss(table):
    """Whole-switch TX to ANT loss at 5.8 GHz from the top-level run."""
    frequency = np.real(wrdata.column(table, "frequency", "top.txt"))
    at = np.flatnonzero(np.isclose(frequency, FREQUENCY, rtol=1e-6))
    if not len(at):
        raise MeasureError("top.txt: no point at 5.8 GHz")
    return {"il": float(-20 * np.log10(abs(wrdata.column(table, "s_2_1", "top.txt")[at[0]]))),
            "iso": float(-20 * np.log10(abs(wrdata.column(table, "s_3_1", "top.txt")[at[0]])))}


# ==============================================================================
# Bench
# ==============================================================================
def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDL")
    values = {name: os.environ.get(name) for name in names}
    missing = [name for name, value in values.items() if not value]
    if missing:
        raise MeasureError(f"{', '.join(missing)} must be set")
    return values


def main():
    folder = wrdata.run_folder()
    env = environment()
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    vdd, vddl = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDL"])
    gate_low = vdd - GATE_STEP_V

    def run(name, deck, table, values=None):
        return simulate(folder / name, compose(deck, values or {}, header, netlist), table)

    pool = ThreadPoolExecutor(max_workers=PROCESSES)
    try:
        core = pool.submit(run, "core", CORE_DECK, "core_iso_st.txt", {"vg_low": gate_low})
        ramp = pool.submit(run, "ramp", RAMP_DECK, "ramp.txt")
        gate = pool.submit(run, "gate", GATE_DECK, "gate.txt")
        top = pool.submit(run, "top", TOP_DECK, "top.txt")
        core.result()
        core_folder = folder / "core"
        log = (core_folder / "run.log").read_text(errors="replace")
        bias = read_figures(log, ("vbias_v",), "core run")["vbias_v"]

        fits, residuals = {}, []
        for state in STATES:
            excitations = [excitation(wrdata.read(core_folder / f"core_{state}_{port}.txt"), port,
                                      f"core_{state}_{port}.txt") for port in SOURCES]
            fits[state], residual = fit_branches(excitations)
            if residual > LARGEST_RESIDUAL:
                raise MeasureError(f"the lumped network leaves {residual:.2e} of the {state} currents unexplained")
            residuals.append(residual)
        values = core_elements(fits, vdd, bias, gate_low)
        values |= spiral_elements([(f"spiral_{port}.txt", wrdata.read(core_folder / f"spiral_{port}.txt"))
                                   for port in ("si", "so")])
        values |= top_loads(TOP_NETLIST.read_text(), TOP_NETLIST.name)

        incident, outgoing = ramp_points(ramp.result())
        ramp_gain, saturation, smoothness, ramp_rms = fit_rapp(incident, outgoing)
        values |= {"RAPP_SAT": saturation, "RAPP_P": smoothness}

        timing, delays = gate_timing(gate.result(), vdd, vddl)
        values |= timing
        top_figures = transistor_loss(top.result())
    except BaseException:
        stop_running()
        raise
    finally:
        pool.shutdown()

    corner = os.environ.get("SIGNOFF_CORNER", "this corner")
    parameters = parameter_file(folder / "leota_model_params.svh", values,
                                f"signoff sim signoff/leota.toml model --corner {corner}, extracted core "
                                f"and level shifter")
    model = run_model(folder / "icarus", parameters)

    wrdata.emit("il_error_db", abs(model["loss_tx_ant_db"] - top_figures["il"]))
    wrdata.emit("il_tx_ant_db", model["loss_tx_ant_db"])
    wrdata.emit("transistor_il_db", top_figures["il"])
    wrdata.emit("iso_tx_rx_db", model["iso_tx_rx_db"])
    wrdata.emit("transistor_iso_db", top_figures["iso"])
    wrdata.emit("il_ant_rx_db", model["loss_ant_rx_db"])
    wrdata.emit("off_tx_ant_db", model["off_tx_ant_db"])
    wrdata.emit("off_ant_rx_db", model["off_ant_rx_db"])
    wrdata.emit("bbm_ns", model["bbm_ns"])
    wrdata.emit("settle_ns", model["settle_ns"])
    wrdata.emit("state_errors", model["state_errors"])
    wrdata.emit("p1db_in_dbm", model["p1db_in_dbm"])
    wrdata.emit("ramp_p1db_dbm", rapp_p1db(ramp_gain, saturation, smoothness))
    wrdata.emit("rapp_p", smoothness)
    wrdata.emit("rapp_sat_v", saturation)
    wrdata.emit("rapp_rms_db", ramp_rms)
    wrdata.emit("r_on_tx_ohm", values["R_ON_TX"])
    wrdata.emit("v_th_v", values["V_TH"])
    wrdata.emit("fit_residual", max(residuals))
    wrdata.emit("ls_delay_ns", delays["ls_series_fall_ns"])
    for name, value in delays.items():
        wrdata.emit(name, value)
    wrdata.emit("gate_tau_ns", gate_tau(values))
    print(f"# {spicerun.cpu_seconds():.1f} s of ngspice and Icarus CPU", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
