import cmath
import math

import numpy as np
import pytest

from huerta_pa import spectrum

F0 = 2.45e9
PERIOD = 1 / F0


def jittered_time(stop, points_per_period=300, seed=7):
    # Non-uniform steps between 0.3x and 1.7x nominal, like an ngspice transient.
    rng = np.random.default_rng(seed)
    nominal = PERIOD / points_per_period
    steps = nominal * rng.uniform(0.3, 1.7, size=int(2 * stop / nominal))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


TIME = jittered_time(30 * PERIOD)


def tone(amplitude, phase, frequency=F0, offset=0.0):
    return offset + amplitude * np.cos(2 * np.pi * frequency * TIME + phase)


# TONE PHASOR

def test_grid_is_non_uniform():
    steps = np.diff(TIME)
    assert steps.max() / steps.min() > 3


def test_phasor_amplitude_and_phase():
    value = tone(0.8, 0.6, offset=1.5) + tone(0.3, -1.0, frequency=2 * F0)
    # The window starts off a period boundary, and the phase still refers to t = 0.
    phasor = spectrum.tone_phasor(TIME, value, F0, t_start=10.3 * PERIOD, cycles=8)

    assert abs(phasor) == pytest.approx(0.8, rel=1e-3)
    assert cmath.phase(phasor) == pytest.approx(0.6, abs=2e-3)


def test_phasor_phase_sign_and_second_harmonic():
    value = tone(0.8, -0.6) + tone(0.3, 1.1, frequency=2 * F0)

    fundamental = spectrum.tone_phasor(TIME, value, F0, 5 * PERIOD, 10)
    second = spectrum.tone_phasor(TIME, value, 2 * F0, 5 * PERIOD, 20)

    assert cmath.phase(fundamental) == pytest.approx(-0.6, abs=2e-3)
    assert abs(second) == pytest.approx(0.3, rel=2e-3)
    assert cmath.phase(second) == pytest.approx(1.1, abs=5e-3)


def test_window_start_matters():
    # A tone that starts at 15 periods is seen only by a window after it.
    value = np.where(TIME >= 15 * PERIOD, tone(0.5, 0.0), 0.0)

    early = spectrum.tone_phasor(TIME, value, F0, 2 * PERIOD, 10)
    late = spectrum.tone_phasor(TIME, value, F0, 18 * PERIOD, 10)

    assert abs(early) < 1e-3
    assert abs(late) == pytest.approx(0.5, rel=1e-3)


# TONE POWER

def test_power_of_known_sine():
    # 2 V peak across 50 ohm is 40 mW (16.0206 dBm).
    power = spectrum.tone_power_w(TIME, tone(2.0, 0.3), F0, 4 * PERIOD, 20, 50.0)
    assert spectrum.dbm(power) == pytest.approx(16.0206, abs=0.01)


def test_power_half_amplitude_and_wrong_resistance_differ():
    full = spectrum.tone_power_w(TIME, tone(2.0, 0.3), F0, 4 * PERIOD, 20, 50.0)
    half = spectrum.tone_power_w(TIME, tone(1.0, 0.3), F0, 4 * PERIOD, 20, 50.0)
    doubled_load = spectrum.tone_power_w(TIME, tone(2.0, 0.3), F0, 4 * PERIOD, 20, 100.0)

    assert spectrum.dbm(full) - spectrum.dbm(half) == pytest.approx(6.0206, abs=0.01)
    assert spectrum.dbm(full) - spectrum.dbm(doubled_load) == pytest.approx(3.0103, abs=0.01)


@pytest.mark.parametrize("t_start, cycles", [
    (25 * PERIOD, 6),
    (-PERIOD, 4),
    (2 * PERIOD, 0),
    (2 * PERIOD, 2.5),
])
def test_bad_window_fails(t_start, cycles):
    with pytest.raises(ValueError):
        spectrum.tone_phasor(TIME, tone(1.0, 0.0), F0, t_start, cycles)


def test_window_to_last_sample_is_accepted():
    time = np.linspace(0, 10 * PERIOD, 4001)
    value = np.cos(2 * np.pi * F0 * time)
    assert abs(spectrum.tone_phasor(time, value, F0, 0.0, 10)) == pytest.approx(1.0, rel=1e-4)


def test_bad_waveform_fails():
    value = tone(1.0, 0.0)
    shuffled = TIME.copy()
    shuffled[[100, 101]] = shuffled[[101, 100]]
    repeated = TIME.copy()
    repeated[50] = repeated[49]
    garbled = value.copy()
    garbled[200] = np.nan

    for time, samples in [(shuffled, value), (repeated, value), (TIME, garbled),
                          (TIME, value[:-1])]:
        with pytest.raises(ValueError):
            spectrum.tone_phasor(time, samples, F0, PERIOD, 4)
    for frequency in (0.0, -F0, math.nan):
        with pytest.raises(ValueError):
            spectrum.tone_phasor(TIME, value, frequency, PERIOD, 4)
    for resistance in (0.0, -50.0):
        with pytest.raises(ValueError):
            spectrum.tone_power_w(TIME, value, F0, PERIOD, 4, resistance)


# MEAN VALUE

def test_mean_of_ramp_over_window():
    # i(t) = 10 mA + 2 mA * t / 1 ns, so the mean over 1..3 ns is 14 mA.
    time = np.array([0.0, 0.4e-9, 1.7e-9, 2.2e-9, 2.9e-9, 4.0e-9])
    current = 10e-3 + 2e-3 * time / 1e-9

    assert spectrum.mean_value(time, current, 1e-9, 3e-9) == pytest.approx(14e-3, rel=1e-12)
    assert spectrum.mean_value(time, current, 3e-9, 4e-9) == pytest.approx(17e-3, rel=1e-12)


def test_mean_of_sine_plus_offset():
    value = tone(0.7, 0.2, offset=-0.25)
    assert spectrum.mean_value(TIME, value, 3 * PERIOD, 23 * PERIOD) == pytest.approx(
        -0.25, abs=1e-4)


@pytest.mark.parametrize("t_start, t_stop", [
    (2e-9, 2e-9),
    (3e-9, 2e-9),
    (-1e-9, 2e-9),
    (1e-9, 5e-9),
])
def test_bad_mean_window_fails(t_start, t_stop):
    time = np.array([0.0, 1e-9, 2e-9, 4e-9])
    with pytest.raises(ValueError):
        spectrum.mean_value(time, np.ones(4), t_start, t_stop)


# DBM CONVERSION

def test_dbm_and_watts():
    assert spectrum.dbm(1e-3) == pytest.approx(0.0, abs=1e-12)
    assert spectrum.dbm(0.1) == pytest.approx(20.0, abs=1e-12)
    assert spectrum.watts(-10.0) == pytest.approx(1e-4, rel=1e-12)
    assert spectrum.watts(spectrum.dbm(0.0321)) == pytest.approx(0.0321, rel=1e-12)
    np.testing.assert_allclose(spectrum.dbm(np.array([1e-3, 1e-2])), [0.0, 10.0])


@pytest.mark.parametrize("power", [0.0, -1e-3, math.nan, [1e-3, 0.0]])
def test_dbm_of_non_positive_power_fails(power):
    with pytest.raises(ValueError):
        spectrum.dbm(power)


def test_watts_of_non_finite_level_fails():
    with pytest.raises(ValueError):
        spectrum.watts(math.inf)
