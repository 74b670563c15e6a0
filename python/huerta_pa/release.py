"""SelA attack and release of the adaptive bias cell on a +10 dBm burst."""

import argparse
import os
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import hierarchy, spectrum, wrdata
from .benches import PERIOD, _child_cpu, _compose, _netlist_text, _run_ngspice, figure, open_circuit_amplitude, pwl_line

SOURCE_OHMS = 200.0  # differential, as in the turn-on bench
BURST_DBM = 10.0  # available from SOURCE_OHMS, a harder gate swing than the PA's input 1 dB point
RAMP_CYCLES = 2
REST_NS = 30.0
BURST_NS = 200.0
RELEASE_NS = 150.0
WINDOW_NS = 10.0  # rest and settled levels are averaged over this long
SETTLED_SHARE = 0.02
ATTACK_SHARE = 0.9
DECAY_SHARE = 0.1
MINIMUM_RISE_V = 0.02

CELL = "pa_adaptive_bias"
INSTANCE = "xadaptive"
PORTS = ("inp", "inn", "v1", "v2", "vb0", "sela", "0")


@dataclass(frozen=True)
class Release:
    rest_v: float
    settled_v: float
    attack_ns: float
    decay_ns: float
    overshoot_pct: float


def burst(amplitude, start, stop, ramp):
    return [(0.0, 0.0), (start, 0.0), (start + ramp, amplitude), (stop, amplitude), (stop + ramp, 0.0)]


def ripple_free(time_s, value, period=PERIOD, points_per_period=32):
    """Uniform grid and the value averaged over one RF period centred on each point."""
    time_s = np.asarray(time_s, dtype=float)
    value = np.asarray(value, dtype=float)
    if time_s.ndim != 1 or value.shape != time_s.shape or time_s.size < 2:
        raise ValueError("time and value must be 1-D of equal length, at least 2 points")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(value))):
        raise ValueError("waveform contains NaN or inf")
    if np.any(np.diff(time_s) <= 0):
        raise ValueError("time is not strictly increasing")
    step = period / points_per_period
    grid = np.arange(time_s[0], time_s[-1], step)
    samples = np.interp(grid, time_s, value)
    if grid.size <= points_per_period:
        raise ValueError("waveform is shorter than one RF period")
    kernel = np.ones(points_per_period) / points_per_period
    averaged = np.convolve(samples, kernel, mode="valid")
    centre = grid[: averaged.size] + (points_per_period - 1) * step / 2
    return centre, averaged


