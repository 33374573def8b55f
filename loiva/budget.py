"""Noise budget: impulse sensitivity, phase noise by source, injection shaping and jitter

Spectra are one-sided. S_phi (rad^2/Hz) is the phase spectrum and L = S_phi / 2 the single-sideband phase noise.
A noise current of density S_i (A^2/Hz) into a node whose impulse sensitivity is Gamma / q_max (rad/C) drives the
phase at a rate of density Gamma_rms^2 S_i / q_max^2 (rad^2/s), and the free-running phase takes that over
(2 pi f)^2. Injection locking high-passes the oscillator's own phase at the corner fc and passes the reference's
phase below it (first order). See "Noise shaping of injection locking and the injection-pulling spectrum", Part A,
steps 2 to 4, and "Waveform slope and phase sensitivity", step 1.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from loiva import measure

HARMONIC = 24
F_REF = 250e6
F_CARRIER = HARMONIC * F_REF
REFERENCE_FLOOR_DBC = -150.0
OFFSET_SPAN = (1e4, 1e8)
ISF_HARMONICS = 4
GAP_LIMIT = np.pi / 3
GRID_POINTS = 2001


# phase read from zero crossings

def phase_difference(time, kicked, reference_time, reference):
    """Phase of a kicked run against an unkicked one (rad, positive where the kicked run leads), at each zero
    crossing of the unkicked run, and the times of those crossings.

    Both runs start from one state, so their zero crossings pair one to one; a pair more than a quarter of a
    cycle apart is an error."""
    kicked_zeros = measure.crossings(time, kicked)
    reference_zeros = measure.crossings(reference_time, reference)
    count = min(len(kicked_zeros), len(reference_zeros))
    if count < 8 or abs(len(kicked_zeros) - len(reference_zeros)) > 1:
        raise ValueError(f"{len(kicked_zeros)} and {len(reference_zeros)} zero crossings do not pair")
    kicked_zeros, reference_zeros = kicked_zeros[:count], reference_zeros[:count]
    half_periods = np.diff(reference_zeros)
    half = np.concatenate([half_periods[:1], half_periods])
    lag = kicked_zeros - reference_zeros
    if np.any(np.abs(lag) > half / 2):
        raise ValueError("a kicked zero crossing is more than a quarter cycle from the unkicked one")
    return reference_zeros, -np.pi * lag / half


def kick_steps(times, difference, kicks, window):
    """Phase step (rad) of each kick: the mean phase difference over window (s) before the next kick, or before
    the last crossing, less the mean over window before the kick itself."""
    times, difference, kicks = (np.asarray(value, float) for value in (times, difference, kicks))
    if times.shape != difference.shape or len(kicks) < 1 or np.any(np.diff(kicks) <= 0):
        raise ValueError("crossing times and phases must pair, and kicks must rise")
    ends = np.append(kicks, times[-1])
    means = []
    for end in ends:
        inside = (times > end - window) & (times < end)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"fewer than two zero crossings in the window before {end:.4e} s")
        means.append(float(np.mean(difference[inside])))
    if kicks[0] - window < times[0] or np.any(np.diff(ends) < window):
        raise ValueError("the windows overlap a kick or leave the run")
    return np.diff(means)


def kick_phases(kicks, time, vd):
    """Tank phase (rad, 0 to 2 pi) of each kick instant, 0 at a rising zero crossing of vd."""
    rises = measure.crossings(time, vd, 0.0, "rise")
    phases = []
    for kick in np.asarray(kicks, float):
        index = np.searchsorted(rises, kick) - 1
        if index < 0 or index + 1 >= len(rises):
            raise ValueError(f"kick at {kick:.4e} s has no whole cycle of vd around it")
        phases.append(2 * np.pi * (kick - rises[index]) / (rises[index + 1] - rises[index]))
    return np.array(phases)


# impulse sensitivity function

@dataclass
class Isf:
    """Gamma(x) / q_max as a Fourier series, rad/C: dc, then cos and sin of each harmonic."""

    coefficients: np.ndarray
    residual: float

    def __call__(self, phase):
        return isf_basis(phase, (len(self.coefficients) - 1) // 2) @ self.coefficients

    @property
    def dc(self):
        return float(self.coefficients[0])

    @property
    def rms(self):
        return float(math.sqrt(self.coefficients[0] ** 2 + np.sum(self.coefficients[1:] ** 2) / 2))


def isf_basis(phase, harmonics):
    phase = np.asarray(phase, float)
    columns = [np.ones_like(phase)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phase), np.sin(k * phase)]
    return np.stack(columns, axis=-1)


def fit_isf(phases, steps, charge, harmonics=ISF_HARMONICS):
    """ISF per unit charge (rad/C) from the phase steps (rad) of kicks of charge (C) at phases (rad)."""
    phases, steps = np.asarray(phases, float), np.asarray(steps, float)
    if phases.shape != steps.shape or phases.ndim != 1:
        raise ValueError("phases and steps must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(steps))):
        raise ValueError("phases or steps hold a value that is not finite")
    if not charge > 0:
        raise ValueError(f"kick charge {charge} is not positive")
    if len(phases) < 2 * harmonics + 3:
        raise ValueError(f"{len(phases)} kicks are too few for {harmonics} harmonics")
    folded = np.sort(np.mod(phases, 2 * np.pi))
    gap = np.max(np.diff(np.append(folded, folded[0] + 2 * np.pi)))
    if gap > GAP_LIMIT:
        raise ValueError(f"the kicks leave a gap of {np.degrees(gap):.0f} degrees of the cycle")
    matrix = isf_basis(phases, harmonics)
    coefficients, *_ = np.linalg.lstsq(matrix, steps / charge, rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ coefficients - steps / charge) ** 2)))
    return Isf(coefficients, residual)


def charge_swing(inductance, frequency, amplitude):
    """Tank charge swing q_max = C A (C), with C the capacitance that resonates with inductance at frequency."""
    if not (inductance > 0 and frequency > 0 and amplitude > 0):
        raise ValueError("inductance, frequency and amplitude must be positive")
    return amplitude / ((2 * np.pi * frequency) ** 2 * inductance)


# device noise into the phase

def read_noise(path):
    """Vectors of an ngspice ascii rawfile: name -> array. The first of two vectors of one name is kept."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error
    if "Variables:" not in text or "Values:" not in text or "No. Points:" not in text:
        raise ValueError(f"{path}: not an ascii rawfile")
    names = []
    head, _, values = text.partition("Values:")
    listing = head.split("Variables:")[-1]
    for line in listing.strip().splitlines():
        words = line.split()
        if len(words) >= 2:
            names.append(words[1])
    count = int(re.search(r"No\. Points:\s*(\d+)", head)[1])
    try:
        numbers = [float(word) for index, word in enumerate(values.split()) if index % (len(names) + 1) != 0]
    except ValueError as error:
        raise ValueError(f"{path}: a value is not a number ({error})") from error
    if not names or len(numbers) != count * len(names):
        raise ValueError(f"{path}: {len(numbers)} values for {count} points of {len(names)} vectors")
    table = np.array(numbers).reshape(count, len(names))
    found = {}
    for column, name in enumerate(names):
        found.setdefault(name, table[:, column])
    return found


