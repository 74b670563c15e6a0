import math

import numpy as np
import pytest

from huerta_pa import hierarchy, release
from huerta_pa.benches import FREQUENCY

START = 30e-9
STOP = 230e-9
REST_V = 0.60
TOP_V = 0.85


def sela_waveform(attack_tau, decay_tau, ripple=0.01, end=380e-9, step=10e-12):
    time = np.arange(0.0, end, step)
    level = np.full_like(time, REST_V)
    burst = (time >= START) & (time < STOP)
    after = time >= STOP
    level[burst] = TOP_V - (TOP_V - REST_V) * np.exp(-(time[burst] - START) / attack_tau)
    top = TOP_V - (TOP_V - REST_V) * math.exp(-(STOP - START) / attack_tau)
    level[after] = REST_V + (top - REST_V) * np.exp(-(time[after] - STOP) / decay_tau)
    return time, level + ripple * burst * np.sin(2 * np.pi * FREQUENCY * time)


# KNOWN ANSWERS

def test_attack_and_decay_of_exponential_edges():
    time, sela = sela_waveform(attack_tau=5e-9, decay_tau=15e-9)
    result = release.measure(time, sela, START, STOP)
    assert result.rest_v == pytest.approx(REST_V, abs=1e-4)
    assert result.settled_v == pytest.approx(TOP_V, abs=1e-3)
    assert result.attack_ns == pytest.approx(5 * math.log(10), abs=0.2)
    assert result.decay_ns == pytest.approx(15 * math.log(10), abs=0.2)
    assert abs(result.overshoot_pct) < 1


def test_edges_are_not_swapped():
    time, sela = sela_waveform(attack_tau=12e-9, decay_tau=3e-9)
    result = release.measure(time, sela, START, STOP)
    assert result.attack_ns == pytest.approx(12 * math.log(10), abs=0.2)
    assert result.decay_ns == pytest.approx(3 * math.log(10), abs=0.2)


def test_overshoot_is_a_share_of_the_rise():
    time, sela = sela_waveform(attack_tau=5e-9, decay_tau=15e-9, ripple=0.0)
    bump = (time > 100e-9) & (time < 110e-9)
    sela[bump] += 0.05
    assert release.measure(time, sela, START, STOP).overshoot_pct == pytest.approx(20, abs=0.5)


def test_ripple_free_removes_the_carrier():
    time = np.arange(0.0, 20e-9, 5e-12)
    centre, smooth = release.ripple_free(time, 0.7 + 0.1 * np.sin(2 * np.pi * FREQUENCY * time))
    assert np.max(np.abs(smooth - 0.7)) < 2e-3
    assert centre[0] == pytest.approx(0.5 / FREQUENCY, rel=0.05)


# BAD INPUTS

def test_no_rise_fails():
    time = np.arange(0.0, 380e-9, 10e-12)
    with pytest.raises(ValueError, match="rose by"):
        release.measure(time, np.full_like(time, REST_V), START, STOP)


def test_unsettled_burst_fails():
    time, sela = sela_waveform(attack_tau=150e-9, decay_tau=15e-9)
    with pytest.raises(ValueError, match="not settled"):
        release.measure(time, sela, START, STOP)


def test_decay_cut_short_fails():
    time, sela = sela_waveform(attack_tau=5e-9, decay_tau=15e-9, end=260e-9)
    with pytest.raises(ValueError, match="never fell"):
        release.measure(time, sela, START, STOP)


def test_garbled_waveform_fails():
    time, sela = sela_waveform(attack_tau=5e-9, decay_tau=15e-9)
    sela[5000] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        release.measure(time, sela, START, STOP)
    with pytest.raises(ValueError):
        release.measure(time[::-1], sela[::-1], START, STOP)


def test_short_record_fails():
    time, sela = sela_waveform(attack_tau=5e-9, decay_tau=15e-9, end=100e-9)
    with pytest.raises(ValueError, match="does not cover"):
        release.measure(time, sela, START, STOP)


# DISCHARGE DEVICE BY ITS NETS

EXTRACTED = """
.subckt pa_adaptive_bias INP INN V1 V2 VB0 SELA VSS
X0 G2 DP VSS VSS sg13_hv_nmos w=10u l=0.45u
X1 SELA G2 V2 V2 sg13_hv_pmos w=160u l=0.45u
X2 VB0 VSS SELA VB0 sg13_hv_pmos w=1u l=0.45u
X3 SELA VSS VB0 VB0 sg13_hv_pmos w=1u l=0.45u
X4 SELA VB0 VSS rppd w=0.5u l=11u
.ends
"""


def test_discharge_devices_found_by_nets_either_way_round():
    cells = hierarchy.read_subcircuits(EXTRACTED)
    devices = hierarchy.mos_devices(cells, release.CELL, release.INSTANCE, list(release.PORTS))
    found = release.discharge_devices(devices)
    assert sorted(device.name for device in found) == ["xadaptive.x2", "xadaptive.x3"]

    # Equal currents through both copies, the first drawn with its drain on VB0
    data = {device.current: np.array([0.0, 2e-6]) * (1 if device.drain == "sela" else -1) for device in found}
    assert release.oriented_current(data, found) == pytest.approx([0.0, 4e-6])


def test_unsaved_current_fails():
    cells = hierarchy.read_subcircuits(EXTRACTED)
    devices = hierarchy.mos_devices(cells, release.CELL, release.INSTANCE, list(release.PORTS))
    with pytest.raises(ValueError, match="not saved"):
        release.oriented_current({}, release.discharge_devices(devices))