def first_crossing(time_s, value, level, after, rising):
    """First time after `after` at which value reaches level, interpolated between samples."""
    inside = time_s >= after
    times, values = time_s[inside], value[inside]
    beyond = values >= level if rising else values <= level
    if not np.any(beyond):
        return None
    index = int(np.argmax(beyond))
    if index == 0:
        return float(times[0])
    t0, t1 = times[index - 1], times[index]
    v0, v1 = values[index - 1], values[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def measure(time_s, sela, start, stop, window=WINDOW_NS * 1e-9):
    """Attack from the burst's start to 90 % of SelA's rise, decay from its end to 10 % left."""
    time_s = np.asarray(time_s, dtype=float)
    sela = np.asarray(sela, dtype=float)
    if not time_s.size or not (time_s[0] <= start - window and stop + window <= time_s[-1]):
        raise ValueError("the waveform does not cover the rest, the burst and the release")
    rest = spectrum.mean_value(time_s, sela, start - window, start)
    settled = spectrum.mean_value(time_s, sela, stop - window, stop)
    earlier = spectrum.mean_value(time_s, sela, stop - 2 * window, stop - window)
    rise = settled - rest
    if rise < MINIMUM_RISE_V:
        raise ValueError(f"SelA rose by {1e3 * rise:.1f} mV during the burst")
    if abs(settled - earlier) > SETTLED_SHARE * rise:
        raise ValueError(f"SelA has not settled by the burst's end ({1e3 * (settled - earlier):+.1f} mV "
                         f"over its last {1e9 * window:.0f} ns)")

    grid, smooth = ripple_free(time_s, sela)
    attack = first_crossing(grid, smooth, rest + ATTACK_SHARE * rise, start, rising=True)
    decay = first_crossing(grid, smooth, rest + DECAY_SHARE * rise, stop, rising=False)
    if attack is None or attack > stop:
        raise ValueError("SelA never reached 90 % of its rise during the burst")
    if decay is None:
        raise ValueError("SelA never fell to 10 % of its rise after the burst")
    overshoot = 100 * (float(np.max(smooth[grid >= start])) - settled) / rise
    return Release(rest, settled, 1e9 * (attack - start), 1e9 * (decay - stop), overshoot)


def discharge_devices(devices, sela="sela", vb0="vb0"):
    """Every MOS whose channel runs between SELA and VB0, found by its nets, not its name."""
    return [device for device in devices if {device.drain, device.source} == {sela, vb0}]


def oriented_current(data, devices, sela="sela"):
    """Sum of the channel currents, each signed so that copies drawn either way round add up."""
    total = 0.0
    for device in devices:
        if device.current not in data:
            raise ValueError(f"current of {device.name} was not saved")
        total = total + (1.0 if device.drain == sela else -1.0) * np.asarray(data[device.current])
    return total


def release_command(without_discharge=False):
    folder = Path(os.environ["SIGNOFF_DIR"])
    started = time.process_time()
    cells = hierarchy.read_subcircuits(_netlist_text())
    devices = hierarchy.mos_devices(cells, CELL, INSTANCE, list(PORTS))
    discharge = discharge_devices(devices)
    if without_discharge and discharge:
        raise ValueError(f"{' '.join(device.name for device in discharge)} still join SELA to VB0")
    if not without_discharge and not discharge:
        raise ValueError(f"no MOS of {CELL} joins SELA to VB0")

    # BURST
    amplitude = open_circuit_amplitude(BURST_DBM, ohms=SOURCE_OHMS)
    start = REST_NS * 1e-9
    stop = start + BURST_NS * 1e-9
    end = stop + RELEASE_NS * 1e-9
    points = burst(amplitude, start, stop, RAMP_CYCLES * PERIOD)
    saves = " ".join(["v(sela)", "v(vb0)", "v(v2)", "v(envelope)"] + [device.current for device in discharge])
    extra = pwl_line("venvelope", points)
    extra += f".control\nset tstop={end:.6e}\nset saved = ( {saves} )\n.endc\n.save {saves}\n"
    deck = _compose(folder, "release.sp", extra)
    _run_ngspice(deck, folder / "release.log")
    data = wrdata.read(folder / "release.txt")

    # FIGURES
    drive = spectrum.mean_value(data["time"], data["v(envelope)"], stop - WINDOW_NS * 1e-9, stop)
    if not np.isclose(drive, amplitude, rtol=1e-3):
        raise ValueError(f"the burst's EMF is {drive:.4f} V where {BURST_DBM:+.1f} dBm needs {amplitude:.4f} V")
    result = measure(data["time"], data["v(sela)"], start, stop)
    # The taps sag and lift under the burst's current, so the share is taken against their levels
    # in the same window, as the compression bench takes it.
    settled = (stop - WINDOW_NS * 1e-9, stop)
    vb0 = spectrum.mean_value(data["time"], data["v(vb0)"], *settled)
    v2 = spectrum.mean_value(data["time"], data["v(v2)"], *settled)
    m3_peak = float(np.max(np.abs(oriented_current(data, discharge)))) if discharge else 0.0
    figure("sela_attack_ns", result.attack_ns)
    figure("sela_decay_ns", result.decay_ns)
    figure("m3_peak_ua", 1e6 * m3_peak)
    figure("sela_rest_v", result.rest_v)
    figure("sela_burst_v", result.settled_v)
    figure("sela_share", (result.settled_v - vb0) / (v2 - vb0))
    figure("sela_overshoot_pct", result.overshoot_pct)
    figure("cpu_s", time.process_time() - started + _child_cpu())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m huerta_pa.release")
    parser.add_argument("--without-discharge", action="store_true",
                        help="the netlist has no device between SELA and VB0, and must not")
    arguments = parser.parse_args(argv)
    release_command(arguments.without_discharge)


if __name__ == "__main__":
    main()
