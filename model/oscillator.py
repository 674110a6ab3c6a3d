"""Describing-function model of the zambra-tank oscillator and its search."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from scipy.interpolate import CubicSpline, PchipInterpolator
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

REFERENCE = 156.25e6
TARGET = 2.5e9
DIVIDE = 8
WINDOW = 32
THRESHOLD = 64
BITS = 4
CODES = 2 ** BITS

RIPPLE = 10e-3
RIPPLE_OFFSET = 1e6

# differential port, two 50 ohm halves
PORT_IMPEDANCE = 100.0


class ModelError(RuntimeError):
    pass


# block-run output

def read_wrdata(path, vectors, complex_values=False, rows=None):
    """Read an ngspice wrdata file: the scale and one array for each vector.

    Each vector takes two columns (scale, value), or three for complex data
    (scale, real, imaginary). A missing, short or garbled file raises.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: block-run output is missing")
    width = 3 if complex_values else 2
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: unreadable block-run output ({error})") from error
    if table.size == 0:
        raise ModelError(f"{path}: block-run output is empty")
    if table.shape[1] != width * vectors:
        raise ModelError(f"{path}: {table.shape[1]} columns, expected {width * vectors}")
    if rows is not None and table.shape[0] != rows:
        raise ModelError(f"{path}: {table.shape[0]} rows, expected {rows}")
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: block-run output holds a value that is not finite")
    scale = table[:, 0]
    for k in range(1, vectors):
        if not np.array_equal(table[:, k * width], scale):
            raise ModelError(f"{path}: vector {k + 1} has its own scale")
    values = []
    for k in range(vectors):
        column = table[:, k * width + 1]
        if complex_values:
            column = column + 1j * table[:, k * width + 2]
        values.append(column)
    return scale, values


def read_transient(path, vectors, stop):
    """A wrdata transient that must reach its stop time."""
    time, values = read_wrdata(path, vectors)
    if time[-1] < stop * (1 - 1e-6):
        raise ModelError(f"{path}: run ends at {time[-1]:.4g} s, before {stop:.4g} s")
    if np.any(np.diff(time) <= 0):
        raise ModelError(f"{path}: time does not increase")
    return time, values


# tank

def admittance_network(frequency, admittance, name=""):
    """One-port scikit-rf network of a differential admittance."""
    axis = skrf.Frequency.from_f(np.asarray(frequency, float), unit="hz")
    y = np.asarray(admittance, complex).reshape(-1, 1, 1)
    return skrf.Network(frequency=axis, y=y, z0=PORT_IMPEDANCE, name=name)


class Tank:
    """Smooth Y(f) of one tank state, from its scikit-rf network."""

    def __init__(self, network):
        self.network = network
        frequency = network.f
        if len(frequency) < 4:
            raise ModelError("tank sweep needs at least four points")
        y = network.y[:, 0, 0]
        self._real = CubicSpline(frequency, y.real)
        self._imag = CubicSpline(frequency, y.imag)
        self.low = frequency[0]
        self.high = frequency[-1]

    def __call__(self, frequency):
        return self._real(frequency) + 1j * self._imag(frequency)

    def susceptance_slope(self, frequency):
        return float(self._imag(frequency, 1))

    def zero_phase(self, extra_capacitance=0.0):
        """Frequency where Im(Y) + 2 pi f C_extra crosses zero upwards."""
        frequency = self.network.f

        def susceptance(f):
            return float(self._imag(f)) + 2 * math.pi * f * extra_capacitance

        values = np.array([susceptance(f) for f in frequency])
        rising = np.where((values[:-1] < 0) & (values[1:] >= 0))[0]
        if len(rising) != 1:
            raise ModelError(
                f"tank has {len(rising)} zero-phase crossings between "
                f"{self.low / 1e9:.3f} and {self.high / 1e9:.3f} GHz, expected one")
        k = rising[0]
        return brentq(susceptance, frequency[k], frequency[k + 1], xtol=1.0)

    def quality(self, frequency):
        """Loaded Q, f/(2G) dB/df, at a zero-phase frequency."""
        return frequency * self.susceptance_slope(frequency) / (2 * float(self._real(frequency)))

    def parallel_resistance(self, frequency):
        return 1.0 / float(self._real(frequency))


# core

