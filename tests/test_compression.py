import math

import numpy as np
import pytest

from huerta_pa import compression

# Ladder used by most cases: -10..10 dBm in 2 dB steps, a flat 10 dB gain up to 0 dBm and
# then 0.3 dB less per dB of drive, so the 1 dB point is at 10/3 dBm, between 2 and 4 dBm.
PIN = np.arange(-10.0, 10.5, 2.0)
GAIN = np.where(PIN <= 0, 10.0, 10.0 - 0.3 * PIN)
IP1DB = 10.0 / 3.0


def pae_line(pin):
    return 30.0 + 2.0 * pin  # percent, linear in pin so interpolation is exact


def supply(pin, gain, pae_pct=None):
    # DC power that gives the wanted PAE at every level.
    pae_pct = pae_line(pin) if pae_pct is None else pae_pct
    pout_w = 1e-3 * 10 ** ((pin + gain) / 10)
    pin_w = 1e-3 * 10 ** (pin / 10)
    return (pout_w - pin_w) / (pae_pct / 100)


def run(pin=PIN, gain=GAIN, **options):
    return compression.analyse(pin, pin + gain, supply(pin, gain), **options)


# ONE DB POINT

def test_piecewise_ladder():
    result = run()

    assert result.gain_db == pytest.approx(10.0, abs=1e-12)
    assert result.ip1db_dbm == pytest.approx(IP1DB, abs=1e-9)
    assert result.ocp1db_dbm == pytest.approx(IP1DB + 9.0, abs=1e-9)
    assert result.flatness_db == pytest.approx(1.0, abs=1e-12)
    assert result.stress_level == 9
    assert result.vds_peak_v is None
    assert result.vgd_peak_v is None


def test_rapp_ladder_matches_analytic_point():
    # Rapp model in power, smoothness 2, 12 dB gain, 20 dBm saturation.
    smoothness = 2.0
    pin = np.arange(-20.0, 12.01, 0.5)
    linear_w = 1e-3 * 10 ** ((pin + 12.0) / 10)
    saturation_w = 0.1
    pout_w = linear_w / (1 + (linear_w / saturation_w) ** smoothness) ** (1 / smoothness)
    pout = 10 * np.log10(pout_w / 1e-3)
    expected = 20.0 - 12.0 + 10 / smoothness * math.log10(10 ** (smoothness / 10) - 1)

    result = compression.analyse(pin, pout, np.full(pin.size, 0.5))

    assert result.gain_db == pytest.approx(pout[0] - pin[0], abs=1e-12)
    assert result.gain_db == pytest.approx(12.0, abs=0.01)
    assert result.ip1db_dbm == pytest.approx(expected, abs=0.05)
    assert result.ocp1db_dbm == pytest.approx(expected + 11.0, abs=0.06)


def test_small_signal_gain_is_first_level():
    gain = GAIN.copy()
    gain[0] = 10.2  # 9.2 dB is then the 1 dB target, crossed between 0 and 2 dBm

    result = run(gain=gain)

    assert result.gain_db == pytest.approx(10.2, abs=1e-12)
    assert result.ip1db_dbm == pytest.approx(8.0 / 3.0, abs=1e-9)
    assert result.ocp1db_dbm == pytest.approx(8.0 / 3.0 + 9.2, abs=1e-9)


def test_first_crossing_is_taken():
    gain = GAIN.copy()
    gain[3] = 8.9  # dip at -4 dBm that recovers at -2 dBm

    result = run(gain=gain)

    assert result.ip1db_dbm == pytest.approx(-6.0 + 2.0 / 1.1, abs=1e-9)


def test_level_exactly_one_db_down():
    gain = np.array([10.0, 10.0, 9.0, 8.0])
    result = run(pin=np.array([0.0, 1.0, 2.0, 3.0]), gain=gain)
    assert result.ip1db_dbm == pytest.approx(2.0, abs=1e-12)


# FLATNESS

def with_bumps(bumps):
    gain = GAIN.copy()
    for index, value in bumps.items():
        gain[index] = value
    return gain


def test_expansion_larger_than_compression_sets_flatness():
    assert run(gain=with_bumps({1: 11.3})).flatness_db == pytest.approx(1.3, abs=1e-9)


def test_expansion_on_last_level_before_the_point():
    # 11.3 dB at 2 dBm moves the crossing to 2 + 2 * 2.3 / 2.5 dBm.
    result = run(gain=with_bumps({6: 11.3}))

    assert result.ip1db_dbm == pytest.approx(3.84, abs=1e-9)
    assert result.flatness_db == pytest.approx(1.3, abs=1e-9)


@pytest.mark.parametrize("bumps, expected", [
    ({2: 11.4, 4: 11.2}, 1.4),
    ({2: 11.2, 4: 11.4}, 1.4),
    ({2: 9.1, 4: 10.6}, 1.0),
    ({2: 10.6, 4: 9.1}, 1.0),
])
def test_worst_departure_in_either_order(bumps, expected):
    assert run(gain=with_bumps(bumps)).flatness_db == pytest.approx(expected, abs=1e-9)


def test_departure_past_the_point_is_ignored():
    # Gain recovers to 12 dB at 8 dBm after the 1 dB point.
    result = run(gain=with_bumps({9: 12.0}))

    assert result.ip1db_dbm == pytest.approx(IP1DB, abs=1e-9)
    assert result.flatness_db == pytest.approx(1.0, abs=1e-12)


