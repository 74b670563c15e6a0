"""The model bench: characterise the blocks at the run's corner, build the model, compare it with the transistors."""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from . import compression, hierarchy, model, multicarrier, release, spectrum, wrdata
from .benches import (FREQUENCY, MEASURE_CYCLES, PERIOD, RAMP_CYCLES, _child_cpu, _compose, _netlist_text,
                      _run_ngspice, amplitude_staircase, figure, level_powers, level_spans, level_windows,
                      open_circuit_amplitude, project_root, pwl_line, staircase, window_mean)

TOP_FREQUENCY = model.HARMONICS * FREQUENCY
POWER_CELLS = ("pa_cell_b", "pa_cell_a")

# Drain current tables. The cascode gate follows the drain by 12 to 17 %, so +-0.75 V about VG2
# covers its swing up to IP1dB + 3 dB. Each axis is (start, stop, step) pieces: fine through the
# knee and from just below threshold, coarse where the current is flat in drain or nil in gate.
CASCODE_STEPS_V = [-0.75, -0.5, -0.25, 0.0, 0.25, 0.5, 0.75]
DRAIN_PIECES = ((0.0, 1.5, 0.05), (1.5, 6.5, 0.25))
GATE_PIECES = ((-1.0, 0.2, 0.2), (0.2, 3.0, 0.05))
KNEE_DRAIN_V = 0.5  # off-grid check of the table at the knee
KNEE_GATE_STEP_V = 0.037

# Gate admittance staircase
GATE_AMPLITUDES_V = [0.05, 0.2, 0.35, 0.5, 0.65, 0.8, 1.0, 1.2, 1.5, 1.8, 2.2]
GATE_DWELL_CYCLES = 10
GATE_MEASURE_CYCLES = 4
SELA_STEPS = 4

# SelA: rest, a step up and back down, then a staircase of settled levels. The drive is the
# release bench's 200 ohm differential source. SelA is within 0.1 mV of its end value 80 ns into
# the step and 120 ns after it. The levels are dense where SelA rises and sparse where it is flat.
# Near threshold a level still moves by up to 5 mV between 35 and 40 ns, so those levels take 40 ns.
# Below threshold 30 ns and on the flat top 20 ns leave SelA within 1 mV of its 40 ns value.
SELA_REST_NS = 30.0
SELA_STEP_NS = 80.0
SELA_RELEASE_NS = 120.0
SELA_WINDOW_NS = 8.0
SELA_STEP_EMF_V = 4.0  # the release bench's burst
SELA_LEVELS_EMF_V = [0.8, 1.1, 1.25, 1.4, 1.55, 1.7, 1.85, 2.0, 2.3, 3.0, 5.2]
SELA_DWELLS_NS = [30.0, 30.0, 30.0, 30.0, 40.0, 40.0, 40.0, 30.0, 20.0, 20.0, 20.0]

# Transistor compression: a few levels, dense about the 1 dB point, each settled from the one below.
# Where SelA is flat (the first level, and from 8 dBm on) 20 cycles hold the output within 0.01 dB
# of 36 cycles.
LEVELS_DBM = [-10.0, -4.0, 0.0, 3.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.0]
LEVEL_CYCLES = [20, 36, 36, 36, 36, 36, 36, 20, 20, 20, 20, 20]

# Model sweep and record
MODEL_SWEEP_DBM = np.arange(-10.0, 15.01, 0.25)
SUPPLY_STEP_V = 0.3
BACKOFF_DB = 6.0
RECORD_SYMBOLS = 50
RECORD_SEED = multicarrier.DEFAULT_SEED
NOISE_SEED = 7


def sweep_text(values):
    return " ".join(f"{value:g}" for value in values)


def simulate(folder, deck_name, extra, outputs):
    """Compose and run one deck in folder, with its output files removed first; their paths."""
    deck = _compose(folder, deck_name, extra)
    paths = [Path(folder) / name for name in outputs]
    for path in paths:
        path.unlink(missing_ok=True)
    started = _child_cpu()
    _run_ngspice(deck, deck.with_suffix(".log"))
    print(f"simulation {Path(folder).name}/{deck_name}: {_child_cpu() - started:.1f} s CPU")
    return paths


