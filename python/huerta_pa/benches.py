"""Drive waveforms and figure extraction for the huerta-pa testbenches."""

import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import compression, hierarchy, spectrum, stability, wrdata

FREQUENCY = 2.45e9
PERIOD = 1 / FREQUENCY
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
PROJECT_SPICE = ("spice/huerta_pa.spice", "spice/passives.spice", "spice/antenna_switch.spice")

# Compression staircase: coarse far below compression, then 0.5 dB from cell A's turn-on to the
# top, so that the stress level lands within 0.5 dB of IP1dB + 3 dB. The top level must sit 3 dB
# past the input 1 dB point at every corner, or analyse() fails.
STAIRCASE_DBM = [-10.0, -5.0, 0.0, 2.0, 3.5] + [4.5 + 0.5 * step for step in range(22)]
DWELL_CYCLES = 30
MEASURE_CYCLES = 8

# A short scout staircase in 1 dB steps runs first. It sets the top of the staircase at IP1dB + 4 dB,
# keeps whole-dB steps between IP1dB + 1 dB and IP1dB + 2.5 dB where no figure is read, and gives
# each level a dwell from the SelA drift that the scout saw at or just above it. The long dwell
# is needed where SelA rises steeply (100 cycles left 2 mV at ss_cold), and the short one holds
# the output within 0.01 dB of a 30-cycle level where SelA is flat past the 1 dB point. Below
# cell A's turn-on SelA creeps slowly over the whole staircase, so the levels there keep at least
# 30 cycles, and a scout drift of 3 mV already asks for 60.
SCOUT_DBM = [-10.0, -5.0, 0.0, 2.0] + [3.0 + step for step in range(13)]
SCOUT_CYCLES = 16
SHORT_CYCLES = 16
RISING_CYCLES = 60
LONG_CYCLES = 120
QUIET_MV = 1.0  # scout drift under which a level takes the short dwell
RISING_MV = 3.0
MOVING_MV = 10.0
FINE_PAST_IP1DB_DB = 1.0
FINE_FROM_STRESS_DB = 0.5
TOP_PAST_IP1DB_DB = 4.0

# A level counts as settled once SelA moves by less than this over its measurement window. A level
# that still drifts is held SETTLE_STRETCH times longer in the next run, at most SETTLE_RUNS runs.
SETTLE_MV = 2.0
SETTLE_STRETCH = 4
SETTLE_RUNS = 3
PAST_STRESS_LEVELS = 1  # levels kept past IP1dB + 3 dB when a staircase is run again
RAMP_CYCLES = 2
PACKET_IDLE_NS = 10.0  # the run starts from the operating point, so the bias is at rest
PACKET_CYCLES = 40
POWER_CELLS = {"b": "xpa.xb", "a": "xpa.xa"}


def open_circuit_amplitude(pin_dbm, ohms=SOURCE_OHMS):
    """Peak EMF of a source of `ohms` whose available power is pin_dbm."""
    return math.sqrt(8 * ohms * spectrum.watts(pin_dbm))


def dwells(count, dwell):
    """Dwell of each of count levels: one figure for all, or one a level."""
    if np.ndim(dwell) == 0:
        return [float(dwell)] * count
    found = [float(value) for value in dwell]
    if len(found) != count:
        raise ValueError(f"{len(found)} dwells for {count} levels")
    if any(not value > 0 for value in found):
        raise ValueError("every dwell must be positive")
    return found


def level_spans(count, dwell, start=0.0):
    """(start, end) of each level of a staircase."""
    lengths = dwells(count, dwell)
    ends = start + np.cumsum(lengths)
    return [(float(end - length), float(end)) for end, length in zip(ends, lengths)]


def staircase(levels_dbm, dwell, ramp, start=0.0):
    """PWL points (time, EMF amplitude) of available powers in dBm."""
    return amplitude_staircase([open_circuit_amplitude(level) for level in levels_dbm], dwell, ramp, start)


def amplitude_staircase(amplitudes, dwell, ramp, start=0.0):
    """PWL points (time, amplitude); level k is held to the end of its own dwell."""
    points = [(start, 0.0), (start + ramp, amplitudes[0])]
    spans = level_spans(len(amplitudes), dwell, start)
    for index, amplitude in enumerate(amplitudes):
        end = spans[index][1]
        points.append((end, amplitude))
        if index + 1 < len(amplitudes):
            points.append((end + ramp, amplitudes[index + 1]))
    return points


