import math

import numpy as np
import pytest
from scipy import optimize

from huerta_pa import model, multicarrier, spectrum, wrdata
from huerta_pa.model_bench import network_subcircuit

H = model.HARMONICS
LOAD = 50.0  # drain load of the test network, ohms
GM = 0.1  # siemens
IDLE = 0.1  # amperes
GATE_BIAS = 1.0
KNEE = 0.5


def harmonic(first=0.0, rest=0.0, dc=0.0):
    values = np.full(H + 1, rest, complex)
    values[0] = dc
    values[1] = first
    return values


def table_cell(function, drain_step=0.01):
    cascode = np.array([2.0, 3.0, 4.0])
    gate = np.arange(-1.0, 3.0 + 1e-9, 0.01)
    drain = np.arange(0.0, 7.0 + 1e-9, drain_step)
    vc, vg, vd = np.meshgrid(cascode, gate, drain, indexing="ij")
    return model.Cell(cascode, gate, drain, function(vc, vg, vd), harmonic(), harmonic(1, 1, 1), harmonic(),
                      harmonic())


def linear(vc, vg, vd):
    return np.maximum(0.0, IDLE + GM * (vg - GATE_BIAS))


def knee(vc, vg, vd):
    # The step sits half a grid point below KNEE, so that interpolation puts the edge at KNEE.
    return linear(vc, vg, vd) * (vd >= KNEE - 0.005)


def quiet_gate():
    return model.Gate([0.0, 5.0], [0.5], np.zeros((1, 2)), np.ones((1, 2)))


def simple_pa(function, vdd=3.0):
    """Gate driven by the EMF itself, a resistive drain load with harmonics shorted, output = drain."""
    network = model.Network(
        drain_drain=harmonic(LOAD), drain_gate=harmonic(), gate_drain=harmonic(), gate_gate=harmonic(),
        drain_source=0, gate_source=1, output_drain=LOAD, output_gate=0, output_source=0,
        drain_open_v=vdd, gate_open_v=GATE_BIAS)
    adaptive = model.Adaptive([0.0, 10.0], [0.5, 0.5], 5e-9, 20e-9)
    off = table_cell(lambda vc, vg, vd: 0.0 * vd)
    return model.Model(table_cell(function), off, quiet_gate(), quiet_gate(), network, adaptive,
                       model.Bias(vdd, 3.0, 0.5, 1e-3))


def hand_current(emf, vdd):
    """Fundamental current of the knee cell with the drain clipped below KNEE, solved by hand."""
    linear_current = GM * emf

    def clipped(current):
        if LOAD * current <= vdd - KNEE:
            return linear_current
        alpha = math.acos((vdd - KNEE) / (LOAD * current))
        return linear_current - (2 * IDLE * math.sin(alpha)
                                 + GM * emf * (alpha + math.sin(alpha) * math.cos(alpha))) / math.pi

    return optimize.brentq(lambda current: clipped(current) - current, 1e-6, linear_current + 1e-6)


def hand_ocp1db(vdd):
    emf = optimize.brentq(lambda e: hand_current(e, vdd) / (GM * e) - 10 ** (-1 / 20), 0.3, 0.99)
    assert IDLE - GM * emf > 0  # still class A, as the formula assumes
    return spectrum.dbm((LOAD * hand_current(emf, vdd)) ** 2 / (2 * model.LOAD_OHMS))


def test_linear_cell_gives_its_small_signal_gain_and_no_compression():
    pa = simple_pa(linear)
    levels = np.arange(-20.0, 2.01, 2.0)  # class A up to 4 dBm
    points = pa.sweep(levels)
    pout, phase = model.am_curves(points)
    gain = pout - levels
    expected = 10 * math.log10(4 * (LOAD * GM) ** 2)  # (R gm E)^2 / 2R_L over E^2 / 8R_S
    assert np.allclose(gain, expected, atol=1e-6)
    assert np.allclose(phase, 0, atol=1e-6)
    with pytest.raises(ValueError, match="never falls 1 dB"):
        model.compression_point(pa, levels)


def test_hard_knee_compresses_where_the_hand_calculation_does():
    result, _ = model.compression_point(simple_pa(knee), np.arange(-10.0, 12.01, 0.1))
    assert result.ocp1db_dbm == pytest.approx(hand_ocp1db(3.0), abs=0.1)


def test_knee_model_rises_with_supply_as_the_hand_calculation():
    low, _ = model.compression_point(simple_pa(knee, 3.0), np.arange(-10.0, 12.01, 0.1))
    high, _ = model.compression_point(simple_pa(knee, 3.3), np.arange(-10.0, 12.01, 0.1))
    rise = high.ocp1db_dbm - low.ocp1db_dbm
    assert rise == pytest.approx(hand_ocp1db(3.3) - hand_ocp1db(3.0), abs=0.1)
    assert 0.7 < rise < 1.5