def device_totals(vectors):
    """Each device's total output noise density, keyed by its instance path; a device's parts (its vectors that
    extend another one's name by _part) are dropped."""
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        if any(name != other and name.startswith(other + "_") for other in names):
            continue
        path = name[len("onoise_"):]
        # OSDI devices are named n.<instance path>.n<model>; resistors by their path
        words = path.split(".")
        if len(words) > 1 and len(words[0]) == 1:
            words = words[1:-1] if words[0] == "n" and len(words) > 2 else words[1:]
        totals[".".join(words)] = vectors[name]
    if not totals:
        raise ValueError("the noise run names no device")
    return totals



def check_densities(gamma, densities):
    gamma = np.asarray(gamma, float)
    densities = np.asarray(densities, float)
    if gamma.ndim != 1 or densities.shape[:1] != gamma.shape or densities.ndim != 2:
        raise ValueError("densities must be bias points x devices, with one ISF value a bias point")
    if not (np.all(np.isfinite(gamma)) and np.all(np.isfinite(densities))) or np.any(densities < 0):
        raise ValueError("ISF values or densities are not finite, or a density is negative")
    return gamma, densities


def white_drive(gamma_d, gamma_c, density_d, density_c):
    """Phase drive (rad^2/s) of each device's white noise, the cycle average over the bias points of
    (|Gamma_d| i_d + |Gamma_c| i_c)^2, with Gamma in rad/C and i the device's short-circuit noise current
    density (A/rtHz) into the tank in differential and common mode at each bias point. Adding the two modes in
    phase bounds their correlation from above."""
    gamma_d, density_d = check_densities(gamma_d, density_d)
    gamma_c, density_c = check_densities(gamma_c, density_c)
    if density_d.shape != density_c.shape or gamma_d.shape != gamma_c.shape:
        raise ValueError("differential and common-mode inputs differ in shape")
    weighted = np.abs(gamma_d)[:, None] * density_d + np.abs(gamma_c)[:, None] * density_c
    return np.mean(weighted ** 2, axis=0)