def grid(pieces):
    """Axis of contiguous (start, stop, step) pieces."""
    axis = [pieces[0][0]]
    for start, stop, step in pieces:
        if not math.isclose(start, axis[-1], abs_tol=1e-9):
            raise ValueError(f"grid piece from {start:g} V does not start where the last one stopped")
        count = round((stop - start) / step)
        if count < 1 or not math.isclose(start + count * step, stop, abs_tol=1e-9):
            raise ValueError(f"grid piece {start:g} to {stop:g} V is not a whole number of {step:g} V steps")
        axis += list(start + step * np.arange(1, count + 1))
    return np.array(axis)


def grid_source(name, node, axis):
    """A source at node that follows axis[k] as its index source (node_index) is swept over k."""
    if axis.size == 1:
        return f"b{name} {node} 0 v={axis[0]:.9g}\n"
    corners = [0]
    for index in range(1, axis.size - 1):
        if not math.isclose(axis[index + 1] - axis[index], axis[index] - axis[index - 1], rel_tol=1e-6):
            corners.append(index)
    corners.append(axis.size - 1)
    points = ", ".join(f"{index}, {axis[index]:.9g}" for index in corners)
    return f"b{name} {node} 0 v=pwl(v({node}_index), {points})\n"


# NETWORK

def network_subcircuit(top_text):
    """The top level without its power cells, with the cells' gate and drain nodes as ports."""
    lines, ports = [], None
    for line in top_text.splitlines():
        words = line.split()
        if words and words[-1].lower() in POWER_CELLS:
            nodes = [word.lower() for word in words[1:5]]
            if ports is not None and nodes != ports:
                raise ValueError(f"the power cells do not share gate and drain nodes: {ports} and {nodes}")
            ports = nodes
            continue
        lines.append(line)
    if ports is None:
        raise ValueError("no power cell found in the top level")
    text = "\n".join(lines)
    head = ".subckt huerta_pa "
    start = text.lower().find(head)
    if start < 0:
        raise ValueError("no .subckt huerta_pa in the top level")
    end = text.index("\n", start)
    return text[:start] + ".subckt huerta_pa_network " + text[start + len(head):end] + " " + " ".join(ports) + text[end:]


def run_network(folder, network_text):
    taps = ("vpol", "vg2", "sela", "vb0", "v2", "v1")
    extra = network_text + "\n.control\n"
    extra += f"set harmonics = {model.HARMONICS}\nset top_frequency = {TOP_FREQUENCY:.6e}\n"
    extra += f"set bias_nodes = ( {' '.join(f'v(xnetwork.{tap})' for tap in taps)} )\n.endc\n"
    bias_path, network_path = simulate(folder, "model_network.sp", extra, ("model_bias.txt", "model_network.txt"))

    bias = wrdata.read_blocks(bias_path)
    if len(bias) != 1:
        raise ValueError("model_bias.txt: expected one operating point")
    taps = {tap: float(bias[0][f"v(xnetwork.{tap})"][0]) for tap in taps}
    taps["drain"] = float(bias[0]["v(drain_p)"][0])
    taps["gate"] = float(bias[0]["v(gate_p)"][0])
    taps["supply_a"] = -float(bias[0]["i(vdd)"][0])

    blocks = wrdata.read_blocks(network_path)
    if len(blocks) != 6 or any(block["frequency"].size != model.HARMONICS for block in blocks[:5]):
        raise ValueError("model_network.txt: expected five harmonic runs and one low-frequency run")
    source, gate_odd, gate_even, drain_odd, drain_even, low = blocks

    def half(block, node):
        return block[f"v({node}_p)"]

    def mode(odd, even, node):
        values = np.zeros(model.HARMONICS + 1, complex)
        for k in range(1, model.HARMONICS + 1):
            values[k] = half(odd if k % 2 else even, node)[k - 1]
        return values

    drain_drain = mode(drain_odd, drain_even, "drain")
    drain_drain[0] = low["v(drain_p)"][0].real
    network = model.Network(
        drain_drain=drain_drain,
        drain_gate=mode(gate_odd, gate_even, "drain"),
        gate_drain=mode(drain_odd, drain_even, "gate"),
        gate_gate=mode(gate_odd, gate_even, "gate"),
        drain_source=(source["v(drain_p)"][0] - source["v(drain_n)"][0]) / 2,
        gate_source=(source["v(gate_p)"][0] - source["v(gate_n)"][0]) / 2,
        output_drain=drain_odd["v(ant)"][0],
        output_gate=gate_odd["v(ant)"][0],
        output_source=source["v(ant)"][0],
        drain_open_v=taps["drain"],
        gate_open_v=taps["gate"],
    )
    return network, taps


