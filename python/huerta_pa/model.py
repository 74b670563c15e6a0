"""Behavioural model of huerta-pa: tabled power cells against the linear network, by harmonic balance."""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy import optimize

from . import compression, spectrum

FREQUENCY = 2.45e9
HARMONICS = 5  # drain harmonics carried; the tank shorts the rest
SAMPLES = 64  # per RF period
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
TOLERANCE_V = 1e-6  # harmonic balance residual


def _finite(name, values, shape=None, complex_ok=False):
    array = np.asarray(values, dtype=complex if complex_ok else float)
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if shape is not None and array.shape != shape:
        raise ValueError(f"{name} has shape {array.shape}, expected {shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or inf")
    return array


def _grid(name, values):
    array = _finite(name, values)
    if array.ndim != 1 or array.size < 2 or np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must be a strictly increasing grid of two or more points")
    return array


def _harmonic(name, values):
    return _finite(name, values, (HARMONICS + 1,), complex_ok=True)


# BLOCKS

@dataclass(frozen=True)
class Cell:
    """One half of a power cell: its drain current I(cascode gate, gate, drain) and linear parts.

    gate_v indexes the device gate (for cell A, behind its coupling capacitor). The linear parts
    come from AC runs at the bias, indexed by harmonic 0..HARMONICS:
    drain_reactive  Y22(k f) - Y22(0), the drain admittance that the DC table can't hold
    transfer        Y21(k f) / gm(0), the lag and loss of the current between gate and drain

    The transfer's phase at the fundamental is taken as a delay of the drive that reaches the
    intrinsic gate (gate resistance into Cgs): it rotates the gate phasor before the table, so
    the knee's current harmonics lag with the gate instead of being turned after it. Its
    magnitude at harmonic k scales the current harmonic k.
    follow_drain    cascode-gate voltage per drain voltage
    follow_gate     cascode-gate voltage per gate voltage
    """

    cascode_v: np.ndarray
    gate_v: np.ndarray
    drain_v: np.ndarray
    current_a: np.ndarray
    drain_reactive: np.ndarray
    transfer: np.ndarray
    follow_drain: np.ndarray
    follow_gate: np.ndarray

    def __post_init__(self):
        for name in ("cascode_v", "gate_v", "drain_v"):
            object.__setattr__(self, name, _grid(name, getattr(self, name)))
        shape = (self.cascode_v.size, self.gate_v.size, self.drain_v.size)
        object.__setattr__(self, "current_a", _finite("current_a", self.current_a, shape))
        for name in ("drain_reactive", "transfer", "follow_drain", "follow_gate"):
            object.__setattr__(self, name, _harmonic(name, getattr(self, name)))

    def current(self, cascode, gate, drain):
        """Trilinear interpolation of the table; points outside it take its edge."""
        points = []
        for axis, value in zip((self.cascode_v, self.gate_v, self.drain_v), (cascode, gate, drain)):
            value = np.clip(value, axis[0], axis[-1])
            index = np.clip(np.searchsorted(axis, value) - 1, 0, axis.size - 2)
            weight = (value - axis[index]) / (axis[index + 1] - axis[index])
            points.append((index, weight))
        (i, wi), (j, wj), (k, wk) = points
        table = self.current_a
        total = 0.0
        for di, fi in ((0, 1 - wi), (1, wi)):
            for dj, fj in ((0, 1 - wj), (1, wj)):
                for dk, fk in ((0, 1 - wk), (1, wk)):
                    total = total + fi * fj * fk * table[i + di, j + dj, k + dk]
        return total

    def outside(self, cascode, gate, drain):
        """Share of samples that fall outside the table."""
        count = 0
        for axis, value in zip((self.cascode_v, self.gate_v, self.drain_v), (cascode, gate, drain)):
            count += np.count_nonzero((value < axis[0]) | (value > axis[-1]))
        return count / (3 * np.size(drain))


