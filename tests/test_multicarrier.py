import itertools
import math

import numpy as np
import pytest
from scipy.special import erfc

from huerta_pa import multicarrier

RECORD = multicarrier.ofdm_record()


def db(ratio):
    return 10 * math.log10(ratio)


def clip(samples, level):
    magnitude = np.abs(samples)
    return samples * np.minimum(1.0, level / np.maximum(magnitude, 1e-300))


# RECORD

@pytest.mark.parametrize("symbols, oversample", [(50, 8), (61, 4), (50, 1)])
def test_record_length_rate_and_power(symbols, oversample):
    record = multicarrier.ofdm_record(symbols, oversample)

    assert record.samples.size == (64 + 16) * oversample * symbols
    assert record.sample_rate == pytest.approx(20e6 * oversample, rel=1e-15)
    assert record.symbols.shape == (symbols, 64)
    assert np.mean(np.abs(record.samples) ** 2) == pytest.approx(1.0, rel=1e-12)

    received = multicarrier.demodulate(record, record.samples)
    assert np.max(np.abs(received - record.symbols)) < 1e-9


def test_default_record_is_50_symbols_at_160_msps():
    assert RECORD.symbols.shape == (50, 64)
    assert RECORD.sample_rate == 160e6
    assert RECORD.samples.size == 32000


def test_subcarrier_order_and_prefix():
    # Correlate the first symbol with each tone at (j - 32) * 312.5 kHz directly.
    prefix = 16 * 8
    body = RECORD.samples[prefix:prefix + 512]
    time = np.arange(512) / 160e6
    tones = [np.sum(body * np.exp(-2j * np.pi * (j - 32) * 312.5e3 * time)) for j in range(64)]
    ratio = np.array(tones) / RECORD.symbols[0]

    np.testing.assert_allclose(ratio, ratio[0], rtol=1e-9)
    np.testing.assert_allclose(RECORD.samples[:prefix], body[-prefix:], rtol=0, atol=1e-12)


def test_constellation_is_gray_and_unit_power():
    labels = np.array(list(itertools.product([0, 1], repeat=4)))
    points = multicarrier.qam16(labels)
    spacing = 2 / math.sqrt(10)

    assert np.mean(np.abs(points) ** 2) == pytest.approx(1.0, rel=1e-12)
    assert len(set(np.round(points, 9))) == 16
    neighbours = 0
    for first, second in itertools.combinations(range(16), 2):
        if abs(points[first] - points[second]) == pytest.approx(spacing, rel=1e-9):
            assert np.sum(labels[first] != labels[second]) == 1
            neighbours += 1
    assert neighbours == 24
    assert set(np.round(RECORD.symbols.ravel(), 9)) == set(np.round(points, 9))


def test_seed_sets_the_record():
    again = multicarrier.ofdm_record()
    other = multicarrier.ofdm_record(seed=7)

    assert np.array_equal(again.samples, RECORD.samples)
    assert np.array_equal(again.symbols, RECORD.symbols)
    assert not np.allclose(other.symbols, RECORD.symbols)


# EVM

def test_linear_gain_leaves_no_error():
    assert multicarrier.evm_db(RECORD, 3 * np.exp(0.7j) * RECORD.samples) < -100
    # A mirrored spectrum carries none of the symbols.
    assert multicarrier.evm_db(RECORD, np.conj(RECORD.samples)) > 0


@pytest.mark.parametrize("snr_db", [20.0, 25.0, 30.0])
def test_white_noise_evm_is_minus_snr(snr_db):
    # SNR counts noise in the 20 MHz band only, and white noise over 160 MS/s
    # puts 1/8 of its power there, so the total noise is 8 times larger.
    rng = np.random.default_rng(11)
    noise_power = 8 * 10 ** (-snr_db / 10)
    noise = math.sqrt(noise_power / 2) * (
        rng.standard_normal(RECORD.samples.size) + 1j * rng.standard_normal(RECORD.samples.size))

    evm = multicarrier.evm_db(RECORD, RECORD.samples + noise)
    assert evm == pytest.approx(-snr_db, abs=0.5)