def pwl_line(name, points):
    body = " ".join(f"{t:.6e} {value:.6f}" for t, value in points)
    return f"{name} {name[1:]} 0 pwl({body})\n"


def figure(name, value):
    print(f"{name} = {value:.6g}")


def level_windows(count, dwell):
    """Measurement window (start, stop) at the end of each level."""
    return [(end - MEASURE_CYCLES * PERIOD, end) for _, end in level_spans(count, dwell)]


def window_drift(data, name, windows):
    """Change of a node over each window, its first RF cycle against its last."""
    drift = []
    for start, stop in windows:
        first = window_mean(data, name, start, start + PERIOD)
        last = window_mean(data, name, stop - PERIOD, stop)
        drift.append(abs(last - first))
    return np.array(drift)


def settled_run(simulate, count, dwell, node="v(xpa.sela)", limit_mv=SETTLE_MV, needed=None):
    """Runs simulate(dwells) until node drifts under limit_mv at every level.

    Levels that still drift are held longer in the next run. needed(data, dwells), if given,
    returns how many levels a further run must keep; the transient is causal, so the levels
    that it drops leave the others unchanged. Returns the data, the dwells of the levels run,
    each level's drift in volts and the count of runs, or fails after SETTLE_RUNS runs.
    """
    held = dwells(count, dwell)
    for run in range(1, SETTLE_RUNS + 1):
        data = simulate(held)
        drift = window_drift(data, node, level_windows(len(held), held))
        moving = drift >= 1e-3 * limit_mv
        if not np.any(moving):
            return data, held, drift, run
        if needed is not None:
            keep = max(1, min(len(held), int(needed(data, held))))
            held, moving = held[:keep], moving[:keep]
        held = [length * SETTLE_STRETCH if flag else length for length, flag in zip(held, moving)]
    worst = int(np.argmax(drift))
    raise ValueError(f"{node} still drifts {1e3 * drift[worst]:.2f} mV at level {worst} after "
                     f"{SETTLE_RUNS} runs")


def plan_staircase(scout_dbm, scout_drift_mv, ip1db_dbm, levels=STAIRCASE_DBM):
    """Levels of the measured staircase and each level's dwell in cycles, from a scout run.

    A level takes the dwell that the scout's drift asks for at the first scout level at or above
    it, and the short dwell only past the scout's IP1dB. Without a scout IP1dB (the scout's gain
    never fell 1 dB), every level is kept.
    """
    scout_dbm = np.asarray(scout_dbm, dtype=float)
    scout_drift_mv = np.asarray(scout_drift_mv, dtype=float)
    if scout_dbm.size != scout_drift_mv.size or np.any(np.diff(scout_dbm) <= 0):
        raise ValueError("the scout needs one drift a level and rising levels")
    chosen, cycles = [], []
    for level in levels:
        if ip1db_dbm is not None:
            if chosen and chosen[-1] >= ip1db_dbm + TOP_PAST_IP1DB_DB:
                break
            coarse = ip1db_dbm + FINE_PAST_IP1DB_DB < level < ip1db_dbm + 3.0 - FINE_FROM_STRESS_DB
            if coarse and level != round(level):
                continue
        above = min(int(np.searchsorted(scout_dbm, level - 1e-9)), scout_dbm.size - 1)
        drift = scout_drift_mv[above]
        if drift >= MOVING_MV:
            cycles.append(LONG_CYCLES)
        elif drift >= RISING_MV:
            cycles.append(RISING_CYCLES)
        elif drift >= QUIET_MV or ip1db_dbm is None or level < ip1db_dbm:
            cycles.append(DWELL_CYCLES)
        else:
            cycles.append(SHORT_CYCLES)
        chosen.append(float(level))
    return chosen, cycles


