"""Gain compression, efficiency and device stress over one drive staircase."""

import math
from dataclasses import dataclass

import numpy as np

from .spectrum import watts

TOLERANCE_DB = 1e-9  # pin rounding allowed when picking the stress level


@dataclass(frozen=True)
class Result:
    gain_db: float
    ip1db_dbm: float
    ocp1db_dbm: float
    flatness_db: float
    pae_pct: float
    stress_level: int | None
    vds_peak_v: float | None
    vgd_peak_v: float | None


def _levels(name, values, count=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be 1-D, got shape {array.shape}")
    if count is not None and array.size != count:
        raise ValueError(f"{name} has {array.size} levels, pin_dbm has {count}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or inf")
    return array


def _magnitudes(name, values, count):
    if values is None:
        return None
    array = _levels(name, values, count)
    if np.any(array < 0):
        raise ValueError(f"{name} must hold magnitudes, found a negative value")
    return array


def analyse(pin_dbm, pout_dbm, pdc_w, vds_peak_v=None, vgd_peak_v=None, past_db=3.0):
    # INPUT CHECKS
    pin = _levels("pin_dbm", pin_dbm)
    count = pin.size
    if count < 3:
        raise ValueError(f"a staircase needs at least 3 levels, got {count}")
    if np.any(np.diff(pin) <= 0):
        raise ValueError("pin_dbm must be strictly increasing")
    pout = _levels("pout_dbm", pout_dbm, count)
    pdc = _levels("pdc_w", pdc_w, count)
    if np.any(pdc <= 0):
        raise ValueError("pdc_w must be positive at every level")
    vds = _magnitudes("vds_peak_v", vds_peak_v, count)
    vgd = _magnitudes("vgd_peak_v", vgd_peak_v, count)
    past_db = float(past_db)
    if not math.isfinite(past_db) or past_db < 0:
        raise ValueError(f"past_db must be finite and >= 0, got {past_db}")

    # ONE DB POINT
    gain = pout - pin
    gain_db = float(gain[0])
    target = gain_db - 1.0
    below = np.flatnonzero(gain <= target)
    if below.size == 0:
        raise ValueError(
            f"gain never falls 1 dB below the small-signal {gain_db:.3f} dB "
            f"(last level {pin[-1]:.3f} dBm)")
    last = below[0]
    first = last - 1
    fraction = (gain[first] - target) / (gain[first] - gain[last])
    ip1db = float(pin[first] + fraction * (pin[last] - pin[first]))
    ocp1db = ip1db + target

    # FLATNESS
    # The 1 dB point itself departs by exactly 1 dB, so it sets the floor.
    linear = pin <= ip1db
    flatness = max(1.0, float(np.max(np.abs(gain[linear] - gain_db))))

    # EFFICIENCY AT OCP1DB
    pae = 100.0 * (watts(pout) - watts(pin)) / pdc
    pae_pct = float(np.interp(ip1db, pin, pae))

    # DEVICE STRESS
    reached = np.flatnonzero(pin >= ip1db + past_db - TOLERANCE_DB)
    stress_level = int(reached[0]) if reached.size else None
    if stress_level is None and (vds is not None or vgd is not None):
        raise ValueError(
            f"ladder stops short: last level {pin[-1]:.3f} dBm is below "
            f"ip1db + {past_db:g} dB = {ip1db + past_db:.3f} dBm")
    vds_peak = None if vds is None else float(np.max(vds[:stress_level + 1]))
    vgd_peak = None if vgd is None else float(np.max(vgd[:stress_level + 1]))

    return Result(
        gain_db=gain_db,
        ip1db_dbm=ip1db,
        ocp1db_dbm=ocp1db,
        flatness_db=flatness,
        pae_pct=pae_pct,
        stress_level=stress_level,
        vds_peak_v=vds_peak,
        vgd_peak_v=vgd_peak,
    )