def test_phase_step_on_second_half():
    # The fitted gain is (1 + exp(j phi)) / 2 and each half is off by sin(phi / 2),
    # so the EVM is tan^2(phi / 2).
    phase = math.radians(20)
    output = RECORD.samples.copy()
    output[output.size // 2:] *= np.exp(1j * phase)
    expected = db(math.tan(phase / 2) ** 2)

    evm = multicarrier.evm_db(RECORD, output)
    assert expected - 0.3 < evm < expected + 0.3


def test_hard_clip_matches_bussgang():
    # Bussgang gain and distortion for a Rayleigh envelope clipped at 1.5 rms.
    # The third-order product of a flat band spreads over three bandwidths, and 2/3 of
    # its power falls back on the 64 subcarriers.
    level = 1.5
    gain = 1 - math.exp(-level ** 2) + math.sqrt(math.pi) * level / 2 * erfc(level)
    distortion = 1 - math.exp(-level ** 2) - gain ** 2
    expected = db(2 / 3 * distortion / gain ** 2)

    evm = multicarrier.evm_db(RECORD, clip(RECORD.samples, level))
    assert expected - 0.5 < evm < expected + 0.5


def test_am_pm_makes_evm_worse():
    # 15 degrees of phase at the record's peak envelope, driven by the input envelope
    # as in a PA, so the clip does not shrink it.
    envelope = np.abs(RECORD.samples) ** 2
    slope = math.radians(15) / envelope.max()
    rotation = np.exp(1j * slope * envelope)
    clipped = clip(RECORD.samples, 1.5)

    # Small-signal estimate: the uncorrelated part of j k |x|^2 x has power 2 k^2.
    alone = multicarrier.evm_db(RECORD, RECORD.samples * rotation)
    assert alone == pytest.approx(db(2 / 3 * 2 * slope ** 2), abs=0.5)

    # The clip error is in phase and the AM-PM error in quadrature, so the powers add.
    without = multicarrier.evm_db(RECORD, clipped)
    with_am_pm = multicarrier.evm_db(RECORD, clipped * rotation)
    assert with_am_pm > without + 0.2
    assert with_am_pm == pytest.approx(db(10 ** (without / 10) + 10 ** (alone / 10)), abs=0.3)


# SPECTRAL DENSITY

def test_density_integrates_to_average_power():
    # 2 V peak across 50 ohm averages 40 mW.
    frequency, density = multicarrier.power_spectral_density(
        2 * RECORD.samples, RECORD.sample_rate, 50.0)
    step = frequency[1] - frequency[0]

    assert np.all(np.diff(frequency) > 0)
    assert np.sum(density) * step == pytest.approx(0.04, rel=0.01)
    inside = np.sum(density[np.abs(frequency) <= 10e6]) * step
    assert inside / 0.04 >= 0.90


def test_density_puts_a_tone_on_its_own_side():
    time = np.arange(8192) / 160e6
    tone = 0.5 * np.exp(2j * np.pi * 5e6 * time)

    frequency, density = multicarrier.power_spectral_density(tone, 160e6, 100.0)
    step = frequency[1] - frequency[0]

    assert frequency[np.argmax(density)] == pytest.approx(5e6, abs=step)
    assert np.sum(density) * step == pytest.approx(0.25 / 200, rel=1e-3)


# PAPR

def test_papr():
    assert multicarrier.papr_db(np.exp(1j * np.linspace(0, 9, 50))) == pytest.approx(0, abs=1e-12)
    assert multicarrier.papr_db([1, 1, -1j, 2]) == pytest.approx(db(4 / (7 / 4)), rel=1e-12)
    assert 6 < multicarrier.papr_db(RECORD.samples) < 14


# BAD INPUTS

@pytest.mark.parametrize("symbols, oversample", [
    (49, 8), (0, 8), (50.5, 8), (None, 8), (math.nan, 8), (math.inf, 8), ("many", 8),
    (50, 0), (50, -2), (50, 2.5), (50, None), (50, math.nan),
])
def test_bad_record_request_fails(symbols, oversample):
    with pytest.raises(ValueError):
        multicarrier.ofdm_record(symbols, oversample)


def test_bad_output_fails():
    samples = RECORD.samples
    with_nan = samples.copy()
    with_nan[10] = np.nan
    with_inf = samples.copy()
    with_inf[20] = np.inf

    for output in ([], None, with_nan, with_inf, samples[:-1], np.append(samples, 0),
                   samples.reshape(50, -1), np.zeros_like(samples)):
        with pytest.raises(ValueError):
            multicarrier.evm_db(RECORD, output)
    with pytest.raises(ValueError):
        multicarrier.evm_db(samples, samples)


def test_bad_density_input_fails():
    samples = RECORD.samples
    with_nan = samples.copy()
    with_nan[5] = np.nan

    for rate in (0.0, -160e6, math.nan, None):
        with pytest.raises(ValueError):
            multicarrier.power_spectral_density(samples, rate, 50.0)
    for resistance in (0.0, -50.0, math.inf):
        with pytest.raises(ValueError):
            multicarrier.power_spectral_density(samples, 160e6, resistance)
    for record in ([], with_nan, samples[:100]):
        with pytest.raises(ValueError):
            multicarrier.power_spectral_density(record, 160e6, 50.0)
    with pytest.raises(ValueError):
        multicarrier.power_spectral_density(samples, 160e6, 50.0, segment=100.5)


@pytest.mark.parametrize("samples", [[], [1.0, math.nan], [math.inf], np.zeros(8), None])
def test_bad_papr_input_fails(samples):
    with pytest.raises(ValueError):
        multicarrier.papr_db(samples)


@pytest.mark.parametrize("bits", [[0, 1, 1], [0, 1, 2, 1], [[0, 1, 1, 0, 1]]])
def test_bad_bits_fail(bits):
    with pytest.raises(ValueError):
        multicarrier.qam16(bits)