# EFFICIENCY

def test_pae_at_ocp1db():
    result = run()
    assert result.pae_pct == pytest.approx(pae_line(IP1DB), rel=1e-9)


def test_pae_follows_supply_and_subtracts_drive():
    pout = PIN + GAIN
    pdc = supply(PIN, GAIN)

    doubled = compression.analyse(PIN, pout, 2 * pdc)
    drive_ignored = 100 * 1e-3 * 10 ** (pout / 10) / pdc

    assert doubled.pae_pct == pytest.approx(pae_line(IP1DB) / 2, rel=1e-9)
    assert np.interp(IP1DB, PIN, drive_ignored) > 1.08 * pae_line(IP1DB)


# STRESS

STRESS_VDS = np.array([1.0, 1.1, 1.2, 1.4, 1.6, 1.9, 2.2, 2.6, 3.0, 3.4, 3.9])


def test_stress_includes_the_level_past_the_window_and_not_beyond():
    # ip1db + 3 dB = 6.33 dBm, so the 8 dBm level (index 9) is the last one counted.
    vgd = np.array([0.5, 0.7, 2.0, 3.1, 1.0, 1.2, 1.5, 1.8, 2.1, 2.4, 3.5])

    result = run(vds_peak_v=STRESS_VDS, vgd_peak_v=vgd)

    assert result.stress_level == 9
    assert result.vds_peak_v == pytest.approx(3.4)
    assert result.vgd_peak_v == pytest.approx(3.1)


def test_stress_worst_on_the_last_counted_level():
    vgd = np.array([0.5, 0.7, 2.0, 3.0, 1.0, 1.2, 1.5, 1.8, 2.1, 3.3, 3.5])
    assert run(vgd_peak_v=vgd).vgd_peak_v == pytest.approx(3.3)


def test_stress_boundary_on_a_level():
    # Slope 1/3 dB per dB puts ip1db at exactly 3 dBm, so 6 dBm (index 8) closes the window.
    gain = np.where(PIN <= 0, 10.0, 10.0 - PIN / 3)

    result = run(gain=gain, vds_peak_v=STRESS_VDS)

    assert result.ip1db_dbm == pytest.approx(3.0, abs=1e-12)
    assert result.stress_level == 8
    assert result.vds_peak_v == pytest.approx(3.0)


def test_stress_window_follows_past_db():
    result = run(vds_peak_v=STRESS_VDS, past_db=5.0)

    assert result.stress_level == 10
    assert result.vds_peak_v == pytest.approx(3.9)
    assert result.vgd_peak_v is None


def test_ladder_that_stops_short():
    short = PIN <= 6.0
    pin, gain = PIN[short], GAIN[short]

    with pytest.raises(ValueError, match="stops short"):
        run(pin=pin, gain=gain, vds_peak_v=STRESS_VDS[short])
    with pytest.raises(ValueError, match="stops short"):
        run(pin=pin, gain=gain, vgd_peak_v=STRESS_VDS[short])

    result = run(pin=pin, gain=gain)
    assert result.stress_level is None
    assert result.ip1db_dbm == pytest.approx(IP1DB, abs=1e-9)


# BAD INPUT

def test_no_compression_fails():
    gain = np.full(PIN.size, 10.0)
    gain[-1] = 9.05
    with pytest.raises(ValueError, match="never falls"):
        run(gain=gain)


@pytest.mark.parametrize("pin", [
    np.array([-10.0, -8.0, -8.0, 0.0, 4.0]),
    np.array([-10.0, -6.0, -8.0, 0.0, 4.0]),
    np.array([4.0, 0.0, -8.0, -6.0, -10.0]),
])
def test_pin_out_of_order_fails(pin):
    gain = np.array([10.0, 10.0, 10.0, 9.5, 8.0])
    with pytest.raises(ValueError, match="increasing"):
        compression.analyse(pin, pin + gain, np.ones(5))


def test_too_few_levels_fail():
    with pytest.raises(ValueError, match="at least 3"):
        compression.analyse([0.0, 5.0], [10.0, 12.0], [1.0, 1.0])


def test_bad_arrays_fail():
    pout = PIN + GAIN
    pdc = supply(PIN, GAIN)
    garbled = pout.copy()
    garbled[4] = np.nan

    cases = [
        dict(pout_dbm=pout[:-1], pdc_w=pdc),
        dict(pout_dbm=pout, pdc_w=pdc[:-1]),
        dict(pout_dbm=garbled, pdc_w=pdc),
        dict(pout_dbm=pout, pdc_w=np.where(PIN == 0, 0.0, pdc)),
        dict(pout_dbm=pout, pdc_w=-pdc),
        dict(pout_dbm=pout, pdc_w=pdc, vds_peak_v=STRESS_VDS[:-1]),
        dict(pout_dbm=pout, pdc_w=pdc, vgd_peak_v=-STRESS_VDS),
        dict(pout_dbm=pout, pdc_w=pdc, vds_peak_v=np.where(PIN == 0, np.inf, STRESS_VDS)),
        dict(pout_dbm=pout, pdc_w=pdc, past_db=-1.0),
    ]
    for case in cases:
        with pytest.raises(ValueError):
            compression.analyse(PIN, **case)