def slow_drive(gamma_d, gamma_c, density_d, density_c):
    """Phase drive (rad^2/s) of each device's noise at an offset far below the carrier, which enters through the
    ISF's dc term weighted by the device's own modulation over the cycle: (|<Gamma_d i_d>| + |<Gamma_c i_c>|)^2.
    Each device's transfer to the tank keeps its sign over the cycle."""
    gamma_d, density_d = check_densities(gamma_d, density_d)
    gamma_c, density_c = check_densities(gamma_c, density_c)
    if density_d.shape != density_c.shape or gamma_d.shape != gamma_c.shape:
        raise ValueError("differential and common-mode inputs differ in shape")
    differential = np.abs(np.mean(gamma_d[:, None] * density_d, axis=0))
    common = np.abs(np.mean(gamma_c[:, None] * density_c, axis=0))
    return (differential + common) ** 2


def free_running(drive, offsets):
    """Free-running phase spectrum (rad^2/Hz) from a phase drive (rad^2/s) at each offset (Hz)."""
    drive, offsets = np.asarray(drive, float), np.asarray(offsets, float)
    if np.any(offsets <= 0) or np.any(drive < 0) or not np.all(np.isfinite(drive)):
        raise ValueError("offsets must be positive and drives finite and not negative")
    return drive / (2 * np.pi * offsets) ** 2


def tuning_phase(gain, density, offsets):
    """Free-running phase spectrum (rad^2/Hz) from a tuning-voltage density (V^2/Hz) through a gain (Hz/V)."""
    offsets, density = np.asarray(offsets, float), np.asarray(density, float)
    if np.any(offsets <= 0) or np.any(density < 0) or not np.isfinite(gain):
        raise ValueError("offsets must be positive, densities not negative and the gain finite")
    return gain ** 2 * density / offsets ** 2


# pulse timing

def pulse_centres(time, pulse, level, start=None):
    """Centre (s) of each whole pulse, the mean of its rising and falling crossings of level, from start on."""
    rises = measure.crossings(time, pulse, level, "rise")
    falls = measure.crossings(time, pulse, level, "fall")
    if start is not None:
        rises = rises[rises >= start]
    centres = []
    for rise in rises:
        after = falls[falls > rise]
        if len(after):
            centres.append((rise + after[0]) / 2)
    if not centres:
        raise ValueError("no whole pulse")
    return np.array(centres)


def timing_variance(offsets, sensitivity, density):
    """Variance (s^2) of an edge's time from one node: the integral over the kick instants of h^2 S / 2, where h
    (s/C) is the edge's shift per unit charge kicked into the node and S (A^2/Hz) the node's one-sided white
    noise current density at that instant."""
    offsets, sensitivity, density = (np.asarray(value, float) for value in (offsets, sensitivity, density))
    if not (offsets.shape == sensitivity.shape == density.shape) or offsets.ndim != 1 or len(offsets) < 2:
        raise ValueError("offsets, sensitivities and densities must pair, at least two of each")
    if np.any(np.diff(offsets) <= 0) or np.any(density < 0):
        raise ValueError("offsets must rise and densities must not be negative")
    if not (np.all(np.isfinite(sensitivity)) and np.all(np.isfinite(density))):
        raise ValueError("sensitivities and densities must be finite")
    values = sensitivity ** 2 * density / 2
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(offsets)))


