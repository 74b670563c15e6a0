"""OFDM test record, demodulation, EVM, spectral density and PAPR for the envelope model."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import signal

SUBCARRIERS = 64
PREFIX = 16  # cyclic prefix samples at the 20 MHz rate
BANDWIDTH = 20e6
SPACING = BANDWIDTH / SUBCARRIERS
MINIMUM_SYMBOLS = 50
DEFAULT_SEED = 2450

# Gray-coded 16-QAM levels per axis, indexed by the two bits as a number (00, 01, 10, 11)
LEVELS = np.array([-3.0, -1.0, 3.0, 1.0]) / math.sqrt(10.0)


@dataclass(frozen=True, eq=False)
class Record:
    samples: np.ndarray  # complex baseband, unit mean power
    sample_rate: float
    symbols: np.ndarray  # symbols x subcarriers, lowest frequency first
    oversample: int
    scale: float  # applied after the IFFT to reach unit mean power


def _whole(name, number, minimum):
    try:
        whole = int(number)
    except (TypeError, ValueError, OverflowError):
        raise ValueError(f"{name} must be a whole number, got {number!r}") from None
    if whole != number or whole < minimum:
        raise ValueError(f"{name} must be a whole number >= {minimum}, got {number!r}")
    return whole


def _positive(name, number):
    try:
        number = float(number)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {number!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be positive and finite, got {number}")
    return number


def _complex(name, samples, size=None):
    try:
        array = np.asarray(samples, dtype=complex)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be an array of numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array, got shape {array.shape}")
    if size is not None and array.size != size:
        raise ValueError(f"{name} has {array.size} samples, the record has {size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or inf")
    return array


def _bins(oversample):
    # Subcarrier -32 .. 31 goes to FFT bin k modulo the oversampled FFT size.
    return (np.arange(SUBCARRIERS) - SUBCARRIERS // 2) % (SUBCARRIERS * oversample)


def qam16(bits):
    bits = np.asarray(bits)
    if bits.shape[-1:] != (4,) or not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"bits must be 0 or 1 in groups of 4, got shape {bits.shape}")
    bits = bits.astype(int)
    in_phase = LEVELS[2 * bits[..., 0] + bits[..., 1]]
    quadrature = LEVELS[2 * bits[..., 2] + bits[..., 3]]
    return in_phase + 1j * quadrature


def ofdm_record(symbols=MINIMUM_SYMBOLS, oversample=8, seed=DEFAULT_SEED):
    symbols = _whole("symbols", symbols, MINIMUM_SYMBOLS)
    oversample = _whole("oversample", oversample, 1)
    rng = np.random.default_rng(seed)

    # DATA
    sent = qam16(rng.integers(0, 2, size=(symbols, SUBCARRIERS, 4)))

    # ZERO-PADDED IFFT
    size = SUBCARRIERS * oversample
    grid = np.zeros((symbols, size), dtype=complex)
    grid[:, _bins(oversample)] = sent
    body = np.fft.ifft(grid, axis=1)

    # CYCLIC PREFIX
    prefix = PREFIX * oversample
    framed = np.concatenate((body[:, -prefix:], body), axis=1).ravel()

    scale = 1.0 / math.sqrt(np.mean(np.abs(framed) ** 2))
    samples = framed * scale
    samples.setflags(write=False)
    sent.setflags(write=False)
    return Record(samples, BANDWIDTH * oversample, sent, oversample, scale)


def demodulate(record, samples):
    if not isinstance(record, Record):
        raise ValueError(f"record must be a Record, got {type(record).__name__}")
    samples = _complex("samples", samples, record.samples.size)

    count = record.symbols.shape[0]
    frames = samples.reshape(count, -1)[:, PREFIX * record.oversample:]
    spectrum = np.fft.fft(frames, axis=1)
    return spectrum[:, _bins(record.oversample)] / record.scale


def evm_db(record, output):
    received = demodulate(record, output)
    sent = record.symbols

    # One complex gain for the whole record, no per-subcarrier equalisation
    gain = np.vdot(sent, received) / np.vdot(sent, sent)
    if gain == 0:
        raise ValueError("output carries none of the record's symbols")

    # RMS error relative to the mean power of the scaled reference symbols
    error = np.sum(np.abs(received - gain * sent) ** 2)
    reference = np.sum(np.abs(gain * sent) ** 2)
    return float(10.0 * np.log10(error / reference))


def power_spectral_density(samples, sample_rate, resistance, segment=1024):
    # Samples are peak voltage phasors across the resistance, so the mean power is
    # mean(|x|^2) / (2 R) and the returned W/Hz integrates to it.
    samples = _complex("samples", samples)
    sample_rate = _positive("sample_rate", sample_rate)
    resistance = _positive("resistance", resistance)
    segment = _whole("segment", segment, 8)
    if segment > samples.size:
        raise ValueError(f"segment of {segment} is longer than the {samples.size} samples")

    # Keep detrend off, because the DC subcarrier carries data.
    frequency, density = signal.welch(
        samples, fs=sample_rate, window="hann", nperseg=segment, detrend=False,
        return_onesided=False, scaling="density")
    return np.fft.fftshift(frequency), np.fft.fftshift(density) / (2.0 * resistance)


def papr_db(samples):
    power = np.abs(_complex("samples", samples)) ** 2
    if not np.any(power > 0):
        raise ValueError("samples are all zero")
    return float(10.0 * np.log10(power.max() / power.mean()))
