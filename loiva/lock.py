"""Injection-lock measurements: per-pulse phase map, lock range and hold instants"""

import numpy as np

from loiva.measure import crossings

F_REF = 250e6
HARMONICS = 3
GRID = 3600


def _trace(time, values, name):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape or len(time) < 3:
        raise ValueError(f"{name}: needs one value at each of at least 3 time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError(f"{name}: non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{name}: time does not rise")
    return time, values


def pulse_edges(time, pulse, level, start=None):
    """Rising and falling crossings (s) of level by each whole pulse after start."""
    time, pulse = _trace(time, pulse, "pulse")
    rises = crossings(time, pulse, level, "rise")
    falls = crossings(time, pulse, level, "fall")
    if start is not None:
        rises = rises[rises >= start]
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            pairs.append((rise, later[0]))
    if not pairs:
        raise ValueError("no whole pulse in the trace")
    return np.array(pairs)


def per_pulse_map(time, injected, reference, edges, settle=1.0e-9):
    """Phase at each pulse and the phase that the pulse takes away.

    injected and reference are the differential voltages of two identical tanks, of which only
    the first is pulsed. edges holds the (rise, fall) times of each pulse. theta (rad) is the
    phase of the injected tank at the pulse centre, counted from its last rising zero crossing
    before the pulse, and g (rad) is the phase that the injected tank loses against the
    reference from before this pulse to before the next, so that theta_next = theta + dw T - g.
    Every pulse but the last gives one point. Returns (theta, g, period).
    """
    time, injected = _trace(time, injected, "injected tank")
    _, reference = _trace(time, reference, "reference tank")
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 2 or edges.shape[1] != 2 or len(edges) < 3:
        raise ValueError("need the edges of at least 3 pulses")
    if np.any(edges[:, 1] <= edges[:, 0]) or np.any(np.diff(edges[:, 0]) <= 0):
        raise ValueError("pulse edges out of order")
    own = crossings(time, injected, 0.0, "rise")
    other = crossings(time, reference, 0.0, "rise")
    quiet = other[(other > edges[0, 0] - settle) & (other < edges[-1, 1])]
    if len(quiet) < 10:
        raise ValueError("reference tank has too few zero crossings under the pulses")
    period = (quiet[-1] - quiet[0]) / (len(quiet) - 1)
    if np.any(np.abs(np.diff(quiet) - period) > 0.05 * period):
        raise ValueError("reference tank does not oscillate steadily")

    # injected lag against the reference just before each pulse
    lags = []
    phases = []
    for rise, fall in edges:
        before = own[own < rise]
        if len(before) == 0 or rise - before[-1] > 1.5 * period:
            raise ValueError(f"injected tank has no zero crossing before the pulse at {rise:.4e} s")
        last = before[-1]
        partner = other[np.argmin(np.abs(other - last))]
        lags.append(last - partner)
        cycles = ((rise + fall) / 2 - last) / period
        phases.append(2 * np.pi * (cycles - np.floor(cycles)))
    lags = np.array(lags)
    shifts = np.diff(lags)
    shifts -= period * np.round(shifts / period)
    return np.array(phases[:-1]), 2 * np.pi * shifts / period, period


def fit_map(theta, g, harmonics=HARMONICS):
    """Least-squares series g = c + sum of a_m sin 2m theta + b_m cos 2m theta.

    Returns the coefficients (c, a_1, b_1, ..., a_M, b_M) and the rms residual (rad).
    """
    theta = np.asarray(theta, dtype=float)
    g = np.asarray(g, dtype=float)
    if theta.ndim != 1 or theta.shape != g.shape:
        raise ValueError("theta and g must be equal-length vectors")
    if not (np.all(np.isfinite(theta)) and np.all(np.isfinite(g))):
        raise ValueError("non-finite phase or step")
    if len(theta) < 2 * harmonics + 3:
        raise ValueError(f"{len(theta)} points cannot fit {harmonics} harmonics")
    basis = _basis(theta, harmonics)
    coefficients, *_ = np.linalg.lstsq(basis, g, rcond=None)
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise ValueError("the phases do not spread over the cycle")
    residual = float(np.sqrt(np.mean((basis @ coefficients - g) ** 2)))
    return coefficients, residual


def _basis(theta, harmonics):
    columns = [np.ones_like(theta)]
    for m in range(1, harmonics + 1):
        columns += [np.sin(2 * m * theta), np.cos(2 * m * theta)]
    return np.column_stack(columns)


def evaluate(coefficients, theta):
    """g at theta from fit_map's coefficients."""
    coefficients = np.asarray(coefficients, dtype=float)
    harmonics = (len(coefficients) - 1) // 2
    return _basis(np.atleast_1d(np.asarray(theta, dtype=float)), harmonics) @ coefficients


def lock_range(coefficients, f_ref=F_REF):
    """Lock range each way (Hz) from the map, and the phase at the middle of the range.

    A free-running oscillator dw above the injection holds lock where g(theta) = dw T with
    0 < g' < 2, so the range up is the largest g and the range down the smallest, each over
    2 pi T. theta_mid (rad, in -pi/2 to pi/2) is the stable lock point at the middle of the range.
    """
    grid = np.linspace(-np.pi / 2, np.pi / 2, GRID, endpoint=False)
    values = evaluate(coefficients, grid)
    slope = np.gradient(values, grid)
    top = float(values.max())
    bottom = float(values.min())
    if top <= 0 or bottom >= 0:
        raise ValueError("the map does not hold lock at zero detuning")
    middle = (top + bottom) / 2
    stable = (slope > 0) & (slope < 2)
    cross = np.flatnonzero(stable & (np.sign(values - middle) != np.sign(np.roll(values, -1) - middle)))
    if len(cross) == 0:
        raise ValueError("no stable lock point at the middle of the range")
    index = cross[np.argmin(np.abs(grid[cross]))]
    step = grid[1] - grid[0]
    low, high = values[index] - middle, values[(index + 1) % GRID] - middle
    theta_mid = grid[index] + step * low / (low - high)
    return top * f_ref / (2 * np.pi), -bottom * f_ref / (2 * np.pi), float(theta_mid)


def held_phase(theta, held):
    """First-harmonic fit of a held voltage against the tank phase at the pulse centre.

    Returns (amplitude, phase, offset) of held = offset + amplitude sin(theta + phase),
    so phase (rad) is how far after the pulse centre the front end holds.
    """
    theta = np.asarray(theta, dtype=float)
    held = np.asarray(held, dtype=float)
    if theta.ndim != 1 or theta.shape != held.shape or len(theta) < 5:
        raise ValueError("need at least 5 held values, one at each phase")
    if not (np.all(np.isfinite(theta)) and np.all(np.isfinite(held))):
        raise ValueError("non-finite phase or held voltage")
    basis = np.column_stack([np.ones_like(theta), np.sin(theta), np.cos(theta)])
    (offset, sine, cosine), *_ = np.linalg.lstsq(basis, held, rcond=None)
    amplitude = float(np.hypot(sine, cosine))
    if amplitude == 0:
        raise ValueError("held voltage does not follow the tank")
    return amplitude, float(np.arctan2(cosine, sine)), float(offset)