def test_linear_model_carries_the_record_cleanly():
    pa = simple_pa(linear)
    record = multicarrier.ofdm_record(50, oversample=4)
    scale = 0.4 / np.max(np.abs(record.samples))
    table = model.gain_table(pa, 0.45, emf_points=12, sela_points=2)
    output, selas = model.carry(pa, table, scale * record.samples, record.sample_rate)
    assert multicarrier.evm_db(record, output) < -50
    assert np.allclose(selas, 0.5)


def test_sela_lags_with_its_own_constant_each_way():
    pa = simple_pa(linear)
    pa.adaptive = model.Adaptive([0.0, 0.1, 0.3, 10.0], [0.5, 0.5, 1.5, 1.5], 5e-9, 20e-9)
    table = model.gain_table(pa, 0.45, emf_points=12, sela_points=3)
    rate = 1e9
    emf = np.r_[np.zeros(10), np.full(200, 0.4), np.zeros(300)].astype(complex)
    _, selas = model.carry(pa, table, emf, rate)
    rise = selas[10:210]
    fall = selas[210:]
    up = 1.5 - (1.5 - 0.5) * np.exp(-np.arange(1, 201) / 5.0)
    down = 0.5 + (rise[-1] - 0.5) * np.exp(-np.arange(1, 301) / 20.0)
    assert np.allclose(rise, up, atol=1e-9)
    assert np.allclose(fall, down, atol=1e-9)


def test_garbled_tables_fail():
    good = table_cell(linear)
    with pytest.raises(ValueError, match="NaN"):
        model.Cell(good.cascode_v, good.gate_v, good.drain_v, np.where(good.current_a > 0.1, np.nan, good.current_a),
                   harmonic(), harmonic(1, 1, 1), harmonic(), harmonic())
    with pytest.raises(ValueError, match="shape"):
        model.Cell(good.cascode_v, good.gate_v, good.drain_v, good.current_a[:, :, :-1], harmonic(),
                   harmonic(1, 1, 1), harmonic(), harmonic())
    with pytest.raises(ValueError, match="increasing"):
        model.Cell(good.cascode_v[::-1], good.gate_v, good.drain_v, good.current_a, harmonic(), harmonic(1, 1, 1),
                   harmonic(), harmonic())
    with pytest.raises(ValueError, match="shape"):
        model.Cell(good.cascode_v, good.gate_v, good.drain_v, good.current_a, harmonic()[:3], harmonic(1, 1, 1),
                   harmonic(), harmonic())
    with pytest.raises(ValueError, match="empty"):
        model.Gate([0.0, 1.0], [0.5], np.zeros((1, 0)), np.ones((1, 2)))
    with pytest.raises(ValueError, match="positive"):
        model.Adaptive([0.0, 1.0], [0.5, 0.6], -1e-9, 1e-9)


def test_missing_or_garbled_table_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        wrdata.read_blocks(tmp_path / "model_cells.txt")
    garbled = tmp_path / "model_cells.txt"
    garbled.write_text(" v-sweep i(vsense_b)\n 0.0 1e-3\n 0.05 oops\n")
    with pytest.raises(ValueError, match="non-numeric"):
        wrdata.read_blocks(garbled)


def test_record_beyond_the_table_fails():
    pa = simple_pa(linear)
    table = model.gain_table(pa, 0.2, emf_points=6, sela_points=2)
    with pytest.raises(ValueError, match="beyond"):
        model.carry(pa, table, np.full(4, 0.3 + 0j), 1e9)


def test_network_keeps_everything_but_the_power_cells():
    top = """.subckt huerta_pa RFIN RFOUT VDD VSS
xdivider VDD VSS vpol v1 v2 vb0 vg2 pa_bias_divider
xb inp inn outp outn vg2 VSS pa_cell_b
xa inp inn outp outn sela vg2 VSS pa_cell_a
xcoil outp outn VDD coil_ct l_half=6n k=0.6
.ends huerta_pa
"""
    text = network_subcircuit(top)
    assert ".subckt huerta_pa_network RFIN RFOUT VDD VSS inp inn outp outn" in text
    assert "pa_cell_b" not in text and "pa_cell_a" not in text
    assert "xcoil outp outn VDD coil_ct" in text and "xdivider" in text
    with pytest.raises(ValueError, match="share"):
        network_subcircuit(top.replace("xa inp inn outp outn", "xa inn inp outp outn"))
    with pytest.raises(ValueError, match="no power cell"):
        network_subcircuit(".subckt huerta_pa RFIN RFOUT VDD VSS\n.ends\n")
