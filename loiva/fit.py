"""Per-pulse injection map and its continuous-time model"""

from dataclasses import dataclass

import numpy as np

HARMONICS = (2, 4, 6, 8, 10)
FLOW_STEPS = 256
LEAST_PHASES = 8
RATE_SPAN = (0.0, 0.3, 0.6, 0.9)
SLOPE_LIMIT = 0.95
GAP_LIMIT = np.pi / 4
GOLDEN_SHARE = (3 - np.sqrt(5)) / 2
WALKS = 3
PLAN_STARTS = 36
PLAN_ROTATIONS = np.arange(0.05, 0.96, 0.01)
PLAN_SCALES = (0.7, 1.0, 1.3)
PLAN_OFFSETS = (-0.1, 0.0, 0.1)
CLUSTER = np.radians(5.0)


def basis(theta, harmonics=HARMONICS):
    """Columns 1, sin(k theta), cos(k theta) for each even harmonic k; the map repeats every half cycle."""
    theta = np.asarray(theta, dtype=float)
    columns = [np.ones_like(theta)]
    for k in harmonics:
        columns += [np.sin(k * theta), np.cos(k * theta)]
    return np.stack(columns, axis=-1)


def series(coefficients, theta):
    return basis(theta, HARMONICS[:(len(coefficients) - 1) // 2]) @ np.asarray(coefficients)


def slope(coefficients, theta):
    """d/dtheta of a series."""
    coefficients = np.asarray(coefficients)
    theta = np.asarray(theta, dtype=float)
    total = np.zeros_like(theta)
    for index, k in enumerate(HARMONICS[:(len(coefficients) - 1) // 2]):
        total += k * (coefficients[1 + 2 * index] * np.cos(k * theta) - coefficients[2 + 2 * index] * np.sin(k * theta))
    return total


@dataclass
class PulseMap:
    """theta_next = theta + detune * period - correction(theta), phases in radians of the tank."""

    coefficients: np.ndarray
    period: float
    residual: float

    def correction(self, theta):
        return series(self.coefficients, theta)

    def step(self, theta, detune):
        return theta + detune * self.period - self.correction(theta)

    def range_up(self):
        """Largest positive detuning, rad/s, that still has a fixed point."""
        return float(np.max(self.correction(_grid()))) / self.period

    def range_down(self):
        """Largest negative detuning magnitude, rad/s, that still has a fixed point."""
        return float(-np.min(self.correction(_grid()))) / self.period

    def lock_point(self, detune):
        """Stable fixed point nearest zero, or None outside the lock range."""
        theta = _grid(4096) - np.pi / 2
        error = detune * self.period - self.correction(theta)
        stable = slope(self.coefficients, theta) > 0
        found = [theta[i] - error[i] * (theta[i + 1] - theta[i]) / (error[i + 1] - error[i])
                 for i in range(len(theta) - 1)
                 if error[i] * error[i + 1] <= 0 and error[i] != error[i + 1] and stable[i] and stable[i + 1]]
        return min(found, key=abs) if found else None


def _grid(count=2048):
    return np.linspace(0.0, np.pi, count, endpoint=False)


def fit_map(theta, correction, period, harmonics=3):
    """Least-squares series for the per-pulse correction measured at a set of phases."""
    theta = np.asarray(theta, dtype=float)
    correction = np.asarray(correction, dtype=float)
    if theta.shape != correction.shape or theta.ndim != 1:
        raise ValueError("phases and corrections must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(theta)) and np.all(np.isfinite(correction))):
        raise ValueError("phases or corrections hold a value that is not finite")
    if not period > 0:
        raise ValueError(f"reference period {period} is not positive")
    folded = np.unique(np.round(np.mod(theta, np.pi), 9))
    if len(folded) < max(LEAST_PHASES, 2 * harmonics + 2):
        raise ValueError(f"{len(folded)} distinct phases are too few for {harmonics} harmonics")
    gap = largest_gap(folded)
    if gap > GAP_LIMIT:
        raise ValueError(f"the phases leave a gap of {np.degrees(gap):.0f} degrees of the half cycle")
    matrix = basis(theta, HARMONICS[:harmonics])
    coefficients, *_ = np.linalg.lstsq(matrix, correction, rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ coefficients - correction) ** 2)))
    return PulseMap(coefficients, float(period), residual)


def largest_gap(theta):
    """Widest gap (rad) between phases folded onto the half cycle, for each column of a 2-D array."""
    folded = np.sort(np.mod(np.asarray(theta, dtype=float), np.pi), axis=0)
    if folded.shape[0] == 0:
        return np.full(folded.shape[1:], np.pi) if folded.ndim > 1 else np.pi
    gaps = np.diff(np.concatenate([folded, folded[:1] + np.pi]), axis=0)
    return gaps.max(axis=0)


# walk of the per-pulse run
def walk(correction, start, rotation, pulses, offset=0.0):
    """Phases at which pulses land, every pulse but the last, for a reference whose period walks the phase back
    by rotation of the half cycle; start, rotation and offset broadcast."""
    theta = np.asarray(start, dtype=float) + 0.0 * np.asarray(rotation) + 0.0 * np.asarray(offset)
    found = []
    for _ in range(pulses - 1):
        found.append(theta)
        theta = theta - np.pi * np.asarray(rotation) + offset - correction(theta)
    return np.array(found)


def walk_offset(theta, correction, rotation):
    """Median phase step (rad) of a run beyond its planned walk, from its own points in pulse order."""
    theta = np.asarray(theta, dtype=float)
    correction = np.asarray(correction, dtype=float)
    if len(theta) < 2:
        return 0.0
    steps = np.diff(theta) + correction[:-1] + np.pi * rotation
    steps = np.mod(steps + np.pi / 2, np.pi) - np.pi / 2
    return float(np.median(steps))


def rough_map(theta, correction):
    """A series with as many harmonics as the distinct phases allow, for planning the next walk only."""
    folded = np.sort(np.mod(theta, np.pi))
    distinct = 1 + int(np.count_nonzero(np.diff(folded) > CLUSTER))
    harmonics = min(3, max(0, (distinct - 1) // 2))
    coefficients, *_ = np.linalg.lstsq(basis(theta, HARMONICS[:harmonics]), correction, rcond=None)
    return coefficients


def plan_walk(theta, correction, pulses, offset=0.0):
    """(first phase, rotation) of a further run whose points fill the widest gaps of the points so far.

    The next run's first phase is set exactly by delaying the reference, and its later points follow a rough map
    of the points so far, which is least trustworthy in the gaps. Each choice is judged by its worst merged gap
    with that map scaled and shifted, so that a plan that only works on the rough map is not taken.
    """
    theta = np.asarray(theta, dtype=float)
    correction = np.asarray(correction, dtype=float)
    coefficients = rough_map(theta, correction)
    starts = np.linspace(0.0, np.pi, PLAN_STARTS, endpoint=False)[:, None]
    rotations = PLAN_ROTATIONS[None, :]
    worst = np.zeros((PLAN_STARTS, len(PLAN_ROTATIONS)))
    for scale in PLAN_SCALES:
        for shift in PLAN_OFFSETS:
            points = walk(lambda phase: scale * series(coefficients, phase), starts, rotations, pulses,
                          offset + shift)
            known = np.broadcast_to(theta[:, None, None], (len(theta), *worst.shape))
            worst = np.maximum(worst, largest_gap(np.concatenate([known, points])))
    index = np.unravel_index(np.argmin(worst), worst.shape)
    return float(starts[index[0], 0]), float(PLAN_ROTATIONS[index[1]]), float(worst[index])


def cover(run, walks=WALKS, report=print):
    """Per-pulse points over the half cycle from at most walks pulsed runs, merged.

    run(start, rotation) makes one pulsed run and returns its phases and corrections in pulse order; start is the
    first pulse's phase (None for the run's own) and rotation the share of the half cycle that the reference walks
    the phase back each period. The first run walks by the golden share, far from every low-order locking tongue,
    and each further run is planned to fill the gaps that the runs before it left. A gap over GAP_LIMIT after the
    last run raises ValueError.
    """
    theta = np.zeros(0)
    correction = np.zeros(0)
    start, rotation = None, GOLDEN_SHARE
    for index in range(walks):
        found_theta, found_correction = (np.asarray(values, dtype=float) for values in run(start, rotation))
        if found_theta.shape != found_correction.shape or found_theta.ndim != 1 or len(found_theta) < 2:
            raise ValueError(f"walk {index + 1} gave no usable points")
        theta = np.concatenate([theta, found_theta])
        correction = np.concatenate([correction, found_correction])
        gap = float(largest_gap(theta))
        planned = "" if start is None else f" (planned {np.degrees(start):.1f})"
        report(f"walk {index + 1}: rotation {rotation:.3f} of the half cycle, first phase "
               f"{np.degrees(found_theta[0]):.1f} deg{planned}, {len(found_theta)} points, largest gap "
               f"{np.degrees(gap):.1f} deg")
        if gap <= GAP_LIMIT:
            return theta, correction, index + 1
        offset = walk_offset(found_theta, found_correction, rotation)
        start, rotation, _ = plan_walk(theta, correction, len(found_theta) + 1, offset)
    raise ValueError(f"{walks} walks leave a gap of {np.degrees(gap):.0f} degrees of the half cycle, "
                     f"over the fit's {np.degrees(GAP_LIMIT):.0f}")


@dataclass
class Model:
    """d theta / dt = rate(theta) * (detune - pull(theta)), pull = correction / period.

    The pull alone sets the lock points and the lock range exactly as the pulses do. The rate factor makes
    the phase change over one reference period match the pulses, which settle as 1 - g' a period where a
    plain continuous pull would settle as exp(-g').
    """

    pulse_map: PulseMap
    rate: np.ndarray
    residual: float

    @property
    def period(self):
        return self.pulse_map.period

    def pull(self, theta):
        return self.pulse_map.correction(theta) / self.period

    def velocity(self, theta, detune):
        return series(self.rate, theta) * (detune - self.pull(theta))

    def flow(self, theta, detune, duration=None, steps=FLOW_STEPS):
        """Phase after `duration` (one period by default), fourth-order Runge-Kutta."""
        duration = self.period if duration is None else duration
        theta = np.array(theta, dtype=float)
        step = duration / steps
        for _ in range(steps):
            k1 = self.velocity(theta, detune)
            k2 = self.velocity(theta + 0.5 * step * k1, detune)
            k3 = self.velocity(theta + 0.5 * step * k2, detune)
            k4 = self.velocity(theta + step * k3, detune)
            theta = theta + step * (k1 + 2 * k2 + 2 * k3 + k4) / 6
        return theta

    def parameters(self):
        """Instance parameters of model/loiva_adler.va: pull in rad/ns, rate dimensionless."""
        names = ["c0"] + [f"{kind}{k}" for k in HARMONICS for kind in ("s", "c")]
        pull = np.zeros(len(names))
        rate = np.zeros(len(names))
        pull[:len(self.pulse_map.coefficients)] = self.pulse_map.coefficients / (self.period * 1e9)
        rate[:len(self.rate)] = self.rate
        values = {f"pull_{name}": float(value) for name, value in zip(names, pull)}
        values |= {f"rate_{name}": float(value) for name, value in zip(names, rate)}
        return values


def fit_model(pulse_map, harmonics=5):
    """Rate factor that gives the pulses' settling at every fixed point of the map.

    At a fixed point the map multiplies a small error by 1 - g' a period and the model by exp(-r g'),
    so r = -ln(1 - g') / g' there. Every phase of the half cycle is a fixed point at some detuning, so
    this holds across the lock range, and the series is its least-squares fit. The residual printed is
    the one-period flow against the map over the stable half of each lock range.
    """
    theta = _grid(256)
    gradient = np.clip(slope(pulse_map.coefficients, theta), -SLOPE_LIMIT, SLOPE_LIMIT)
    small = np.abs(gradient) < 1e-9
    local = np.where(small, 1.0, -np.log1p(-gradient) / np.where(small, 1.0, gradient))
    rate, *_ = np.linalg.lstsq(basis(theta, HARMONICS[:harmonics]), local, rcond=None)
    model = Model(pulse_map, rate, 0.0)

    # one-period flow against the map near the stable fixed points
    errors = []
    for share in RATE_SPAN:
        for sign in (1, -1):
            detune = sign * share * (pulse_map.range_up() if sign > 0 else pulse_map.range_down())
            lock = pulse_map.lock_point(detune)
            if lock is None:
                continue
            phases = lock + np.radians(np.linspace(-30, 30, 13))
            errors.append(model.flow(phases, detune) - pulse_map.step(phases, detune))
    model.residual = float(np.sqrt(np.mean(np.concatenate(errors) ** 2)))
    return model


def decay_per_period(step_function, lock, kick=1e-3):
    """Share of a small phase error left one reference period after a kick from a lock point."""
    return float((step_function(lock + kick) - lock) / kick)


# held voltage of a front end
HELD_HARMONICS = (1, 3)


@dataclass
class HeldFit:
    """held = offset + sum over odd k of a_k sin k theta + b_k cos k theta, theta the tank phase at the pulse centre.

    A front end holds while the pulse shorts the tank, which flattens the held voltage near the tank's peaks and
    steepens it near its zeros, so the first harmonic alone misses the held voltage near a lock point. Odd
    harmonics keep the sign change between the two lock points a half cycle apart.
    """

    coefficients: np.ndarray
    harmonics: tuple
    residual: float

    @property
    def offset(self):
        return float(self.coefficients[0])

    def odd(self, theta):
        """The held voltage less its offset."""
        return float(held_basis(theta, self.harmonics)[1:] @ self.coefficients[1:])

    def slope(self, theta):
        total = 0.0
        for index, k in enumerate(self.harmonics):
            sine, cosine = self.coefficients[1 + 2 * index:3 + 2 * index]
            total += k * (sine * np.cos(k * theta) - cosine * np.sin(k * theta))
        return float(total)

    def sine_at(self, theta):
        """(amplitude, phase) of the sine A sin(theta + phase) that meets the odd part and its slope at theta."""
        value, slope = self.odd(theta), self.slope(theta)
        return float(np.hypot(value, slope)), float(np.arctan2(value, slope) - theta)


def held_basis(theta, harmonics=HELD_HARMONICS):
    theta = np.asarray(theta, dtype=float)
    columns = [np.ones_like(theta)]
    for k in harmonics:
        columns += [np.sin(k * theta), np.cos(k * theta)]
    return np.stack(columns, axis=-1)


def fit_held(theta, held, harmonics=HELD_HARMONICS):
    """Least-squares HeldFit of held voltages at the tank phases theta (rad)."""
    theta = np.asarray(theta, dtype=float)
    held = np.asarray(held, dtype=float)
    if theta.ndim != 1 or theta.shape != held.shape:
        raise ValueError("phases and held voltages must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(theta)) and np.all(np.isfinite(held))):
        raise ValueError("phases or held voltages hold a value that is not finite")
    if any(k % 2 == 0 for k in harmonics):
        raise ValueError(f"harmonics {harmonics} must be odd")
    matrix = held_basis(theta, harmonics)
    if len(theta) < matrix.shape[1] + 2 or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError(f"{len(theta)} held voltages do not spread over the cycle enough for harmonics {harmonics}")
    coefficients, *_ = np.linalg.lstsq(matrix, held, rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ coefficients - held) ** 2)))
    return HeldFit(coefficients, tuple(harmonics), residual)