def sampled_timing_phase(variance, rate, offsets, carrier=F_CARRIER):
    """Phase spectrum (rad^2/Hz) at the carrier of a white timing error of variance (s^2) taken once a period
    at rate (Hz): one-sided 2 sigma^2 / rate below rate / 2, times (2 pi carrier)^2."""
    offsets = np.asarray(offsets, float)
    if not (variance >= 0 and rate > 0) or np.any(offsets >= rate / 2):
        raise ValueError("variance must not be negative, and offsets must lie below half the rate")
    return np.full(offsets.shape, (2 * np.pi * carrier) ** 2 * 2 * variance / rate)


# injection shaping

def own_shaping(offsets, corner):
    """|H|^2 of the oscillator's own phase under injection: first-order high pass at corner (Hz)."""
    if not corner > 0:
        raise ValueError(f"corner {corner} is not positive")
    offsets = np.asarray(offsets, float)
    return offsets ** 2 / (offsets ** 2 + corner ** 2)


def followed_shaping(offsets, corner):
    """|H|^2 of the injected phase: first-order low pass at corner (Hz)."""
    if not corner > 0:
        raise ValueError(f"corner {corner} is not positive")
    offsets = np.asarray(offsets, float)
    return corner ** 2 / (offsets ** 2 + corner ** 2)


def reference_phase(offsets, floor_dbc=REFERENCE_FLOOR_DBC, harmonic=HARMONIC):
    """Phase spectrum (rad^2/Hz) of the reference floor multiplied up by harmonic: L + 20 log harmonic, and
    S_phi = 2 L."""
    offsets = np.asarray(offsets, float)
    level = floor_dbc + 20 * math.log10(harmonic)
    return np.full(offsets.shape, 2 * 10 ** (level / 10))


def corner_from_decay(decay, period):
    """Corner (Hz) of a lock whose phase error keeps decay of itself each period (s): exp(-2 pi fc T) = decay."""
    if not 0 < decay < 1:
        raise ValueError(f"decay a period {decay} is not between 0 and 1")
    if not period > 0:
        raise ValueError(f"period {period} is not positive")
    return -math.log(decay) / (2 * math.pi * period)


# integration

def offset_grid(span=OFFSET_SPAN, points=GRID_POINTS):
    return np.logspace(math.log10(span[0]), math.log10(span[1]), points)


def on_grid(frequencies, density, grid):
    """A density sampled at frequencies, interpolated onto grid in log f, and log-log where no sample is zero; the
    grid must lie within frequencies."""
    frequencies, density = np.asarray(frequencies, float), np.asarray(density, float)
    if frequencies.shape != density.shape or len(frequencies) < 2 or np.any(np.diff(frequencies) <= 0):
        raise ValueError("a density needs at least two rising frequencies")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("a density to interpolate must be finite and not negative")
    if grid[0] < frequencies[0] * (1 - 1e-9) or grid[-1] > frequencies[-1] * (1 + 1e-9):
        raise ValueError("the grid runs outside the sampled frequencies")
    if np.all(density > 0):
        return np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(density)))
    return np.interp(np.log(grid), np.log(frequencies), density)


def integrate(offsets, spectrum):
    """Integral of a phase spectrum over offsets (rad^2), trapezoidal in log f."""
    offsets, spectrum = np.asarray(offsets, float), np.asarray(spectrum, float)
    if offsets.shape != spectrum.shape or len(offsets) < 2 or np.any(np.diff(offsets) <= 0):
        raise ValueError("a spectrum needs at least two rising offsets")
    if np.any(spectrum < 0) or not np.all(np.isfinite(spectrum)):
        raise ValueError("a phase spectrum must be finite and not negative")
    log_f = np.log(offsets)
    values = spectrum * offsets
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(log_f)))


def jitter(offsets, spectrum, carrier=F_CARRIER):
    """rms jitter (s) of a phase spectrum (rad^2/Hz) over the offsets given."""
    return math.sqrt(integrate(offsets, spectrum)) / (2 * math.pi * carrier)


def ssb_dbc(spectrum):
    """Single-sideband phase noise L (dBc/Hz) of a phase spectrum."""
    return 10 * np.log10(np.asarray(spectrum, float) / 2)