# POWER CELLS

def cell_nodes(cells, instance, cell, ports, drain):
    """Cascode-gate node and device-gate node of the half whose cascode drains into `drain`."""
    devices = hierarchy.mos_devices(cells, cell, instance, list(ports))
    inputs, cascodes = hierarchy.power_stack(devices, instance)
    cascode = next(device for device in cascodes if device.drain == drain)
    device = next(device for device in inputs if device.drain == cascode.source)
    return cascode.gate, device.gate


def sweep_cells(folder, levels, gate, drain):
    """Both cells' P-half current at each cascode level, as [level, gate, drain] tables."""
    extra = grid_source("drain", "drain", drain) + grid_source("gate", "gate", gate) + ".control\n"
    extra += f"set cascode_levels = ( {sweep_text(levels)} )\n"
    extra += f"set drain_last = {drain.size - 1}\nset gate_last = {gate.size - 1}\n.endc\n"
    blocks = wrdata.read_blocks(*simulate(folder, "model_cells.sp", extra, ("model_cells.txt",)))
    name = Path(folder).name + "/model_cells.txt"
    if len(blocks) != len(levels):
        raise ValueError(f"{name}: {len(blocks)} sweeps, {len(levels)} cascode levels asked")
    tables = {"b": [], "a": []}
    for block in blocks:
        if block["v(drain)"].size != drain.size * gate.size:
            raise ValueError(f"{name}: {block['v(drain)'].size} points, the sweep has {drain.size * gate.size}")
        if (not np.allclose(block["v(drain)"].reshape(gate.size, drain.size), drain, atol=1e-9)
                or not np.allclose(block["v(gate)"].reshape(gate.size, drain.size), gate[:, None], atol=1e-9)):
            raise ValueError(f"{name}: the drain and gate points are not the ones asked")
        for cell in tables:
            tables[cell].append(block[f"i(vsense_{cell})"].reshape(gate.size, drain.size))
    return {cell: np.array(current) for cell, current in tables.items()}


def run_tables(folder, vdd, vg2):
    levels = np.array([vg2 + step for step in CASCODE_STEPS_V])
    gate, drain = grid(GATE_PIECES), grid(DRAIN_PIECES)
    return levels, gate, drain, sweep_cells(folder, levels, gate, drain)


def run_knee_check(folder, vdd, vg2, vpol):
    """Cell B's current at a 0.5 V drain from a separate DC sweep on gate points off the table's grid."""
    gate = np.arange(vpol - 0.3, vpol + 1.2, KNEE_GATE_STEP_V)
    knee = folder / "knee"
    knee.mkdir(exist_ok=True)
    tables = sweep_cells(knee, [vg2], gate, np.array([KNEE_DRAIN_V]))
    return gate, tables["b"][0, :, 0]