def level_powers(data, levels, dwell, vdd):
    pout, pdc = [], []
    time_s = data["time"]
    for start, stop in level_windows(len(levels), dwell):
        pout.append(spectrum.dbm(spectrum.tone_power_w(
            time_s, data["v(ant)"], FREQUENCY, start, MEASURE_CYCLES, LOAD_OHMS)))
        pdc.append(-vdd * spectrum.mean_value(time_s, data["i(vdd)"], start, stop))
    return np.array(pout), np.array(pdc)


def window_mean(data, name, start, stop):
    return spectrum.mean_value(data["time"], data[name], start, stop)


def cell_current_ma(data, inputs, start, stop):
    """Mean drain current of a power cell in mA, summed over every copy of its input devices."""
    total = 0.0
    for device in inputs:
        if device.current not in data:
            raise ValueError(f"current of {device.name} was not saved")
        total += abs(window_mean(data, device.current, start, stop))
    return 1e3 * total


def power_stacks(devices):
    return {cell: hierarchy.power_stack(devices, instance) for cell, instance in POWER_CELLS.items()}


def device_stress(data, devices, start, stop):
    """Largest |Vds| and |Vgd| over every listed MOS between start and stop.

    The gate is taken against both diffusions, since an extracted finger may name them in either
    order.
    """
    time_s = data["time"]
    inside = (time_s >= start) & (time_s <= stop)
    if np.count_nonzero(inside) < 16:
        raise ValueError(f"too few samples between {start:.3e} and {stop:.3e} s")

    def node(name):
        if name == "0":
            return 0.0
        key = f"v({name})"
        if key not in data:
            raise ValueError(f"node {name} was not saved")
        return data[key][inside]

    vds = vgd = 0.0
    worst_vds = worst_vgd = ""
    for device in devices:
        drain = node(device.drain)
        source = node(device.source)
        gate = node(device.gate)
        across = float(np.max(np.abs(drain - source)))
        gate_drain = float(max(np.max(np.abs(gate - drain)), np.max(np.abs(gate - source))))
        if across > vds:
            vds, worst_vds = across, device.name
        if gate_drain > vgd:
            vgd, worst_vgd = gate_drain, device.name
    return vds, vgd, worst_vds, worst_vgd


def stack_sum(data, pairs, start, stop):
    """Largest drain-to-input-gate voltage of any cascode and its input device, the stack's share."""
    time_s = data["time"]
    inside = (time_s >= start) & (time_s <= stop)
    worst = 0.0
    for cascode, device in pairs:
        across = data[hierarchy.voltage(cascode.drain)][inside] - data[hierarchy.voltage(device.gate)][inside]
        worst = max(worst, float(np.max(across)))
    return worst


# FUNCTION

FUNCTION_LEVELS_DBM = [-10.0, 9.0]
FUNCTION_DWELL_NS = 14.0


def function_post(folder):
    data = wrdata.read(Path(folder) / "function.txt")
    dwell = FUNCTION_DWELL_NS * 1e-9
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.0"))
    windows = level_windows(len(FUNCTION_LEVELS_DBM), dwell)

    # The deck holds its own envelope, so check that it drives the levels assumed here.
    for level, window in zip(FUNCTION_LEVELS_DBM, windows):
        drive = window_mean(data, "v(envelope)", *window)
        if not math.isclose(drive, open_circuit_amplitude(level), rel_tol=1e-3):
            raise ValueError(f"the deck's envelope is {drive:.4f} V where {level:+.1f} dBm needs "
                             f"{open_circuit_amplitude(level):.4f} V")

    pout, _ = level_powers(data, FUNCTION_LEVELS_DBM, dwell, vdd)
    low, high = windows
    vb0 = window_mean(data, "v(xpa.vb0)", *low)
    v2 = window_mean(data, "v(xpa.v2)", *low)
    sela_low = window_mean(data, "v(xpa.sela)", *low)
    sela_high = window_mean(data, "v(xpa.sela)", *high)
    span = v2 - vb0
    if span <= 0.05:
        raise ValueError(f"V2 ({v2:.3f} V) is not above VB0 ({vb0:.3f} V)")

    figure("gain_db", pout[0] - FUNCTION_LEVELS_DBM[0])
    figure("gain_high_db", pout[1] - FUNCTION_LEVELS_DBM[1])
    figure("sela_low_v", sela_low)
    figure("sela_high_v", sela_high)
    figure("sela_rest_share", abs(sela_low - vb0) / span)
    figure("sela_high_share", (sela_high - vb0) / span)