@dataclass
class CoreRun:
    """Driven runs at one code: Y_core(A) = Y_cell,driven(A) - Y_cell,AC."""
    code: int
    frequency: float
    amplitude: np.ndarray
    admittance: np.ndarray

    @property
    def conductance(self):
        return self.admittance.real

    @property
    def capacitance(self):
        return self.admittance.imag / (2 * math.pi * self.frequency)


class Core:
    """Y_core(A, code), monotone in A and linear in code between two driven codes."""

    def __init__(self, low, high):
        if low.code >= high.code:
            raise ModelError("core runs must be given lowest code first")
        if not np.array_equal(low.amplitude, high.amplitude):
            raise ModelError("core runs at the two codes use different amplitudes")
        if np.any(np.diff(low.amplitude) <= 0):
            raise ModelError("core amplitudes must rise")
        self.low = low
        self.high = high
        self.amplitude_low = float(low.amplitude[0])
        self.amplitude_high = float(low.amplitude[-1])
        self._g = [PchipInterpolator(run.amplitude, run.conductance) for run in (low, high)]
        self._c = [PchipInterpolator(run.amplitude, run.capacitance) for run in (low, high)]

    def _share(self, code):
        return (code - self.low.code) / (self.high.code - self.low.code)

    def _check(self, amplitude):
        if not self.amplitude_low <= amplitude <= self.amplitude_high:
            raise ModelError(
                f"amplitude {amplitude:.3f} V lies outside the driven runs "
                f"({self.amplitude_low:.2f} to {self.amplitude_high:.2f} V)")

    def conductance(self, amplitude, code):
        self._check(amplitude)
        share = self._share(code)
        return float((1 - share) * self._g[0](amplitude) + share * self._g[1](amplitude))

    def capacitance(self, amplitude, code):
        self._check(amplitude)
        share = self._share(code)
        return float((1 - share) * self._c[0](amplitude) + share * self._c[1](amplitude))


@dataclass
class Oscillation:
    code: int
    frequency: float
    amplitude: float


def oscillation(tank, core, code):
    """Solve Re(Y_tank + Y_core(A)) = 0 for A and Im(...) = 0 for f."""

    def frequency_at(amplitude):
        return tank.zero_phase(core.capacitance(amplitude, code))

    def balance(amplitude):
        f = frequency_at(amplitude)
        return float(tank(f).real) + core.conductance(amplitude, code)

    low, high = core.amplitude_low, core.amplitude_high
    if balance(low) >= 0:
        raise ModelError(f"code {code}: the core cannot start the tank at {low:.2f} V")
    if balance(high) < 0:
        raise ModelError(f"code {code}: the swing exceeds the driven runs' {high:.2f} V")
    amplitude = brentq(balance, low, high, xtol=1e-5)
    return Oscillation(code, frequency_at(amplitude), amplitude)


# search

def window_count(frequency):
    """ck_div8 edges expected in the count window, not yet rounded."""
    return frequency / DIVIDE * WINDOW / REFERENCE


def search(frequencies, phase="floor"):
    """The code the search holds when every window counts floor or ceil edges."""
    pick = {"floor": math.floor, "ceil": math.ceil}[phase]
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if pick(window_count(frequencies[trial])) >= THRESHOLD:
            code = trial
    return code


def reachable_codes(frequencies):
    """Every code that some mix of window phases can leave."""
    finals = set()

    def follow(code, bit):
        if bit < 0:
            finals.add(code)
            return
        trial = code | (1 << bit)
        count = window_count(frequencies[trial])
        for edges in {math.floor(count), math.ceil(count)}:
            follow(trial if edges >= THRESHOLD else code, bit - 1)

    follow(0, BITS - 1)
    return sorted(finals)


# supply spur

def spur_dbc(k_reg, h_reg, k_dir, ripple=RIPPLE, offset=RIPPLE_OFFSET):
    """Sideband of a supply ripple, with both pushing paths added as a bound."""
    deviation = (abs(k_reg) * abs(h_reg) + abs(k_dir)) * ripple
    if deviation <= 0:
        raise ModelError("no frequency deviation from the supply ripple")
    return 20 * math.log10(deviation / (2 * offset))


# phase noise

def phase_weights(phases):
    """Tank sensitivity sin^2 at each phase of v = A cos(phase), mean 1."""
    weight = np.sin(np.asarray(phases, float)) ** 2
    if weight.mean() <= 0:
        raise ModelError("phases give the tank no sensitivity")
    return weight / weight.mean()