@dataclass(frozen=True)
class Gate:
    """Large-signal input admittance of one cell half against gate amplitude and SelA.

    It is measured with the cells draining into the PA's own network, so that it holds the
    gate charge that the drain's swing into the knee pulls through Cgd as well as Cgs. transfer
    is the device gate's fundamental per port fundamental (1 for cell B, the coupling
    capacitor's divider for cell A).
    """

    amplitude_v: np.ndarray
    sela_v: np.ndarray
    admittance_s: np.ndarray
    transfer: np.ndarray

    def __post_init__(self):
        object.__setattr__(self, "amplitude_v", _grid("amplitude_v", self.amplitude_v))
        sela = _finite("sela_v", self.sela_v)
        if sela.ndim != 1 or np.any(np.diff(sela) <= 0):
            raise ValueError("sela_v must be strictly increasing")
        object.__setattr__(self, "sela_v", sela)
        shape = (sela.size, self.amplitude_v.size)
        object.__setattr__(self, "admittance_s", _finite("admittance_s", self.admittance_s, shape, True))
        object.__setattr__(self, "transfer", _finite("transfer", self.transfer, shape, True))

    def _at(self, table, amplitude, sela):
        rows = [np.interp(amplitude, self.amplitude_v, row.real) + 1j * np.interp(amplitude, self.amplitude_v, row.imag)
                for row in table]
        if self.sela_v.size == 1:
            return rows[0]
        rows = np.array(rows)
        return np.interp(sela, self.sela_v, rows.real) + 1j * np.interp(sela, self.sela_v, rows.imag)

    def admittance(self, amplitude, sela):
        return self._at(self.admittance_s, amplitude, sela)

    def gain(self, amplitude, sela):
        return self._at(self.transfer, amplitude, sela)


@dataclass(frozen=True)
class Network:
    """The linear network seen by the cells' P half, odd mode at odd harmonics and even at even.

    Index 0..HARMONICS. drain_drain is drain volts per amp drawn from the drain (index 0 is the
    DC resistance of the feed), gate_gate and the cross terms likewise, source terms are volts per
    volt of source EMF, and output terms are volts at the antenna.
    """

    drain_drain: np.ndarray
    drain_gate: np.ndarray
    gate_drain: np.ndarray
    gate_gate: np.ndarray
    drain_source: complex
    gate_source: complex
    output_drain: complex
    output_gate: complex
    output_source: complex
    drain_open_v: float
    gate_open_v: float

    def __post_init__(self):
        for name in ("drain_drain", "drain_gate", "gate_drain", "gate_gate"):
            object.__setattr__(self, name, _harmonic(name, getattr(self, name)))
        for name in ("drain_source", "gate_source", "output_drain", "output_gate", "output_source"):
            object.__setattr__(self, name, complex(_finite(name, getattr(self, name), (), True)))
        for name in ("drain_open_v", "gate_open_v"):
            object.__setattr__(self, name, float(_finite(name, getattr(self, name), ())))


@dataclass(frozen=True)
class Adaptive:
    """SelA: its settled value against gate amplitude, then a first-order lag each way."""

    amplitude_v: np.ndarray
    sela_v: np.ndarray
    attack_s: float
    release_s: float

    def __post_init__(self):
        object.__setattr__(self, "amplitude_v", _grid("amplitude_v", self.amplitude_v))
        object.__setattr__(self, "sela_v", _finite("sela_v", self.sela_v, self.amplitude_v.shape))
        for name in ("attack_s", "release_s"):
            value = float(getattr(self, name))
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be positive, got {value}")
            object.__setattr__(self, name, value)

    def settled(self, amplitude):
        return float(np.interp(amplitude, self.amplitude_v, self.sela_v))


@dataclass(frozen=True)
class Bias:
    vdd: float
    cascode_v: float  # VG2
    sela_rest_v: float
    bias_current_a: float  # divider and adaptive cell from VDD


@dataclass
class Point:
    """One solved drive level."""

    emf_v: float
    sela_v: float
    drain_v: np.ndarray  # harmonics 0..HARMONICS of the P drain
    gate_v: complex  # port gate fundamental
    output_v: complex  # antenna fundamental
    supply_a: float
    outside: float = 0.0

    @property
    def pin_dbm(self):
        return spectrum.dbm(self.emf_v ** 2 / (8 * SOURCE_OHMS))

    @property
    def pout_dbm(self):
        return spectrum.dbm(abs(self.output_v) ** 2 / (2 * LOAD_OHMS))

    @property
    def gain(self):
        return self.output_v / self.emf_v


# MODEL