def run_gates(folder, bias, nodes, sela_levels, network_text):
    """Small-signal runs at fixed drains, then the loaded gate staircase at each SelA level."""
    cascode_nodes = " ".join(hierarchy.voltage(node) for node in (nodes["b"][0], nodes["a"][0]))
    gate_nodes = " ".join(hierarchy.voltage(node) for node in (nodes["b"][1], nodes["a"][1])
                          if node not in ("gate_bp", "gate_ap"))
    params = (f".param vpol_v={bias['vpol']:.6f} vg2_v={bias['vg2']:.6f} "
              f"sela_v={sela_levels[len(sela_levels) // 2]:.6f}\n")
    extra = params + ".control\n"
    extra += f"set harmonics = {model.HARMONICS}\nset top_frequency = {TOP_FREQUENCY:.6e}\n"
    extra += f"set cascode_nodes = ( {cascode_nodes} )\nset gate_nodes = ( {gate_nodes} )\n.endc\n"
    small = simulate(folder, "model_gates.sp", extra, ("model_drain_ac.txt", "model_gate_ac.txt"))

    amplitudes = GATE_AMPLITUDES_V
    dwell = GATE_DWELL_CYCLES * PERIOD
    points = amplitude_staircase(amplitudes, dwell, RAMP_CYCLES * PERIOD)
    stop = len(amplitudes) * dwell
    extra = network_text + "\n" + params + pwl_line("venvelope", points) + ".control\n"
    extra += f"set gate_nodes = ( {gate_nodes} )\n"
    extra += f"set sela_levels = ( {sweep_text(sela_levels)} )\nset tstop = {stop + PERIOD:.6e}\n.endc\n"
    loaded = simulate(folder, "model_admittance.sp", extra, ("model_admittance.txt",))
    return (*[wrdata.read_blocks(path) for path in small + loaded], amplitudes, dwell)


def gate_tables(blocks, amplitudes, dwell, nodes, sela_levels, vpol):
    """Admittance and device-gate transfer of each cell half at each amplitude and SelA level."""
    if len(blocks) != len(sela_levels):
        raise ValueError(f"model_admittance.txt: {len(blocks)} runs for {len(sela_levels)} SelA levels")
    results = {"b": ([], []), "a": ([], [])}
    for block in blocks:
        time_s = block["time"]
        rows = {"b": ([], []), "a": ([], [])}
        for start, _ in level_windows(len(amplitudes), dwell):
            start += (MEASURE_CYCLES - GATE_MEASURE_CYCLES) * PERIOD
            for name, port in (("b", "v(gate_bp)"), ("a", "v(gate_ap)")):
                applied = spectrum.tone_phasor(time_s, block[port], FREQUENCY, start, GATE_MEASURE_CYCLES)
                current = -spectrum.tone_phasor(time_s, block[f"i(vgate_{name}p)"], FREQUENCY, start, GATE_MEASURE_CYCLES)
                inner = spectrum.tone_phasor(time_s, block[hierarchy.voltage(nodes[name][1])], FREQUENCY, start,
                                             GATE_MEASURE_CYCLES)
                rows[name][0].append(current / applied)
                rows[name][1].append(inner / applied)
        for name in ("b", "a"):
            results[name][0].append(rows[name][0])
            results[name][1].append(rows[name][1])
    gate_b = model.Gate(amplitudes, [vpol], [results["b"][0][0]], [results["b"][1][0]])
    gate_a = model.Gate(amplitudes, sela_levels, results["a"][0], results["a"][1])
    return gate_b, gate_a