# BIAS TAPS

@dataclass(frozen=True)
class Taps:
    sela: np.ndarray
    v2: np.ndarray
    vb0: np.ndarray

    @property
    def v2_rest(self):
        return float(self.v2[0])

    @property
    def vb0_rest(self):
        return float(self.vb0[0])

    @property
    def share(self):
        """SelA's travel from rest VB0 toward rest V2; the first level is the rest."""
        return (self.sela - self.vb0_rest) / (self.v2_rest - self.vb0_rest)

    def droop(self, last):
        """Largest departure of V2 and of VB0 from rest, in percent, up to and including level last."""
        v2 = np.max(np.abs(self.v2[:last + 1] - self.v2_rest)) / self.v2_rest
        vb0 = np.max(np.abs(self.vb0[:last + 1] - self.vb0_rest)) / self.vb0_rest
        return 100 * float(v2), 100 * float(vb0)


def tap_levels(data, windows):
    """SelA, V2 and VB0 averaged over each window; the first window must be the rest level."""
    means = {name: np.array([window_mean(data, f"v(xpa.{name})", *window) for window in windows])
             for name in ("sela", "v2", "vb0")}
    if means["v2"][0] - means["vb0"][0] <= 0.05:
        raise ValueError(f"rest V2 ({means['v2'][0]:.3f} V) is not above rest VB0 ({means['vb0'][0]:.3f} V)")
    return Taps(**means)


# COMPRESSION

def project_root():
    """The project's root. signoff starts every command there, in a fault's patched copy too."""
    here = Path.cwd()
    if not (here / "spice" / "huerta_pa.spice").is_file():
        raise FileNotFoundError(f"{here} is not the project's root (no spice/huerta_pa.spice)")
    return here


def header_includes(header_text, pdk_root):
    """Files that the run's header includes from outside the PDK: leaves kept as schematics."""
    found = []
    for line in header_text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() in (".include", ".inc"):
            path = Path(words[1].strip("'\""))
            if pdk_root and path.resolve().is_relative_to(Path(pdk_root).resolve()):
                continue
            found.append(path if path.is_absolute() else project_root() / path)
    return found


def _netlist_text():
    parts = [Path(os.environ["SIGNOFF_NETLIST"]).read_text()]
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    parts += [path.read_text() for path in header_includes(header, os.environ.get("PDK_ROOT", ""))]
    parts += [(project_root() / name).read_text() for name in PROJECT_SPICE]
    return "\n".join(parts)


def _run_ngspice(deck_path, log_path):
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                                stdout=log, stderr=subprocess.STDOUT)
    text = Path(log_path).read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.I) or "timestep too small" in line]
    if result.returncode != 0 or failed:
        for line in failed:
            print(f"ngspice: {line}", file=sys.stderr)
        raise RuntimeError(f"ngspice failed on {deck_path.name}, see {log_path}")


def _compose(folder, deck_name, extra, out_name=None):
    """Header, cells, project SPICE and the bench deck, with the run's own include."""
    folder = Path(folder)
    root = project_root()
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    body = (root / "benches" / deck_name).read_text()
    title, rest = body.split("\n", 1)
    text = [title, header, f".include {os.environ['SIGNOFF_NETLIST']}"]
    text += [f".include {root / name}" for name in PROJECT_SPICE]
    text.append(extra)
    text.append(rest)
    path = folder / (out_name or deck_name)
    path.write_text("\n".join(text))
    return path