@dataclass
class Model:
    cell_b: Cell
    cell_a: Cell
    gate_b: Gate
    gate_a: Gate
    network: Network
    adaptive: Adaptive
    bias: Bias
    noise_w_hz: float = 0.0
    phase: np.ndarray = field(init=False, repr=False)

    def __post_init__(self):
        self.phase = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
        self._ring = np.exp(1j * np.outer(np.arange(HARMONICS + 1), self.phase))

    def waveform(self, harmonics):
        """Real waveform over one period from phasors 0..n (index 0 is the DC value)."""
        harmonics = np.asarray(harmonics, dtype=complex)
        return harmonics[0].real + np.real(harmonics[1:] @ self._ring[1:harmonics.size])

    def harmonics(self, samples):
        spectrum_ = np.fft.rfft(samples) / SAMPLES
        out = 2 * spectrum_[:HARMONICS + 1]
        out[0] = spectrum_[0].real
        return out

    def cell_currents(self, drain, gate, sela):
        """Drain current harmonics drawn by both cells' P halves, and their gate current."""
        amplitude = abs(gate)
        vd = self.waveform(drain)
        total = np.zeros(HARMONICS + 1, complex)
        gate_current = 0j
        outside = 0.0
        for cell, port, dc in ((self.cell_b, self.gate_b, self.network.gate_open_v), (self.cell_a, self.gate_a, sela)):
            device_gate = port.gain(amplitude, sela) * gate
            delay = cell.transfer[1] / abs(cell.transfer[1])
            gate_phasors = np.zeros(HARMONICS + 1, complex)
            gate_phasors[0] = dc
            gate_phasors[1] = delay * device_gate
            cascode_phasors = cell.follow_drain * drain
            cascode_phasors[0] = self.bias.cascode_v
            cascode_phasors[1] += cell.follow_gate[1] * device_gate
            vg = self.waveform(gate_phasors)
            vc = self.waveform(cascode_phasors)
            current = self.harmonics(cell.current(vc, vg, vd))
            current[1:] *= np.abs(cell.transfer[1:])
            current[1:] += cell.drain_reactive[1:] * drain[1:]
            total += current
            gate_current += port.admittance(amplitude, sela) * gate
            outside = max(outside, cell.outside(vc, vg, vd))
        return total, gate_current, outside

    def _unpack(self, x):
        drain = np.zeros(HARMONICS + 1, complex)
        drain[0] = x[0]
        drain[1:] = x[1:HARMONICS + 1] + 1j * x[HARMONICS + 1:2 * HARMONICS + 1]
        gate = x[2 * HARMONICS + 1] + 1j * x[2 * HARMONICS + 2]
        return drain, gate

    def _pack(self, drain, gate):
        return np.concatenate(([drain[0].real], drain[1:].real, drain[1:].imag, [gate.real, gate.imag]))

    def _network(self, emf, current, gate_current):
        net = self.network
        drain = -net.drain_drain * current
        drain[0] = net.drain_open_v - net.drain_drain[0].real * current[0].real
        drain[1] += -net.drain_gate[1] * gate_current + net.drain_source * emf
        gate = -net.gate_drain[1] * current[1] - net.gate_gate[1] * gate_current + net.gate_source * emf
        return drain, gate

    def solve(self, emf, sela=None, guess=None):
        """Drain and gate at one source EMF (peak volts). SelA follows its settled transfer unless given."""
        emf = float(emf)
        follow = sela is None

        def residual(x):
            drain, gate = self._unpack(x[:-1] if follow else x)
            level = x[-1] if follow else sela
            current, gate_current, _ = self.cell_currents(drain, gate, level)
            new_drain, new_gate = self._network(emf, current, gate_current)
            error = self._pack(new_drain - drain, new_gate - gate)
            if follow:
                error = np.append(error, self.adaptive.settled(abs(gate)) - level)
            return error

        if guess is None:
            guess = self._pack(np.r_[self.bias.vdd, np.zeros(HARMONICS)].astype(complex), 0j)
            if follow:
                guess = np.append(guess, self.adaptive.settled(0.0))
        # Powell's hybrid method is fast but can stall on the knee's steep table, where
        # Levenberg-Marquardt from the same start still converges.
        for method in ("hybr", "lm"):
            result = optimize.root(residual, guess, method=method, options={"xtol": 1e-10})
            if np.max(np.abs(result.fun)) < TOLERANCE_V:
                break
        else:
            raise RuntimeError(f"harmonic balance failed at {emf:.4g} V EMF: {result.message}")
        drain, gate = self._unpack(result.x[:-1] if follow else result.x)
        level = float(result.x[-1]) if follow else float(sela)
        current, gate_current, outside = self.cell_currents(drain, gate, level)
        net = self.network
        output = -net.output_drain * current[1] - net.output_gate * gate_current + net.output_source * emf
        supply = 2 * current[0].real + self.bias.bias_current_a
        return Point(emf, level, drain, gate, output, supply, outside), result.x

    def walk(self, emf, sela, guess, last):
        """Solve at emf from the point solved at `last`, halving the step where it fails."""
        try:
            return self.solve(emf, sela, guess)
        except RuntimeError:
            if guess is None or abs(emf - last) < 1e-4 * max(emf, 1e-3):
                raise
        middle = 0.5 * (emf + last)
        _, guess = self.walk(middle, sela, guess, last)
        return self.walk(emf, sela, guess, middle)

    def sweep(self, pin_dbm, sela=None):
        """Solved points along rising drive, each started from the one below."""
        points, guess, last = [], None, 0.0
        for level in np.asarray(pin_dbm, dtype=float):
            emf = math.sqrt(8 * SOURCE_OHMS * spectrum.watts(level))
            point, guess = self.walk(emf, sela, guess, last)
            points.append(point)
            last = emf
        return points