def cell_model(name, levels, gate, drain, current, drain_ac, gate_ac, nodes, bias_gate, vg2, vdd):
    """One cell half from its DC table and the AC runs at its bias."""
    high, low = drain_ac
    cascode, device_gate = (hierarchy.voltage(node) for node in nodes)
    drain_admittance = np.zeros(model.HARMONICS + 1, complex)
    drain_admittance[1:] = -high[f"i(vdrain_{name})"] + low[f"i(vdrain_{name})"][0].real
    follow_drain = np.zeros(model.HARMONICS + 1, complex)
    follow_drain[1:] = high[cascode]
    device = np.ones(model.HARMONICS, complex) if name == "b" else gate_ac[device_gate]
    zeros = np.zeros(model.HARMONICS + 1)
    table = model.Cell(levels, gate, drain, current, zeros, np.ones(model.HARMONICS + 1), zeros, zeros)
    step = 1e-3
    gm = float((table.current(vg2, bias_gate + step, vdd) - table.current(vg2, bias_gate - step, vdd)) / (2 * step))
    if gm <= 0:
        raise ValueError(f"cell {name}: no transconductance at its bias ({gm:.3g} S)")
    transfer = np.ones(model.HARMONICS + 1, complex)
    transfer[1:] = -gate_ac[f"i(vdrain_{name})"] / device / gm
    follow_gate = np.zeros(model.HARMONICS + 1, complex)
    follow_gate[1:] = gate_ac[cascode] / device
    return model.Cell(levels, gate, drain, current, drain_admittance, transfer, follow_drain, follow_gate)


# SELA

def run_sela(folder):
    rest = SELA_REST_NS * 1e-9
    step_end = rest + SELA_STEP_NS * 1e-9
    release_end = step_end + SELA_RELEASE_NS * 1e-9
    dwell = [1e-9 * length for length in SELA_DWELLS_NS]
    ramp = RAMP_CYCLES * PERIOD
    points = release.burst(SELA_STEP_EMF_V, rest, step_end, ramp)
    points += amplitude_staircase(SELA_LEVELS_EMF_V, dwell, ramp, release_end)
    stop = release_end + sum(dwell)
    saves = "v(sela) v(inp) v(envelope)"
    extra = pwl_line("venvelope", points)
    extra += f".control\nset tstop={stop + PERIOD:.6e}\nset saved = ( {saves} )\n.endc\n.save {saves}\n"
    data = wrdata.read(*simulate(folder, "release.sp", extra, ("release.txt",)))
    time_s, sela = data["time"], data["v(sela)"]

    # ATTACK AND RELEASE
    # Each is taken as a first-order lag whose 10 to 90 % time is tau ln 9.
    window = SELA_WINDOW_NS * 1e-9
    low = spectrum.mean_value(time_s, sela, rest - window, rest)
    high = spectrum.mean_value(time_s, sela, step_end - window, step_end)
    if high - low < release.MINIMUM_RISE_V:
        raise ValueError(f"SelA rose by {1e3 * (high - low):.1f} mV on the step")
    grid, smooth = release.ripple_free(time_s, sela)
    times = []
    for share, start, rising in ((0.1, rest, True), (0.9, rest, True), (0.9, step_end, False), (0.1, step_end, False)):
        crossing = release.first_crossing(grid, smooth, low + share * (high - low), start, rising)
        if crossing is None:
            raise ValueError(f"SelA never crossed {100 * share:.0f} % of its step after {1e9 * start:.0f} ns")
        times.append(crossing)
    attack = (times[1] - times[0]) / math.log(9)
    decay = (times[3] - times[2]) / math.log(9)

    # SETTLED TRANSFER
    amplitude, settled = [0.0], [spectrum.mean_value(time_s, sela, release_end - window, release_end)]
    for _, end in level_spans(len(SELA_LEVELS_EMF_V), dwell, release_end):
        cycles = int(window / PERIOD)
        amplitude.append(abs(spectrum.tone_phasor(time_s, data["v(inp)"], FREQUENCY, end - cycles * PERIOD, cycles)))
        settled.append(spectrum.mean_value(time_s, sela, end - window, end))
    amplitude, settled = np.array(amplitude), np.array(settled)
    if np.any(np.diff(amplitude) <= 0):
        raise ValueError("SelA staircase: gate amplitudes do not rise with the drive")
    return model.Adaptive(amplitude, settled, attack, decay)


# NOISE