def compression_command():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    devices = hierarchy.pa_devices(_netlist_text())
    stacks = power_stacks(devices)
    inputs = stacks["b"][0] + stacks["a"][0]
    cascodes = stacks["b"][1] + stacks["a"][1]
    cell_b_currents = [device.current for device in stacks["b"][0]]
    nodes = set(hierarchy.saved_nodes(devices)) - {"xpa.sela", "xpa.v2", "xpa.vb0"}
    saves = " ".join(["v(ant)", "i(vdd)", "v(xpa.sela)", "v(xpa.v2)", "v(xpa.vb0)"] + cell_b_currents
                     + [hierarchy.voltage(node) for node in sorted(nodes)])
    pairs = [(cascode, next(device for device in inputs if device.drain == cascode.source))
             for cascode in cascodes]
    ramp = RAMP_CYCLES * PERIOD
    started = time.process_time()

    # SCOUT
    def run_staircase(levels, held, saved=saves):
        points = staircase(levels[:len(held)], held, ramp)
        extra = pwl_line("venvelope", points)
        extra += (f".control\nset tstop={sum(held) + PERIOD:.6e}\nset saved = ( {saved} )\n.endc\n"
                  f".save {saved}\n")
        deck = _compose(folder, "compression.sp", extra)
        _run_ngspice(deck, folder / "compression.log")
        return wrdata.read(folder / "compression.txt")

    scout_dwell = SCOUT_CYCLES * PERIOD
    scout = run_staircase(SCOUT_DBM, [scout_dwell] * len(SCOUT_DBM), "v(ant) i(vdd) v(xpa.sela)")
    scout_drift = window_drift(scout, "v(xpa.sela)", level_windows(len(SCOUT_DBM), scout_dwell))
    try:
        scout_ip1db = compression.analyse(np.array(SCOUT_DBM),
                                          *level_powers(scout, SCOUT_DBM, scout_dwell, vdd)).ip1db_dbm
    except ValueError:
        scout_ip1db = None
    del scout
    planned, cycles = plan_staircase(SCOUT_DBM, 1e3 * scout_drift, scout_ip1db)

    # STAIRCASE
    def simulate(held):
        return run_staircase(planned, held)

    def needed(data, held):
        levels = planned[:len(held)]
        try:
            first = compression.analyse(np.array(levels), *level_powers(data, levels, held, vdd),
                                        np.zeros(len(levels)), np.zeros(len(levels)))
        except ValueError:
            return len(held)
        return first.stress_level + 1 + PAST_STRESS_LEVELS

    data, dwell, drift, runs = settled_run(simulate, len(planned), [count * PERIOD for count in cycles],
                                           needed=needed)
    levels = planned[:len(dwell)]
    count = len(levels)
    spans = level_spans(count, dwell)
    pout, pdc = level_powers(data, levels, dwell, vdd)
    stress, power_devices, stack = [], [], []
    for start, end in spans:
        stress.append(device_stress(data, devices, start, end))
        power_devices.append((device_stress(data, cascodes, start, end)[0],
                              device_stress(data, inputs, start, end)[1]))
        stack.append(stack_sum(data, pairs, start, end))
    windows = level_windows(count, dwell)
    cell_b_ma = cell_current_ma(data, stacks["b"][0], *windows[0])
    vds = np.array([item[0] for item in stress])
    vgd = np.array([item[1] for item in stress])
    result = compression.analyse(np.array(levels), pout, pdc, vds, vgd)
    taps = tap_levels(data, windows)
    share = taps.share
    sela = taps.sela
    sela_share_ip1db = float(np.interp(result.ip1db_dbm, levels, share))
    v2_droop, vb0_droop = taps.droop(result.stress_level)
    follow = {}
    start, _ = windows[result.stress_level]
    drain = abs(spectrum.tone_phasor(data["time"], data["v(xpa.outp)"], FREQUENCY, start, MEASURE_CYCLES))
    for cell in ("b", "a"):
        node = next(device.gate for device in stacks[cell][1] if device.drain == "xpa.outp")
        gate = abs(spectrum.tone_phasor(data["time"], data[hierarchy.voltage(node)], FREQUENCY, start, MEASURE_CYCLES))
        follow[cell] = gate / drain
    del data

    # PACKET START
    # A packet that starts at IP1dB + 3 dB from idle finds G2 at V2 and SelA at VB0, so its
    # first cycles are taken as well as the settled staircase.
    packet_dbm = levels[result.stress_level]
    amplitude = open_circuit_amplitude(packet_dbm)
    idle = PACKET_IDLE_NS * 1e-9
    packet_stop = idle + PACKET_CYCLES * PERIOD
    points = [(0.0, 0.0), (idle, 0.0), (idle + PERIOD / 4, amplitude), (packet_stop, amplitude)]
    extra = pwl_line("venvelope", points)
    extra += f".control\nset tstop={packet_stop + PERIOD:.6e}\nset saved = ( {saves} )\n.endc\n.save {saves}\n"
    deck = _compose(folder, "packet_start.sp", extra)
    _run_ngspice(deck, folder / "packet_start.log")
    packet = wrdata.read(folder / "packet_start.txt")
    packet_vds, packet_vgd, packet_vds_device, packet_vgd_device = device_stress(
        packet, devices, idle, packet_stop)
    packet_cascode_vds = device_stress(packet, cascodes, idle, packet_stop)[0]
    packet_input_vgd = device_stress(packet, inputs, idle, packet_stop)[1]
    packet_stack = stack_sum(packet, pairs, idle, packet_stop)

    # FIGURES
    level = result.stress_level
    figure("gain_db", result.gain_db)
    figure("ocp1db_dbm", result.ocp1db_dbm)
    figure("ip1db_dbm", result.ip1db_dbm)
    figure("gain_flatness_db", result.flatness_db)
    figure("pae_pct", result.pae_pct)
    figure("vds_peak_v", max(result.vds_peak_v, packet_vds))
    figure("vgd_peak_v", max(result.vgd_peak_v, packet_vgd))
    counted = power_devices[:level + 1]
    figure("vds_cascode_v", max(max(item[0] for item in counted), packet_cascode_vds))
    figure("vgd_input_v", max(max(item[1] for item in counted), packet_input_vgd))
    figure("stack_sum_v", max(max(stack[:level + 1]), packet_stack))
    figure("vds_staircase_v", result.vds_peak_v)
    figure("vgd_staircase_v", result.vgd_peak_v)
    figure("vds_packet_v", packet_vds)
    figure("vgd_packet_v", packet_vgd)
    figure("stress_level_dbm", levels[level])
    figure("cell_b_ma", cell_b_ma)
    figure("sela_share_ip1db", sela_share_ip1db)
    figure("v2_rest_v", taps.v2_rest)
    figure("vb0_rest_v", taps.vb0_rest)
    figure("v2_droop_pct", v2_droop)
    figure("vb0_droop_pct", vb0_droop)
    figure("tap_droop_pct", max(v2_droop, vb0_droop))
    figure("sela_drift_mv", 1e3 * float(np.max(drift)))
    figure("settle_runs", runs)
    if scout_ip1db is not None:
        figure("scout_ip1db_dbm", scout_ip1db)
    figure("follow_b", follow["b"])
    figure("follow_a", follow["a"])
    figure("cpu_s", time.process_time() - started + _child_cpu())
    worst = max(range(level + 1), key=lambda k: stress[k][0])
    print(f"worst |Vds| {stress[worst][0]:.3f} V at {levels[worst]:+.1f} dBm in {stress[worst][2]}; "
          f"packet start {packet_vds:.3f} V in {packet_vds_device}")
    worst = max(range(level + 1), key=lambda k: stress[k][1])
    print(f"worst |Vgd| {stress[worst][1]:.3f} V at {levels[worst]:+.1f} dBm in {stress[worst][3]}; "
          f"packet start {packet_vgd:.3f} V in {packet_vgd_device}")
    pae = 100 * (spectrum.watts(pout) - spectrum.watts(np.array(levels))) / pdc
    rows = ["pin_dbm,pout_dbm,gain_db,pdc_mw,pae_pct,sela_v,sela_share,v2_v,vb0_v,sela_drift_mv,dwell_cycles,vds_v,vgd_v"]
    rows += [f"{pin},{pout[k]:.4f},{pout[k] - pin:.4f},{1e3 * pdc[k]:.3f},{pae[k]:.3f},{sela[k]:.4f},"
             f"{share[k]:.4f},{taps.v2[k]:.4f},{taps.vb0[k]:.4f},{1e3 * drift[k]:.3f},{dwell[k] / PERIOD:.0f},"
             f"{vds[k]:.4f},{vgd[k]:.4f}"
             for k, pin in enumerate(levels)]
    (folder / "levels.csv").write_text("\n".join(rows) + "\n")
    for pin, moved in zip(SCOUT_DBM, scout_drift):
        print(f"scout {pin:+6.1f} dBm  drift {1e3 * moved:.2f} mV")
    for index, pin in enumerate(levels):
        print(f"level {pin:+6.1f} dBm  pout {pout[index]:+7.2f} dBm  gain {pout[index] - pin:6.2f} dB  "
              f"pdc {1e3 * pdc[index]:6.1f} mW  sela {sela[index]:.3f} V ({share[index]:.2f})  "
              f"v2 {taps.v2[index]:.3f}  vb0 {taps.vb0[index]:.3f}  drift {1e3 * drift[index]:.2f} mV  "
              f"{dwell[index] / PERIOD:.0f} cycles  vds {vds[index]:.2f}  vgd {vgd[index]:.2f}")


