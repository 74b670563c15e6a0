"""Mixed-mode conversion and Rollett stability of the differential PA."""

import math

import numpy as np

TOLERANCE_HZ = 1e-9  # relative, for band edges read back from text files


def _frequency(frequency_hz):
    frequency = np.asarray(frequency_hz, dtype=float)
    if frequency.ndim != 1 or frequency.size < 1:
        raise ValueError(f"frequency must be a non-empty 1-D array, got shape {frequency.shape}")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ValueError("frequency must be positive and finite")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be strictly increasing")
    return frequency


def _sparameters(s, count, ports):
    s = np.asarray(s, dtype=complex)
    if s.shape != (count, ports, ports):
        raise ValueError(f"S must have shape ({count}, {ports}, {ports}), got {s.shape}")
    if not np.all(np.isfinite(s)):
        raise ValueError("S contains NaN or inf")
    return s


def mixed_mode(frequency_hz, s, z0=50.0):
    frequency = _frequency(frequency_hz)
    s = _sparameters(s, frequency.size, 4)
    z0 = float(z0)
    if not math.isfinite(z0) or z0 <= 0:
        raise ValueError(f"z0 must be positive and finite, got {z0}")

    # scikit-rf is imported here because it is slow to load and only this step needs it.
    import skrf

    # se2gmm pairs adjacent ports (0, 1) and (2, 3) and returns [D1, D2, C1, C2], referenced
    # to 2 z0 and z0 / 2. The order [INP, INN, OUTP, OUTN] already fits, so no renumbering.
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=z0)
    network.se2gmm(p=2)
    modes = network.s
    return modes[:, 0:2, 0:2].copy(), modes[:, 2:4, 2:4].copy()


def rollett(s2):
    s2 = np.asarray(s2, dtype=complex)
    if s2.ndim != 3 or s2.shape[1:] != (2, 2):
        raise ValueError(f"two-port S must have shape (N, 2, 2), got {s2.shape}")
    if not np.all(np.isfinite(s2)):
        raise ValueError("S contains NaN or inf")

    s11, s12, s21, s22 = s2[:, 0, 0], s2[:, 0, 1], s2[:, 1, 0], s2[:, 1, 1]
    delta = np.abs(s11 * s22 - s12 * s21)
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise ValueError(
            f"|S12 S21| is zero at point {int(np.flatnonzero(loop == 0)[0])}, K is undefined")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta**2) / (2 * loop)
    return k, delta


def summary(frequency_hz, s, f_low=0.1e9, f_high=10e9):
    frequency = _frequency(frequency_hz)
    s = _sparameters(s, frequency.size, 4)
    f_low = float(f_low)
    f_high = float(f_high)
    if not (0 < f_low < f_high and math.isfinite(f_high)):
        raise ValueError(f"band {f_low:.6g}..{f_high:.6g} Hz is not valid")

    # BAND COVERAGE
    if frequency[0] > f_low * (1 + TOLERANCE_HZ) or frequency[-1] < f_high * (1 - TOLERANCE_HZ):
        raise ValueError(
            f"data {frequency[0]:.6g}..{frequency[-1]:.6g} Hz do not cover "
            f"{f_low:.6g}..{f_high:.6g} Hz")
    band = (frequency >= f_low * (1 - TOLERANCE_HZ)) & (frequency <= f_high * (1 + TOLERANCE_HZ))

    # WORST CASE IN BAND
    differential, common = mixed_mode(frequency[band], s[band])
    k, delta = rollett(differential)
    k_cm, delta_cm = rollett(common)
    worst = int(np.argmin(k))
    return {
        "k_min": float(k[worst]),
        "delta_max": float(np.max(delta)),
        "k_cm_min": float(np.min(k_cm)),
        "delta_cm_max": float(np.max(delta_cm)),
        "f_k_min": float(frequency[band][worst]),
    }


def stable_down_to(frequency_hz, s, f_start=0.1e9):
    """Lowest frequency down to which differential K stays above 1 without a break from f_start.

    Returns f_start itself when K is not above 1 there, and the lowest point of the data when K
    stays above 1 all the way down.
    """
    frequency = _frequency(frequency_hz)
    s = _sparameters(s, frequency.size, 4)
    below = frequency <= float(f_start) * (1 + TOLERANCE_HZ)
    if not np.any(below) or frequency[below][-1] < float(f_start) * (1 - TOLERANCE_HZ):
        raise ValueError(f"no data point at {float(f_start):.6g} Hz")
    differential, _ = mixed_mode(frequency[below], s[below])
    k, _ = rollett(differential)
    lowest = frequency[below][-1]
    for index in range(k.size - 1, -1, -1):
        if k[index] <= 1:
            break
        lowest = frequency[below][index]
    return float(lowest)
