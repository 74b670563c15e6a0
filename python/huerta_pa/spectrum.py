"""Single-tone and average measurements on ngspice transient waveforms."""

import math

import numpy as np


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise ValueError(f"time {time.shape} and value {value.shape} must be 1-D of equal length")
    if time.size < 2:
        raise ValueError("waveform needs at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform contains NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, value


def _positive(name, number):
    number = float(number)
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be positive and finite, got {number}")
    return number


def tone_phasor(time, value, frequency, t_start, cycles, points_per_cycle=64):
    time, value = _waveform(time, value)
    frequency = _positive("frequency", frequency)
    t_start = float(t_start)
    if not math.isfinite(t_start):
        raise ValueError(f"t_start must be finite, got {t_start}")
    if cycles != int(cycles) or cycles < 1:
        raise ValueError(f"cycles must be a whole number >= 1, got {cycles}")
    if points_per_cycle != int(points_per_cycle) or points_per_cycle < 4:
        raise ValueError(f"points_per_cycle must be a whole number >= 4, got {points_per_cycle}")
    cycles = int(cycles)
    points_per_cycle = int(points_per_cycle)

    # WINDOW
    period = 1.0 / frequency
    t_stop = t_start + cycles * period
    slack = 1e-9 * period
    if t_start < time[0] - slack or t_stop > time[-1] + slack:
        raise ValueError(
            f"window {t_start:.6g}..{t_stop:.6g} s runs past the data "
            f"{time[0]:.6g}..{time[-1]:.6g} s")

    # UNIFORM RESAMPLE AND DFT BIN
    count = cycles * points_per_cycle
    grid = t_start + np.arange(count) * (period / points_per_cycle)
    samples = np.interp(grid, time, value)
    # The kernel uses absolute time, so the phase refers to t = 0 and not to t_start.
    kernel = np.exp(-2j * np.pi * frequency * grid)
    return complex(2.0 / count * np.sum(samples * kernel))


def tone_power_w(time, value, frequency, t_start, cycles, resistance):
    resistance = _positive("resistance", resistance)
    amplitude = tone_phasor(time, value, frequency, t_start, cycles)
    return abs(amplitude) ** 2 / (2.0 * resistance)


def mean_value(time, value, t_start, t_stop):
    time, value = _waveform(time, value)
    t_start = float(t_start)
    t_stop = float(t_stop)
    if not (math.isfinite(t_start) and math.isfinite(t_stop)) or t_stop <= t_start:
        raise ValueError(f"empty window {t_start:.6g}..{t_stop:.6g} s")
    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(
            f"window {t_start:.6g}..{t_stop:.6g} s lies outside the data "
            f"{time[0]:.6g}..{time[-1]:.6g} s")

    inside = (time > t_start) & (time < t_stop)
    points = np.concatenate(([t_start], time[inside], [t_stop]))
    samples = np.interp(points, time, value)
    return float(np.trapezoid(samples, points) / (t_stop - t_start))


def dbm(watts):
    power = np.asarray(watts, dtype=float)
    if not np.all(np.isfinite(power)) or np.any(power <= 0):
        raise ValueError(f"power must be positive and finite to convert to dBm, got {watts}")
    level = 10.0 * np.log10(power * 1e3)
    return float(level) if level.ndim == 0 else level


def watts(dbm):
    level = np.asarray(dbm, dtype=float)
    if not np.all(np.isfinite(level)):
        raise ValueError(f"dBm level must be finite, got {dbm}")
    power = 1e-3 * 10.0 ** (level / 10.0)
    return float(power) if power.ndim == 0 else power