def _child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


# QUIESCENT

QUIESCENT_WINDOW_NS = (1300.0, 1500.0)
QUIESCENT_EARLY_NS = (1100.0, 1300.0)


def quiescent_command():
    folder = Path(os.environ["SIGNOFF_DIR"])
    devices = hierarchy.pa_devices(_netlist_text())
    stacks = power_stacks(devices)
    blocks = {
        "cell_b_ma": stacks["b"][0],
        "cell_a_ma": stacks["a"][0],
        "divider_ma": hierarchy.grounded(hierarchy.cell_devices(devices, "xpa.xdivider")),
        "adaptive_ma": hierarchy.grounded(hierarchy.cell_devices(devices, "xpa.xadaptive")),
    }
    nodes = ["vdd", "xpa.vpol", "xpa.sela", "xpa.vb0", "xpa.v2", "xpa.v1"]
    saves = ["i(vdd)"] + [f"v({node})" for node in nodes]
    saves += [device.current for group in blocks.values() for device in group]
    extra = f".control\nset saved = ( {' '.join(saves)} )\n.endc\n.save {' '.join(saves)}\n"
    deck = _compose(folder, "quiescent.sp", extra)
    _run_ngspice(deck, folder / "quiescent.log")
    data = wrdata.read(folder / "quiescent.txt")
    window = tuple(1e-9 * edge for edge in QUIESCENT_WINDOW_NS)
    early = tuple(1e-9 * edge for edge in QUIESCENT_EARLY_NS)

    idd = -window_mean(data, "i(vdd)", *window)
    idd_early = -window_mean(data, "i(vdd)", *early)
    vdd = window_mean(data, "v(vdd)", *window)
    figure("pdc_mw", 1e3 * idd * vdd)
    figure("settle_pct", 100 * abs(idd - idd_early) / abs(idd))
    for name, group in blocks.items():
        figure(name, cell_current_ma(data, group, *window))
    figure("vpol_v", window_mean(data, "v(xpa.vpol)", *window))
    figure("v1_v", window_mean(data, "v(xpa.v1)", *window))
    figure("v2_v", window_mean(data, "v(xpa.v2)", *window))
    figure("vb0_v", window_mean(data, "v(xpa.vb0)", *window))
    figure("sela_rest_v", window_mean(data, "v(xpa.sela)", *window))