# FIGURES

def am_curves(points):
    """Output power (dBm) and phase (degrees, against the first point) along a sweep."""
    pout = np.array([point.pout_dbm for point in points])
    phase = np.unwrap(np.angle([point.gain for point in points]))
    return pout, np.degrees(phase - phase[0])


def compression_point(model, pin_dbm):
    points = model.sweep(pin_dbm)
    pout, _ = am_curves(points)
    pdc = np.array([model.bias.vdd * point.supply_a for point in points])
    return compression.analyse(pin_dbm, pout, pdc), points


# ENVELOPE RECORDS

@dataclass(frozen=True)
class GainTable:
    """Complex gain and gate amplitude on a grid of EMF amplitude and held SelA."""

    emf_v: np.ndarray
    sela_v: np.ndarray
    gain: np.ndarray
    gate_v: np.ndarray


def gain_table(model, emf_max, emf_points=48, sela_points=7):
    emf = np.linspace(0.0, emf_max, emf_points)
    emf[0] = emf[1] * 1e-3
    top = model.adaptive.sela_v.max()
    selas = np.linspace(model.bias.sela_rest_v, max(top, model.bias.sela_rest_v + 1e-3), sela_points)
    gain = np.empty((sela_points, emf_points), complex)
    gate = np.empty((sela_points, emf_points))
    for row, level in enumerate(selas):
        guess, last = None, 0.0
        for column, value in enumerate(emf):
            point, guess = model.walk(value, level, guess, last)
            last = value
            gain[row, column] = point.gain
            gate[row, column] = abs(point.gate_v)
    return GainTable(emf, selas, gain, gate)


def _bilinear(table, grid_x, grid_y, x, y):
    i = int(np.clip(np.searchsorted(grid_y, y) - 1, 0, grid_y.size - 2))
    j = int(np.clip(np.searchsorted(grid_x, x) - 1, 0, grid_x.size - 2))
    wy = np.clip((y - grid_y[i]) / (grid_y[i + 1] - grid_y[i]), 0, 1)
    wx = np.clip((x - grid_x[j]) / (grid_x[j + 1] - grid_x[j]), 0, 1)
    return ((1 - wy) * ((1 - wx) * table[i, j] + wx * table[i, j + 1])
            + wy * ((1 - wx) * table[i + 1, j] + wx * table[i + 1, j + 1]))


def carry(model, table, emf, sample_rate, dynamic=True):
    """Output envelope (antenna volts, complex) of a complex EMF envelope, and SelA along it.

    SelA moves toward the settled value for the present gate amplitude with the attack time
    constant when rising and the release one when falling. dynamic=False holds it settled.
    """
    emf = np.asarray(emf, dtype=complex)
    if emf.ndim != 1 or emf.size == 0 or not np.all(np.isfinite(emf)):
        raise ValueError("the EMF envelope must be a finite 1-D record")
    if np.max(np.abs(emf)) > table.emf_v[-1] * (1 + 1e-9):
        raise ValueError("the record's peak is beyond the gain table")
    step = 1.0 / float(sample_rate)
    attack = math.exp(-step / model.adaptive.attack_s)
    release = math.exp(-step / model.adaptive.release_s)
    out = np.empty_like(emf)
    selas = np.empty(emf.size)
    level = model.bias.sela_rest_v
    for index, value in enumerate(emf):
        amplitude = abs(value)
        target = model.adaptive.settled(_bilinear(table.gate_v, table.emf_v, table.sela_v, amplitude, level))
        if dynamic:
            decay = attack if target > level else release
            level = target + (level - target) * decay
        else:
            level = target
        selas[index] = level
        out[index] = _bilinear(table.gain, table.emf_v, table.sela_v, amplitude, level) * value
    return out, selas


def output_noise(density_w_hz, sample_rate, count, seed):
    """Complex white noise (antenna volts, peak phasor) of a density over the sampled band."""
    variance = 2 * LOAD_OHMS * density_w_hz * sample_rate
    rng = np.random.default_rng(seed)
    return math.sqrt(variance / 2) * (rng.standard_normal(count) + 1j * rng.standard_normal(count))