def noise_factor(core_noise, parallel_resistance, temperature):
    """F = 1 + S_core / (4 k T / R_p), S_core in A^2/Hz."""
    tank_noise = 4 * BOLTZMANN * (temperature + KELVIN) / parallel_resistance
    return 1 + core_noise / tank_noise


def leeson(offset, frequency, quality, parallel_resistance, amplitude, factor, temperature):
    """L(df) in dBc/Hz, no flicker corner."""
    offset = np.asarray(offset, float)
    power = amplitude ** 2 / (2 * parallel_resistance)
    floor = 2 * factor * BOLTZMANN * (temperature + KELVIN) / power
    return 10 * np.log10(floor * (1 + (frequency / (2 * quality * offset)) ** 2))


def baseband_phase_noise(frequency_noise, offset):
    """L(f_m) = S_f / (2 f_m^2) in dBc/Hz, S_f in Hz^2/Hz."""
    frequency_noise = np.asarray(frequency_noise, float)
    offset = np.asarray(offset, float)
    if np.any(frequency_noise <= 0) or np.any(offset <= 0):
        raise ModelError("frequency noise and offset must be positive")
    return 10 * np.log10(frequency_noise / (2 * offset ** 2))


def power_sum_db(*levels):
    """Sum of uncorrelated terms given in dB."""
    return 10 * np.log10(sum(10 ** (np.asarray(level, float) / 10) for level in levels))


# waveforms

def rising_crossings(time, value):
    """Times where value crosses zero upwards, linearly interpolated."""
    k = np.where((value[:-1] < 0) & (value[1:] >= 0))[0]
    return time[k] - value[k] * (time[k + 1] - time[k]) / (value[k + 1] - value[k])


def cycle_frequency(time, value, start, cycles):
    """Mean frequency over whole cycles after start; needs at least `cycles` of them."""
    crossings = rising_crossings(time, value)
    crossings = crossings[crossings >= start]
    if len(crossings) - 1 < cycles:
        raise ModelError(f"{max(len(crossings) - 1, 0)} whole cycles after {start:.3g} s, "
                         f"expected at least {cycles}")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def cycle_by_cycle(time, value):
    """Frequency of each whole cycle between rising crossings, at the cycle's midpoint."""
    crossings = rising_crossings(time, value)
    if len(crossings) < 3:
        raise ModelError(f"{len(crossings)} rising crossings, too few for a frequency")
    return (crossings[:-1] + crossings[1:]) / 2, 1 / np.diff(crossings)


def modulation(time, value, offset, reference, start):
    """Complex component of the frequency at `offset` over whole periods after start.

    A frequency moving as D sin(2 pi offset (t - reference) + phase) returns D exp(j phase).
    """
    return modulations(time, value, [offset], reference, start)[0]


def modulations(time, value, offsets, reference, start):
    """Complex components of the frequency at several offsets, fitted together.

    The cycle-by-cycle frequency is fitted with a mean, a linear drift, and a sine
    and a cosine of 2 pi offset (t - reference) for each offset, over whole periods
    of the lowest offset after start.
    """
    centre, frequency = cycle_by_cycle(time, value)
    lowest = min(offsets)
    periods = math.floor((centre[-1] - start) * lowest * (1 + 1e-9))
    if periods < 1:
        raise ModelError(f"less than one period at {lowest:.4g} Hz after {start:.4g} s")
    stop = start + periods / lowest
    keep = (centre >= start) & (centre <= stop)
    if np.count_nonzero(keep) < 16:
        raise ModelError(f"{np.count_nonzero(keep)} cycles between {start:.4g} and {stop:.4g} s")
    t = centre[keep]
    columns = [np.ones_like(t), t - (start + stop) / 2]
    for offset in offsets:
        angle = 2 * math.pi * offset * (t - reference)
        columns += [np.sin(angle), np.cos(angle)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), frequency[keep], rcond=None)
    if not np.all(np.isfinite(fit)):
        raise ModelError("frequency fit is not finite")
    return [complex(fit[2 + 2 * k], fit[3 + 2 * k]) for k in range(len(offsets))]


def fundamental(time, value, frequency, start, cycles, points=256):
    """Complex amplitude of the fundamental over whole cycles from start."""
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise ModelError(f"fundamental window {start:.4g} to {stop:.4g} s lies outside the run")
    grid = start + np.arange(cycles * points) / (points * frequency)
    samples = np.interp(grid, time, value)
    return 2 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))