# SPARAM

def read_sparam(path):
    """Frequency and the (N, 4, 4) S-matrix that the sparam deck writes, ports INP INN OUTP OUTN."""
    data = wrdata.read(path)
    frequency = np.real(data["frequency"])
    s = np.empty((frequency.size, 4, 4), complex)
    for row in range(4):
        for column in range(4):
            s[:, row, column] = data[f"S_{row + 1}_{column + 1}"]
    return frequency, s


def sparam_post(folder):
    folder = Path(folder)
    worst = {}
    for state in ("rest", "forced"):
        frequency, s = read_sparam(folder / f"sparam_{state}.txt")
        summary = stability.summary(frequency, s)
        for key, value in summary.items():
            figure(f"{key}_{state}", value)
        figure(f"f_stable_down_to_{state}", stability.stable_down_to(frequency, s))
        for key in ("k_min", "k_cm_min"):
            worst[key] = min(worst.get(key, math.inf), summary[key])
        for key in ("delta_max", "delta_cm_max"):
            worst[key] = max(worst.get(key, -math.inf), summary[key])
    figure("k_min", worst["k_min"])
    figure("delta_max", worst["delta_max"])
    figure("k_cm_min", worst["k_cm_min"])
    figure("delta_cm_max", worst["delta_cm_max"])


