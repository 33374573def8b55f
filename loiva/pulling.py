"""Injection pulling"""

from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import CubicSpline
from scipy.signal.windows import blackmanharris

from loiva.measure import crossings

LEAST_BEATS = 10
LOBE_BINS = 4
SETTLED_RAD = 1e-3


@dataclass(frozen=True)
class Pulling:
    """Result of a pulling measurement; the figures are None when the oscillator is locked.

    beat_hz is the slip rate of the phase against the injection. comb_db holds the main
    line and the comb lines beyond it, away from the injection, in dB against the main
    line; comb_step_db is their mean drop a line. injection_db is the edge line at the
    injection frequency in dB against the main line.
    """

    locked: bool
    beat_hz: float | None = None
    comb_db: np.ndarray | None = None
    comb_step_db: float | None = None
    injection_db: float | None = None


def adler_phase(detuning_hz, lock_hz, duration, rate, theta_start=0.0):
    """Integrate Adler's equation, d(theta)/dt = 2 pi (detuning_hz - lock_hz sin theta).

    Returns the times (s), uniform at rate samples a second over duration (s), and theta (rad),
    the oscillator phase against the injection.
    """
    detuning = 2 * np.pi * float(detuning_hz)
    lock = 2 * np.pi * float(lock_hz)
    if not (np.isfinite(detuning) and np.isfinite(lock) and lock >= 0):
        raise ValueError("detuning must be finite and lock range finite and not negative")
    if not (duration > 0 and rate > 0):
        raise ValueError("duration and rate must be positive")
    times = np.arange(int(round(duration * rate)) + 1) / rate
    solution = solve_ivp(
        lambda _, theta: detuning - lock * np.sin(theta),
        (0.0, times[-1]),
        [float(theta_start)],
        method="DOP853",
        t_eval=times,
        rtol=1e-11,
        atol=1e-12,
        max_step=0.05 / (abs(detuning_hz) + lock_hz + 1.0 / duration),
    )
    if not solution.success:
        raise RuntimeError(f"Adler integration failed: {solution.message}")
    return times, solution.y[0]


def pulled_waveform(t, theta, injection_hz):
    """Oscillator output cos(2 pi injection_hz t + theta)."""
    return np.cos(2 * np.pi * injection_hz * np.asarray(t) + np.asarray(theta))


def oscillator_phase(t, v, injection_hz):
    """Phase of v against the injection (rad, unwrapped) at each rising zero crossing of v."""
    times = crossings(t, v, 0.0, "rise")
    if len(times) < 3:
        raise ValueError(f"{len(times)} rising zero crossings, the waveform does not oscillate")
    return times, 2 * np.pi * (np.arange(len(times)) - injection_hz * times)


def slip_times(times, theta):
    """Times (s) at which theta has moved each further whole turn from its first value."""
    turns = (theta - theta[0]) / (2 * np.pi)
    if turns[-1] < 0:
        turns = -turns
    levels = np.arange(1, np.floor(turns.max()) + 1)
    reached = np.searchsorted(np.maximum.accumulate(turns), levels)
    fraction = (levels - turns[reached - 1]) / (turns[reached] - turns[reached - 1])
    return times[reached - 1] + fraction * (times[reached] - times[reached - 1])


def line_levels(t, v, start, stop, frequencies):
    """Power (dB, common arbitrary reference) of v's spectral lines at frequencies (Hz).

    One Blackman-Harris FFT over [start, stop] (s); a line's power is summed over its
    main lobe, so it holds wherever the line falls between bins.
    """
    points = int(np.count_nonzero((t >= start) & (t <= stop)))
    grid = start + np.arange(points) * ((stop - start) / points)
    first = max(int(np.searchsorted(t, start)) - 2, 0)
    last = min(int(np.searchsorted(t, stop)) + 2, len(t))
    samples = CubicSpline(t[first:last], v[first:last])(grid)
    power = np.abs(np.fft.rfft(samples * blackmanharris(points, sym=False))) ** 2
    levels = []
    for frequency in frequencies:
        centre = int(round(frequency * (stop - start)))
        if centre - LOBE_BINS < 1 or centre + LOBE_BINS >= len(power):
            raise ValueError(f"line at {frequency:.6g} Hz lies outside the spectrum")
        levels.append(10 * np.log10(power[centre - LOBE_BINS : centre + LOBE_BINS + 1].sum()))
    return np.array(levels)


def measure_pulling(t, v, injection_hz, steps=3):
    """Measure beat and comb of an oscillator waveform v(t) injected at injection_hz.

    The beat comes from the slips of the phase against the injection, the comb from one FFT
    over the whole beats between the first and last slip. See "Noise shaping of injection
    locking and the injection-pulling spectrum", Part B: the comb lies on one side, lines at
    injection_hz + k beat for k >= 0 (k <= 0 when the oscillator runs below the injection),
    the main line at k = 1 and geometric from there outward.
    """
    t = np.asarray(t, dtype=float)
    times, theta = oscillator_phase(t, v, injection_hz)
    if abs(theta[-1] - theta[0]) < 2 * np.pi:
        if _settled(times, theta):
            return Pulling(locked=True)
        raise ValueError("phase moves less than a turn and has not settled: record too short")
    slips = slip_times(times, theta)
    beats = len(slips) - 1
    if beats < LEAST_BEATS:
        raise ValueError(f"{beats} whole beats in the record, at least {LEAST_BEATS} needed")
    beat = beats / (slips[-1] - slips[0])
    side = np.sign(theta[-1] - theta[0])
    lines = injection_hz + side * beat * np.arange(steps + 2)
    levels = line_levels(t, v, slips[0], slips[-1], lines)
    comb = levels[1:] - levels[1]
    return Pulling(
        locked=False,
        beat_hz=float(beat),
        comb_db=comb,
        comb_step_db=float(-comb[-1] / steps),
        injection_db=float(levels[0] - levels[1]),
    )


def _settled(times, theta):
    last_quarter = times >= times[0] + 0.75 * (times[-1] - times[0])
    return np.ptp(theta[last_quarter]) < SETTLED_RAD