def run_noise(folder):
    data = wrdata.read_blocks(*simulate(folder, "model_noise.sp", "", ("model_noise.txt",)))
    density = float(np.real(data[0]["onoise_spectrum"][0]))
    if not density > 0:
        raise ValueError(f"model_noise.txt: output noise {density:g} V/rtHz")
    return density ** 2 / model.LOAD_OHMS


# TRANSISTORS

def run_transistors(folder, vdd):
    dwell = [count * PERIOD for count in LEVEL_CYCLES]
    points = staircase(LEVELS_DBM, dwell, RAMP_CYCLES * PERIOD)
    stop = sum(dwell)
    saves = "v(ant) i(vdd) v(envelope) v(xpa.inp) v(xpa.inn) v(xpa.sela)"
    extra = pwl_line("venvelope", points)
    extra += f".control\nset tstop={stop + PERIOD:.6e}\nset saved = ( {saves} )\n.endc\n.save {saves}\n"
    data = wrdata.read(*simulate(folder, "compression.sp", extra, ("compression.txt",)))
    for level, window in zip(LEVELS_DBM, level_windows(len(LEVELS_DBM), dwell)):
        drive = window_mean(data, "v(envelope)", *window)
        if not math.isclose(drive, open_circuit_amplitude(level), rel_tol=1e-3):
            raise ValueError(f"the staircase drives {drive:.4f} V where {level:+.1f} dBm needs "
                             f"{open_circuit_amplitude(level):.4f} V")
    pout, pdc = level_powers(data, LEVELS_DBM, dwell, vdd)
    phase, gate, sela = [], [], []
    for start, end in level_windows(len(LEVELS_DBM), dwell):
        output = spectrum.tone_phasor(data["time"], data["v(ant)"], FREQUENCY, start, MEASURE_CYCLES)
        phase.append(np.angle(output))
        half = (data["v(xpa.inp)"] - data["v(xpa.inn)"]) / 2
        gate.append(spectrum.tone_phasor(data["time"], half, FREQUENCY, start, MEASURE_CYCLES))
        sela.append(spectrum.mean_value(data["time"], data["v(xpa.sela)"], start, end))
    phase = np.degrees(np.unwrap(phase))
    return np.array(LEVELS_DBM), pout, pdc, phase - phase[0], np.array(gate), np.array(sela)


# MODEL