# BACKOFF

BACKOFF_LEVELS_DBM = [-10.0, -6.0, -3.0, 0.0, 2.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.0, 13.0, 14.0]
BACKOFF_DWELL_CYCLES = 30
BACKOFF_DB = 6.0

# Cell A's states, set on M2's gate G2. Forced on ties G2 to VSS, as the high-gain input does in
# the product; held off ties it to V2, a bench condition.
BACKOFF_TIES = {
    "adaptive": "",
    "forced": "rtie xpa.xadaptive.g2 0 1\n",
    "held": "rtie xpa.xadaptive.g2 xpa.v2 1\n",
}


def backoff_command():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    started = time.process_time()
    levels = np.array(BACKOFF_LEVELS_DBM)
    count = levels.size
    saves = "v(ant) i(vdd) v(xpa.sela) v(xpa.v2) v(xpa.vb0)"
    curves, worst_drift = {}, 0.0
    for state, tie in BACKOFF_TIES.items():
        def simulate(held):
            points = staircase(BACKOFF_LEVELS_DBM, held, RAMP_CYCLES * PERIOD)
            extra = pwl_line("venvelope", points) + tie
            extra += (f".control\nset tstop={sum(held) + PERIOD:.6e}\nset saved = ( {saves} )\n"
                      f"set output = backoff_{state}.txt\n.endc\n.save {saves}\n")
            deck = _compose(folder, "backoff.sp", extra, f"backoff_{state}.sp")
            _run_ngspice(deck, folder / f"backoff_{state}.log")
            return wrdata.read(folder / f"backoff_{state}.txt")

        data, dwell, drift, runs = settled_run(simulate, count, BACKOFF_DWELL_CYCLES * PERIOD)
        worst_drift = max(worst_drift, float(np.max(drift)))
        pout, pdc = level_powers(data, BACKOFF_LEVELS_DBM, dwell, vdd)
        taps = tap_levels(data, level_windows(count, dwell))
        pae = 100 * (spectrum.watts(pout) - spectrum.watts(levels)) / pdc
        curves[state] = (pout, pae, pdc / vdd, taps.share, compression.analyse(levels, pout, pdc))
        figure(f"settle_runs_{state}", runs)

    target = curves["adaptive"][4].ocp1db_dbm - BACKOFF_DB
    at_target = {}
    for state, (pout, efficiency, current, share, result) in curves.items():
        if np.any(np.diff(pout) <= 0) or not pout[0] <= target <= pout[-1]:
            raise ValueError(f"{state}: output power does not pass {target:.2f} dBm monotonically")
        at_target[state] = {
            "pae": float(np.interp(target, pout, efficiency)),
            "current": float(np.interp(target, pout, current)),
            "share": float(np.interp(target, pout, share)),
        }
        figure(f"ocp1db_{state}_dbm", result.ocp1db_dbm)
        figure(f"gain_{state}_db", result.gain_db)
        figure(f"pae_{state}_pct", at_target[state]["pae"])

    figure("pout_backoff_dbm", target)
    figure("pae_gain_pct", at_target["adaptive"]["pae"] - at_target["forced"]["pae"])
    figure("ocp1db_gain_db", curves["adaptive"][4].ocp1db_dbm - curves["held"][4].ocp1db_dbm)
    figure("idd_forced_extra_ma", 1e3 * (at_target["forced"]["current"] - at_target["adaptive"]["current"]))
    figure("sela_share_backoff", at_target["adaptive"]["share"])
    figure("sela_drift_mv", 1e3 * worst_drift)
    figure("cpu_s", time.process_time() - started + _child_cpu())


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        raise SystemExit("usage: python3 -m huerta_pa.benches function|compression|quiescent|sparam|backoff [FOLDER]")
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    actions = {
        "function": lambda: function_post(folder),
        "compression": compression_command,
        "sparam": lambda: sparam_post(folder),
        "quiescent": quiescent_command,
        "backoff": backoff_command,
    }
    if argv[0] not in actions:
        raise SystemExit(f"unknown bench {argv[0]}")
    actions[argv[0]]()


if __name__ == "__main__":
    main()