def build(folder, vdd):
    network_text = network_subcircuit((project_root() / "spice" / "huerta_pa.spice").read_text())
    network, bias = run_network(folder, network_text)
    levels, gate, drain, currents = run_tables(folder, vdd, bias["vg2"])

    cells = hierarchy.read_subcircuits(_netlist_text())
    nodes = {
        "b": cell_nodes(cells, "xb", "pa_cell_b", ("gate_bp", "gate_bn", "drain_b", "vdd", "cascode", "0"), "drain_b"),
        "a": cell_nodes(cells, "xa", "pa_cell_a", ("gate_ap", "gate_an", "drain_a", "vdd", "sela", "cascode", "0"),
                        "drain_a"),
    }
    sela_levels = list(np.linspace(bias["vb0"], bias["v2"], SELA_STEPS))
    drain_ac, gate_ac, gates, amplitudes, dwell = run_gates(folder, bias, nodes, sela_levels, network_text)
    if len(drain_ac) != 2 or len(gate_ac) != 1:
        raise ValueError("model_drain_ac.txt or model_gate_ac.txt: unexpected number of runs")
    gate_b, gate_a = gate_tables(gates, amplitudes, dwell, nodes, sela_levels, bias["vpol"])
    cell_b = cell_model("b", levels, gate, drain, currents["b"], drain_ac, gate_ac[0], nodes["b"], bias["vpol"],
                        bias["vg2"], vdd)
    cell_a = cell_model("a", levels, gate, drain, currents["a"], drain_ac, gate_ac[0], nodes["a"],
                        sela_levels[len(sela_levels) // 2], bias["vg2"], vdd)
    adaptive = run_sela(folder)
    noise = run_noise(folder)
    pa = model.Model(cell_b, cell_a, gate_b, gate_a, network, adaptive,
                     model.Bias(vdd, bias["vg2"], bias["sela"], bias["supply_a"]), noise)
    return pa, bias


def supply_step(pa, step):
    """The same model with the drain feed at VDD + step, bias unchanged."""
    network = model.Network(**{**pa.network.__dict__, "drain_open_v": pa.network.drain_open_v + step})
    bias = model.Bias(pa.bias.vdd + step, pa.bias.cascode_v, pa.bias.sela_rest_v, pa.bias.bias_current_a)
    return model.Model(pa.cell_b, pa.cell_a, pa.gate_b, pa.gate_a, network, pa.adaptive, bias, pa.noise_w_hz)


def record_evm(pa, folder, ocp1db_dbm, ip1db_dbm):
    record = multicarrier.ofdm_record(RECORD_SYMBOLS, seed=RECORD_SEED)
    target = ocp1db_dbm - BACKOFF_DB
    peak = np.max(np.abs(record.samples))
    scale = open_circuit_amplitude(ip1db_dbm - BACKOFF_DB)
    table = model.gain_table(pa, 1.05 * peak * scale * 10 ** (1.5 / 20))
    noise = model.output_noise(pa.noise_w_hz, record.sample_rate, record.samples.size, NOISE_SEED)
    for _ in range(4):
        output, selas = model.carry(pa, table, scale * record.samples, record.sample_rate)
        mean_dbm = spectrum.dbm(np.mean(np.abs(output) ** 2) / (2 * model.LOAD_OHMS))
        scale *= 10 ** ((target - mean_dbm) / 20)
        if abs(target - mean_dbm) < 0.02:
            break
    output, selas = model.carry(pa, table, scale * record.samples, record.sample_rate)
    static, _ = model.carry(pa, table, scale * record.samples, record.sample_rate, dynamic=False)
    mean_dbm = spectrum.dbm(np.mean(np.abs(output) ** 2) / (2 * model.LOAD_OHMS))
    evm = multicarrier.evm_db(record, output + noise)
    evm_static = multicarrier.evm_db(record, static + noise)

    frequency, input_density = multicarrier.power_spectral_density(scale * record.samples, record.sample_rate,
                                                                   4 * model.SOURCE_OHMS)
    _, output_density = multicarrier.power_spectral_density(output + noise, record.sample_rate, model.LOAD_OHMS)
    rows = ["frequency_mhz,input_dbm_hz,output_dbm_hz"]
    rows += [f"{f / 1e6:.4f},{10 * math.log10(max(a, 1e-30) * 1e3):.3f},{10 * math.log10(max(b, 1e-30) * 1e3):.3f}"
             for f, a, b in zip(frequency, input_density, output_density)]
    (folder / "spectrum.csv").write_text("\n".join(rows) + "\n")
    return evm, evm_static, mean_dbm, multicarrier.papr_db(record.samples), float(np.max(selas))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    started = time.process_time()

    pa, bias = build(folder, vdd)
    characterised = time.process_time() - started + _child_cpu()
    pin, pout, pdc, phase, gate, sela = run_transistors(folder, vdd)
    transistors = compression.analyse(pin, pout, pdc)

    # MODEL AGAINST TRANSISTORS
    result, points = model.compression_point(pa, MODEL_SWEEP_DBM)
    curve_pout, curve_phase = model.am_curves(points)
    at_levels = pa.sweep(pin)
    level_pout, level_phase = model.am_curves(at_levels)
    raised, _ = model.compression_point(supply_step(pa, SUPPLY_STEP_V), MODEL_SWEEP_DBM)
    up_to = pin <= transistors.ip1db_dbm + 1.0
    ampm_error = float(np.max(np.abs(level_phase[up_to] - phase[up_to])))
    model_ampm = float(np.interp(result.ip1db_dbm, MODEL_SWEEP_DBM, curve_phase))
    transistor_ampm = float(np.interp(transistors.ip1db_dbm, pin, phase))

    # KNEE CHECK
    knee_gate, knee_current = run_knee_check(folder, vdd, bias["vg2"], bias["vpol"])
    tabled = pa.cell_b.current(np.full(knee_gate.size, bias["vg2"]), knee_gate, np.full(knee_gate.size, KNEE_DRAIN_V))
    counted = knee_current > 0.1 * np.max(knee_current)
    knee_error = float(np.max(np.abs(tabled[counted] / knee_current[counted] - 1))) * 100

    evm, evm_static, record_dbm, papr, sela_peak = record_evm(pa, folder, result.ocp1db_dbm, result.ip1db_dbm)

    # FIGURES
    figure("ocp1db_model_dbm", result.ocp1db_dbm)
    figure("ocp1db_transistor_dbm", transistors.ocp1db_dbm)
    figure("ocp1db_error_db", abs(result.ocp1db_dbm - transistors.ocp1db_dbm))
    figure("gain_model_db", result.gain_db)
    figure("gain_transistor_db", transistors.gain_db)
    figure("ip1db_model_dbm", result.ip1db_dbm)
    figure("ip1db_transistor_dbm", transistors.ip1db_dbm)
    figure("ampm_model_ocp1db_deg", model_ampm)
    figure("ampm_transistor_ocp1db_deg", transistor_ampm)
    figure("ampm_error_deg", ampm_error)
    figure("ocp1db_supply_step_db", raised.ocp1db_dbm - result.ocp1db_dbm)
    figure("table_knee_error_pct", knee_error)
    figure("noise_floor_dbm_hz", spectrum.dbm(pa.noise_w_hz))
    figure("evm_db", evm)
    figure("evm_static_sela_db", evm_static)
    figure("record_pout_dbm", record_dbm)
    figure("record_papr_db", papr)
    figure("record_sela_peak_v", sela_peak)
    figure("sela_attack_ns", 1e9 * pa.adaptive.attack_s)
    figure("sela_release_ns", 1e9 * pa.adaptive.release_s)
    stressed = MODEL_SWEEP_DBM <= result.ip1db_dbm + 3.0
    figure("table_outside_share", max(point.outside for point, kept in zip(points, stressed) if kept))
    figure("characterise_cpu_s", characterised)
    figure("cpu_s", time.process_time() - started + _child_cpu())
    print("noise floor: small-signal estimate from .noise at the quiescent point")
    for index, level in enumerate(pin):
        point = at_levels[index]
        gate_turn = np.degrees(np.angle(gate[index] / gate[0]))
        model_turn = np.degrees(np.angle(point.gate_v / at_levels[0].gate_v))
        print(f"level {level:+6.1f} dBm  transistors {pout[index]:+7.2f} dBm {phase[index]:+6.2f} deg "
              f"gate {abs(gate[index]):.3f} V {gate_turn:+6.2f} deg SelA {sela[index]:.3f} V  "
              f"model {level_pout[index]:+7.2f} dBm {level_phase[index]:+6.2f} deg "
              f"gate {abs(point.gate_v):.3f} V {model_turn:+6.2f} deg SelA {point.sela_v:.3f} V")

    rows = ["pin_dbm,pout_transistor_dbm,phase_transistor_deg,pout_model_dbm,phase_model_deg"]
    rows += [f"{level},{pout[k]:.4f},{phase[k]:.3f},{level_pout[k]:.4f},{level_phase[k]:.3f}" for k, level in enumerate(pin)]
    (folder / "model_levels.csv").write_text("\n".join(rows) + "\n")
    rows = ["pin_dbm,pout_dbm,gain_db,phase_deg,sela_v"]
    rows += [f"{level:.2f},{curve_pout[k]:.4f},{curve_pout[k] - level:.4f},{curve_phase[k]:.3f},{points[k].sela_v:.4f}"
             for k, level in enumerate(MODEL_SWEEP_DBM)]
    (folder / "model_curve.csv").write_text("\n".join(rows) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
