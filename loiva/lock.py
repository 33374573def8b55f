"""Injection-lock measurements: per-pulse phase map, lock range, hold instants and pulse gating"""

import re
import subprocess
from pathlib import Path

import numpy as np

from loiva import waves
from loiva.measure import amplitude, crossings
from loiva.tank import (BUFFER_LOAD, LOAD_DEPTH, LOAD_INPUTS, STAGE, TUNE_CAPACITANCE, TUNE_RESISTANCE, band_bits,
                        instance, reduced_subckt, subckt_bodies, subckt_ports, wire_loads)

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "loiva_top.sp"
F_REF = 250e6
HARMONIC = 24
F_NOMINAL = HARMONIC * F_REF
STEPS_PER_CYCLE = 100
MAX_STEP = 1 / (F_NOMINAL * STEPS_PER_CYCLE)
HARMONICS = 3
GRID = 3600
FIRST_PULSE = 3.0e-9
FIRST_SOURCE = FIRST_PULSE - 0.2e-9
RESET_RELEASE = 0.5e-9
HOLD_READ = 70e-12
WALK = 17 / 12
KICK = 5e-3
# The plan's tuning DAC code step near 6.0 GHz: about 190 MHz over 255 codes.
CODE_STEP = 0.75e6
SAMPLERS = ("xsamp", "xquad")
GATE_PERIOD = 16
GATE_FRAMES = 200
GATE_GRID = 2000
GATE_SETTLED = 1e-6
ENVELOPE_CYCLES = 2
ENVELOPE_GUARD = 20e-12
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|can't find|could not find",
                   re.M)


class SimulationError(RuntimeError):
    """An ngspice run that failed or left a result that can't be read."""


# per-pulse map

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


def per_pulse_map(time, injected, reference, edges, reference_time=None):
    """Phase at each pulse and the phase that the pulse takes away.

    injected and reference are the differential voltages of two identical tanks, of which only
    the first is pulsed; reference_time is the reference's own time axis where it comes from a
    run of its own. edges holds the (rise, fall) times of each pulse. theta (rad) is the phase of
    the injected tank at the pulse centre, counted from its last rising zero crossing before the
    pulse, and g (rad) is the phase that the injected tank loses against the reference from
    before this pulse to before the next, so that theta_next = theta + dw T - g. Every pulse but
    the last gives one point. Returns (theta, g, period).
    """
    time, injected = _trace(time, injected, "injected tank")
    if reference_time is None:
        reference_time = time
    reference_time, reference = _trace(reference_time, reference, "reference tank")
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 2 or edges.shape[1] != 2 or len(edges) < 3:
        raise ValueError("need the edges of at least 3 pulses")
    if np.any(edges[:, 1] <= edges[:, 0]) or np.any(np.diff(edges[:, 0]) <= 0):
        raise ValueError("pulse edges out of order")
    own = crossings(time, injected, 0.0, "rise")
    other = crossings(reference_time, reference, 0.0, "rise")
    quiet = other[(other > edges[0, 0] - 1e-9) & (other < edges[-1, 1])]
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
        if abs(partner - last) > period:
            raise ValueError(f"reference tank has no zero crossing near {last:.4e} s")
        lags.append(last - partner)
        cycles = ((rise + fall) / 2 - last) / period
        phases.append(2 * np.pi * (cycles - np.floor(cycles)))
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
    if len(theta) < 2 * harmonics + 2:
        raise ValueError(f"{len(theta)} points cannot fit {harmonics} harmonics")
    basis = _basis(theta, harmonics)
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise ValueError("the phases do not spread over the cycle")
    coefficients, *_ = np.linalg.lstsq(basis, g, rcond=None)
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
    2 pi T. theta_mid (rad, in -pi/2 to pi/2) is the stable lock point at the middle of the range,
    and push (rad) is g there, the phase each pulse takes at that lock point.
    Returns (up, down, theta_mid, push).
    """
    grid = np.linspace(-np.pi / 2, np.pi / 2, GRID, endpoint=False)
    values = evaluate(coefficients, grid)
    slope = np.gradient(values, grid)
    top = float(values.max())
    bottom = float(values.min())
    if top <= 0 or bottom >= 0:
        raise ValueError("the map does not hold lock at zero detuning")
    middle = (top + bottom) / 2
    following = np.roll(values, -1)
    cross = np.flatnonzero((values - middle <= 0) & (following - middle > 0) & (slope > 0) & (slope < 2))
    if len(cross) == 0:
        raise ValueError("no stable lock point at the middle of the range")
    index = cross[np.argmin(np.abs(grid[cross]))]
    low, high = values[index] - middle, following[index] - middle
    theta_mid = grid[index] + (grid[1] - grid[0]) * low / (low - high)
    return top * f_ref / (2 * np.pi), -bottom * f_ref / (2 * np.pi), float(theta_mid), middle


def held_phase(theta, held):
    """First-harmonic fit of a held voltage against the tank phase at the pulse centre.

    Returns (amplitude, phase, offset) of held = offset + amplitude sin(theta + phase), so
    phase (rad) is how far after the pulse centre the front end holds.
    """
    theta = np.asarray(theta, dtype=float)
    held = np.asarray(held, dtype=float)
    if theta.ndim != 1 or theta.shape != held.shape or len(theta) < 5:
        raise ValueError("need at least 5 held values, one at each phase")
    if not (np.all(np.isfinite(theta)) and np.all(np.isfinite(held))):
        raise ValueError("non-finite phase or held voltage")
    basis = np.column_stack([np.ones_like(theta), np.sin(theta), np.cos(theta)])
    if np.linalg.matrix_rank(basis) < 3:
        raise ValueError("the phases do not spread over the cycle")
    (offset, sine, cosine), *_ = np.linalg.lstsq(basis, held, rcond=None)
    amplitude = float(np.hypot(sine, cosine))
    if amplitude == 0:
        raise ValueError("held voltage does not follow the tank")
    return amplitude, float(np.arctan2(cosine, sine)), float(offset)


def hold_skew(theta_mid, fit, tank_amplitude):
    """Where a front end holds against the phase-response zero.

    fit is held_phase's result. Returns (skew in rad of the tank cycle, the held voltage at the
    lock point in the middle of the range referred to the tank through the front end's gain).
    """
    amplitude, phase, offset = fit
    if tank_amplitude <= 0:
        raise ValueError("tank amplitude must be positive")
    skew = float(np.angle(np.exp(1j * (theta_mid + phase))))
    held = offset + amplitude * np.sin(theta_mid + phase)
    return skew, held * tank_amplitude / amplitude


# detector sign at either side of the lock centre

def _checked_map(coefficients):
    coefficients = np.asarray(coefficients, dtype=float)
    if coefficients.ndim != 1 or len(coefficients) < 3 or len(coefficients) % 2 == 0:
        raise ValueError("map coefficients must be c, a_1, b_1, ... as fit_map gives them")
    if not np.all(np.isfinite(coefficients)):
        raise ValueError("non-finite map coefficient")
    return coefficients


def _checked_fit(fit, name):
    try:
        amplitude, phase, offset = (float(value) for value in fit)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: needs (amplitude, phase, offset) as held_phase gives them") from error
    if not (np.isfinite(amplitude) and np.isfinite(phase) and np.isfinite(offset)) or amplitude <= 0:
        raise ValueError(f"{name}: garbled held-voltage fit {fit}")
    return amplitude, phase, offset


def held_at(fit, theta):
    """Held voltage at tank phase theta (rad) from held_phase's fit."""
    amplitude, phase, offset = _checked_fit(fit, "held curve")
    return offset + amplitude * np.sin(np.asarray(theta, dtype=float) + phase)


def _slope(coefficients, theta):
    harmonics = (len(coefficients) - 1) // 2
    total = 0.0
    for m in range(1, harmonics + 1):
        sine, cosine = coefficients[2 * m - 1], coefficients[2 * m]
        total = total + 2 * m * (sine * np.cos(2 * m * theta) - cosine * np.sin(2 * m * theta))
    return total


def _bisect(function, low, high, count=80):
    """Root of function between low and high, where it changes sign."""
    below = function(low)
    if below == 0:
        return low
    for _ in range(count):
        middle = (low + high) / 2
        value = function(middle)
        if value == 0:
            return middle
        if (value > 0) == (below > 0):
            low, below = middle, value
        else:
            high = middle
    return (low + high) / 2


def lock_branch(coefficients):
    """Phases (rad) that bound the rising branch of the map through the middle of the lock range.

    Along it g rises from its smallest to its largest value, so each detuning inside the range has
    one lock point there. Returns (low, high, theta_mid).
    """
    coefficients = _checked_map(coefficients)
    _, _, theta_mid, _ = lock_range(coefficients)
    step = np.pi / GRID
    offsets = np.arange(1, GRID // 2 + 1) * step
    above = theta_mid + offsets
    below = theta_mid - offsets
    falling_above = np.flatnonzero(_slope(coefficients, above) <= 0)
    falling_below = np.flatnonzero(_slope(coefficients, below) <= 0)
    high = above[falling_above[0]] if len(falling_above) else above[-1]
    low = below[falling_below[0]] if len(falling_below) else below[-1]
    return float(low), float(high), theta_mid


def lock_point(coefficients, detuning, f_ref=F_REF):
    """Stable lock phase (rad) of a tank that free-runs detuning (Hz) above 24 x fref.

    In steady state each pulse takes back the phase that the detuning adds over one reference
    period, g(theta) = 2 pi detuning / f_ref, on the rising branch through the middle of the range.
    """
    coefficients = _checked_map(coefficients)
    if not np.isfinite(detuning) or not f_ref > 0:
        raise ValueError("detuning and reference frequency must be finite, the frequency positive")
    low, high, _ = lock_branch(coefficients)
    target = 2 * np.pi * detuning / f_ref
    bottom, top = evaluate(coefficients, low)[0], evaluate(coefficients, high)[0]
    if not bottom < target < top:
        raise ValueError(f"detuning {detuning / 1e6:+.3f} MHz lies outside the lock range")
    return float(_bisect(lambda theta: evaluate(coefficients, theta)[0] - target, low, high))


def lock_centre(coefficients, f_ref=F_REF):
    """Detuning (Hz) at the middle of the lock range and half the range (Hz)."""
    up, down, _, _ = lock_range(_checked_map(coefficients), f_ref)
    return (up - down) / 2, (up + down) / 2


def centre_null(coefficients, centre_fit):
    """Centre held voltage at the middle of the lock range, which the trim at that temperature nulls."""
    _, _, theta_mid, _ = lock_range(_checked_map(coefficients))
    return float(held_at(centre_fit, theta_mid))


def decisions(centre, quad):
    """Comparator decisions from held voltages in the frame of outp - outn, as read_held's callers keep them.

    The centre sampler reads outn - outp and the quad sampler outp - outn, as wired in loiva_top, and
    each gives 1 when its input is positive. Returns (samp, quad, e) with e = samp XOR quad.
    """
    if not (np.isfinite(centre) and np.isfinite(quad)):
        raise ValueError("non-finite held voltage")
    samp = int(-centre > 0)
    quadrature = int(quad > 0)
    return samp, quadrature, samp ^ quadrature


def right_decisions(side):
    """Decisions (samp, quad, e) that a tank faster (side +1) or slower (side -1) than the lock centre must give.

    At the lock point by the rising zero crossing of outp - outn, which lock_range picks, a fast tank
    sits past the zero at the centre hold (samp 0) and near its positive peak at the quad hold (quad 1).
    """
    if side not in (1, -1):
        raise ValueError("side must be +1 (fast) or -1 (slow)")
    return (0, 1, 1) if side > 0 else (1, 1, 0)


def detector_sides(coefficients, centre_fit, quad_fit, null, codes=2, code_step=None, f_ref=F_REF):
    """Decisions codes x code_step either side of the lock centre, the centre held voltage less null.

    Returns one dict a side, slow first: side, detuning (Hz, against 24 x fref), theta (rad), centre
    and quad (held V, centre less null), samp, quad_bit, e and wrong (the count of samp and quad
    decisions of the wrong sign, 0 to 2).
    """
    code_step = CODE_STEP if code_step is None else code_step
    if not (np.isfinite(null) and code_step > 0 and codes > 0):
        raise ValueError("null must be finite, codes and code step positive")
    centre_detuning, _ = lock_centre(coefficients, f_ref)
    sides = []
    for side in (-1, 1):
        detuning = centre_detuning + side * codes * code_step
        theta = lock_point(coefficients, detuning, f_ref)
        centre = float(held_at(centre_fit, theta)) - null
        quad = float(held_at(quad_fit, theta))
        samp, quad_bit, error = decisions(centre, quad)
        right_samp, right_quad, _ = right_decisions(side)
        wrong = int(samp != right_samp or centre == 0) + int(quad_bit != right_quad or quad == 0)
        sides.append(dict(side=side, detuning=detuning, theta=theta, centre=centre, quad=quad, samp=samp,
                          quad_bit=quad_bit, e=error, wrong=wrong))
    return sides


def detector_zero(coefficients, centre_fit, null, f_ref=F_REF):
    """Where the trimmed centre held voltage crosses zero, against the lock centre, in half lock ranges.

    The zero is the one on the map's rising branch nearest the middle of the range; positive means a
    detuning above the lock centre. A held curve with no zero inside the lock range raises.
    """
    coefficients = _checked_map(coefficients)
    _checked_fit(centre_fit, "centre held curve")
    if not np.isfinite(null):
        raise ValueError("non-finite null")
    low, high, theta_mid = lock_branch(coefficients)
    grid = np.linspace(low, high, GRID + 1)
    values = held_at(centre_fit, grid) - null
    changes = np.flatnonzero(np.sign(values[:-1]) != np.sign(values[1:]))
    if len(changes) == 0:
        raise ValueError("the trimmed centre held voltage has no zero inside the lock range")
    index = changes[np.argmin(np.abs(grid[changes] - theta_mid))]
    theta = _bisect(lambda angle: float(held_at(centre_fit, angle)) - null, grid[index], grid[index + 1])
    centre_detuning, half = lock_centre(coefficients, f_ref)
    detuning = evaluate(coefficients, theta)[0] * f_ref / (2 * np.pi)
    return float((detuning - centre_detuning) / half)


def largest(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise ValueError("need finite values to pick the largest")
    return float(values[np.argmax(np.abs(values))])


# pulse gating

def gated_lock_range(coefficients, period=GATE_PERIOD, frames=GATE_FRAMES, f_ref=F_REF):
    """Lock range each way (Hz) with one pulse in period skipped, from the per-pulse map.

    The tank starts at its lock point without gating and runs frames gated frames, in which every
    pulse but the last gives theta_next = theta + dw T - g(theta) and the skipped one theta + dw T.
    A detuning holds lock where the phase after each frame settles and never strays half a cycle of
    the map from where it started. Returns (up, down).
    """
    coefficients = _checked_map(coefficients)
    if int(period) != period or period < 2 or int(frames) != frames or frames < 2:
        raise ValueError("the gate period and the frame count must be whole numbers of at least 2")
    low, high, _ = lock_branch(coefficients)
    branch = np.linspace(low, high, GRID + 1)
    # The branch ends where g turns, so its last step can round either way.
    steps = np.maximum.accumulate(evaluate(coefficients, branch))
    ranges = []
    for side in (1, -1):
        edge = steps[-1] if side > 0 else steps[0]
        if side * edge <= 0:
            raise ValueError("the map does not hold lock on both sides of zero detuning")
        detunings = np.linspace(0, edge, GATE_GRID + 1)[1:-1]
        start = np.interp(detunings, steps, branch)
        theta = start.copy()
        strayed = np.zeros(len(theta), dtype=bool)
        previous = theta
        for _ in range(int(frames)):
            previous = theta
            for _ in range(int(period) - 1):
                theta = theta + detunings - evaluate(coefficients, theta)
            theta = theta + detunings
            strayed |= np.abs(theta - start) > np.pi / 2
        holds = ~strayed & (np.abs(theta - previous) < GATE_SETTLED)
        if not holds[0]:
            raise ValueError("the gated map does not hold lock at the smallest detuning")
        lost = np.flatnonzero(~holds)
        last = lost[0] - 1 if len(lost) else len(holds) - 1
        ranges.append(abs(float(detunings[last])) * f_ref / (2 * np.pi))
    return ranges[0], ranges[1]


def gate_step(detunings, normal, gated):
    """Slope (V/Hz) and zero (Hz) of the gated less the normal held voltage against detuning.

    A least-squares line through (detuning, gated - normal); the zero is where that line crosses zero.
    """
    detunings, normal, gated = (np.asarray(values, dtype=float) for values in (detunings, normal, gated))
    if detunings.ndim != 1 or normal.shape != detunings.shape or gated.shape != detunings.shape:
        raise ValueError("detunings and held voltages must be equal-length vectors")
    if not (np.all(np.isfinite(detunings)) and np.all(np.isfinite(normal)) and np.all(np.isfinite(gated))):
        raise ValueError("non-finite detuning or held voltage")
    if len(np.unique(detunings)) < 2:
        raise ValueError("the gated step needs at least two different detunings")
    slope, intercept = np.polyfit(detunings, gated - normal, 1)
    if slope == 0:
        raise ValueError("the gated step does not change with detuning")
    return float(slope), float(-intercept / slope)


def skipped_phase(normal_time, normal_vd, gated_time, gated_vd, instant):
    """Phase (rad) that the skipped pulse would have taken, from two runs that share their start.

    The gated run skipped one pulse that the normal run fired, so just before the next pulse the gated
    tank leads by g of that pulse. Each tank's last rising zero crossing before instant (s) gives it; in
    settled lock g is 2 pi dw T of the free-running detuning dw.
    """
    normal_time, normal_vd = _trace(normal_time, normal_vd, "normal tank")
    gated_time, gated_vd = _trace(gated_time, gated_vd, "gated tank")
    normal = crossings(normal_time, normal_vd, 0.0, "rise")
    gated = crossings(gated_time, gated_vd, 0.0, "rise")
    if len(normal) < 3 or not np.isfinite(instant):
        raise ValueError("the normal tank has too few zero crossings, or the instant is not finite")
    period = float(np.median(np.diff(normal)))
    normal, gated = normal[normal < instant], gated[gated < instant]
    if len(normal) == 0 or len(gated) == 0 or instant - normal[-1] > 1.5 * period:
        raise ValueError(f"a tank has no zero crossing just before {instant:.4e} s")
    lead = normal[-1] - gated[-1]
    lead -= period * np.round(lead / period)
    return float(2 * np.pi * lead / period)


def envelope_step(time, vd, edges, cycles=ENVELOPE_CYCLES, guard=ENVELOPE_GUARD):
    """Tank envelope (V) just before and just after each pulse.

    Each envelope is half the swing of vd over cycles tank periods, ending guard before the pulse's
    rise or starting guard after its fall. Returns (before, after), one value a pulse.
    """
    time, vd = _trace(time, vd, "tank")
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 2 or edges.shape[1] != 2 or len(edges) == 0 or not np.all(np.isfinite(edges)):
        raise ValueError("need the (rise, fall) edges of at least one pulse")
    if np.any(edges[:, 1] <= edges[:, 0]):
        raise ValueError("pulse edges out of order")
    rises = crossings(time, vd, 0.0, "rise")
    if len(rises) < 3:
        raise ValueError("the tank has too few zero crossings for its period")
    span = cycles * float(np.median(np.diff(rises)))
    before, after = [], []
    for rise, fall in edges:
        before.append(amplitude(time, vd, rise - guard - span, rise - guard, parts=1))
        after.append(amplitude(time, vd, fall + guard, fall + guard + span, parts=1))
    return np.array(before), np.array(after)


def envelope_change_pct(before, after):
    """Change of the envelope across each pulse in percent of the envelope before it, signed."""
    before, after = np.asarray(before, dtype=float), np.asarray(after, dtype=float)
    if before.ndim != 1 or after.shape != before.shape or len(before) == 0:
        raise ValueError("envelopes before and after must be equal-length vectors")
    if not (np.all(np.isfinite(before)) and np.all(np.isfinite(after))) or np.any(before <= 0):
        raise ValueError("envelopes must be finite, the one before each pulse positive")
    return 100 * (after - before) / before


def reference_period(f_tank, walk=WALK):
    """Reference period (s) that walks the pulses through the tank phase by walk x pi a pulse.

    With walk = 17/12 each pulse lands 5 pi / 12 further on in the half cycle of the map, far from
    any lock, and twelve pulses visit twelve different phases.
    """
    if f_tank <= 0:
        raise ValueError("tank frequency must be positive")
    return HARMONIC / f_tank * (1 + walk / (2 * HARMONIC))


def tank_amplitude(time, vd, start, stop, tolerance=MAX_STEP):
    """Smallest peak amplitude of vd over the two halves of start to stop (s).

    A deck writes its stop time with seven significant digits, so its run can end a few 1e-14 s
    before stop; a trace that ends within tolerance of stop is read to its last point.
    """
    time, vd = _trace(time, vd, "tank")
    if stop - time[-1] > tolerance:
        raise ValueError(f"trace ends at {time[-1]:.6e} s, before the window's stop at {stop:.6e} s")
    return amplitude(time, vd, start, min(stop, time[-1]))


def read_held(time, plus, minus, edges, delay=HOLD_READ):
    """Held differential voltage plus - minus, read delay after each pulse centre."""
    time, plus = _trace(time, plus, "held plus")
    _, minus = _trace(time, minus, "held minus")
    instants = np.asarray(edges, dtype=float).mean(axis=1) + delay
    if instants[-1] > time[-1]:
        raise ValueError("trace ends before the last held value")
    return np.interp(instants, time, plus - minus)


# decks

class MapDeck:
    """Decks of the lock bench: a pulsed tank with its real loads, and the same tank left alone.

    In the quiet deck both samplers hold and their comparators rest, so a quiet deck given held
    voltages carries only each sampler's input stage, its cut nets held at those voltages.
    """

    def __init__(self, header, netlist, vdd, top=TOP):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = float(vdd)
        self.text = self.netlist.read_text()
        self.top = Path(top).read_text()
        self.stage, self.stage_ports, self.cut = reduced_subckt(subckt_bodies(self.text), "loiva_sampler",
                                                                LOAD_INPUTS["loiva_sampler"],
                                                                LOAD_DEPTH["loiva_sampler"])

    def ports(self, name):
        return subckt_ports(self.text, name)

    def sampler(self, label, inp, inn, trk, clk, q, held=None):
        connect = {"inp": inp, "inn": inn, "trk": trk, "clk": clk, "q": q, "vdd": "vdd", "vss": "0"}
        connect |= {f"t{bit}": "0" for bit in range(7)}
        if held is None:
            return instance(label, "loiva_sampler", self.ports("loiva_sampler"), connect)
        missing = [net for net in self.cut if f"{label}.{net}" not in held]
        if missing:
            raise ValueError(f"{label}: no held voltage for {missing}")
        ties = " ".join(f"tie_{net}={held[f'{label}.{net}']:.9g}" for net in self.cut)
        return f"{instance(label, 'loiva_sampler' + STAGE, self.stage_ports, connect)} {ties}".rstrip()

    def operating_point(self, title, temp, band, vtune):
        """Deck that prints every node voltage of the quiet deck at its operating point."""
        body = self.lines(title, temp, band, vtune, 4e-9, 1e-9, pulsed=False).split("\n.control\n")[0]
        return body + "\n.control\nset num_threads=1\nop\nprint all\nrusage time\n.endc\n.end\n"

    def lines(self, title, temp, band, vtune, tref, stop, pulsed, held=None, start=None, gate=None):
        """Deck text; a quiet deck given held (name -> V, as operating_point prints them) has the
        samplers' input stages in place of the whole samplers.

        start (s) moves the reference's first rising edge from its usual place. A pulsed deck given
        gate, the (rise, fall) times (s) of the logic's gate output, drives the pulse generator's gate
        through the logic's buffer, as loiva_top does; otherwise gate is tied low.
        """
        if pulsed and held is not None:
            raise ValueError("the pulsed deck keeps its whole samplers")
        if gate is not None and not (pulsed and 0 < gate[0] < gate[1]):
            raise ValueError("gate needs a pulsed deck and a rise before its fall")
        first = FIRST_SOURCE if start is None else float(start)
        if not first > RESET_RELEASE:
            raise ValueError("the reference must start after the reset's release")
        bits = band_bits(band)
        lines = [f"* Loiva lock {title}", f'.include "{self.header}"', f'.include "{self.netlist}"']
        if temp is not None:
            lines.append(f".temp {temp:g}")
        lines += [
            "",
            "* supply, reference current and enables",
            "vdd vdd 0 {vdd}",
            "iref vdd iref 20u",
            "venable enable 0 {vdd}",
            "",
            "* band bits and tuning voltage at the DAC's output, with its pole capacitance",
            *(f"vband{bit} band{bit}_b 0 {level * self.vdd:.4g}" for bit, level in enumerate(bits)),
            f"vtune tune_source 0 {vtune:.4g}",
            f"rtune tune_source vtune {TUNE_RESISTANCE}",
            f"ctune vtune 0 {TUNE_CAPACITANCE}",
            "",
            "* bias and tank",
            "xbias iref enable vbn vbp vdd 0 loiva_bias",
            "xcoil outp outn ct 0 loiva_coil",
            "xosc outp outn ct vbp enable vdd 0 loiva_osc",
            "xbank outp outn band0_b band1_b band2_b band3_b vdd 0 loiva_bank",
            "xvar outp outn vtune 0 loiva_var",
            "",
            "* tank loads",
            "xdiv2 outp outn vbn div3g vdd 0 loiva_div2",
            "xbuf outp outn vbn ckp ckn vdd 0 loiva_buf",
            f"cckp ckp 0 {BUFFER_LOAD}",
            f"cckn ckn 0 {BUFFER_LOAD}",
            "",
            "* reference through 50 ohm and the SoC driver, on a supply of its own",
            f"vref ref_source 0 pulse(0 {{vdd}} {first:.6e} 30p 30p {tref / 2 - 30e-12:.6e} "
            f"{tref:.6e})",
            "rref ref_source ref_in 50",
            "vdd_soc vdd_soc 0 {vdd}",
            "xref_driver ref ref_in vdd_soc 0 sg13g2_buf_2",
            "",
        ]
        nets = {"outp", "outn", "ct", "vtune", "vbn", "vbp", "div3g", "samp", "quad"}
        nets |= {f"band{bit}_b" for bit in range(4)}
        if pulsed:
            # The reset is released before the first pulse; the kit's flip-flops need it held that long.
            connect = {"ref": "ref", "rstn": "rstn", "inj_en": "enable", "gate": "0" if gate is None else "gate_b",
                       "samp_en": "enable", "pulse": "pulse", "pulse_b": "pulse_b", "trkc": "trkc", "trkq": "trkq",
                       "dclk": "dclk", "clk62": "clk62", "vdd": "vdd", "vss": "0"}
            injector = {"outp": "outp", "outn": "outn", "pulse": "pulse", "pulse_b": "pulse_b", "vss": "0"}
            lines += [
                "* pulse generator, injector and both samplers",
                f"vrstn rstn_source 0 pwl(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 30e-12:.3e} {{vdd}})",
                "rrstn rstn_source rstn 50",
                instance("xpulsegen", "loiva_pulsegen", self.ports("loiva_pulsegen"), connect),
                instance("xinj", "loiva_inj", self.ports("loiva_inj"), injector),
                self.sampler("xsamp", "outn", "outp", "trkc", "dclk", "samp"),
                self.sampler("xquad", "outp", "outn", "trkq", "dclk", "quad"),
                "xlogic clk62_b clk62 vdd 0 sg13g2_inv_1",
            ]
            nets |= {"pulse", "pulse_b", "trkc", "trkq", "dclk", "clk62"}
            if gate is not None:
                rise, fall = gate
                lines += [
                    "",
                    "* the logic's gate output through its buffer",
                    f"vgate gate 0 pwl(0 0 {rise:.6e} 0 {rise + 30e-12:.6e} {{vdd}} {fall:.6e} {{vdd}} "
                    f"{fall + 30e-12:.6e} 0)",
                    "xb_gate gate_b gate vdd 0 sg13g2_buf_1",
                ]
                nets.add("gate_b")
        else:
            injector = {"outp": "outp", "outn": "outn", "pulse": "0", "pulse_b": "vdd", "vss": "0"}
            lines += [
                "* injector held off, samplers holding",
                "cref ref 0 20f",
                instance("xinj", "loiva_inj", self.ports("loiva_inj"), injector),
                self.sampler("xsamp", "outn", "outp", "0", "0", "samp", held),
                self.sampler("xquad", "outp", "outn", "0", "0", "quad", held),
            ]
            if held is not None:
                nets -= {"samp", "quad"}
        lines += ["", "* estimated wire loads", *wire_loads(self.top, nets)]
        if held is not None:
            lines += ["", "* sampler input stage, the comparator's resting nets held", self.stage]
        lines += [
            "",
            "* start-up kick, the same in both decks",
            f"ikick outn outp pulse(0 {KICK} 10p 10p 10p 20p 1)",
            "",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            f"tran {MAX_STEP:.6e} {stop:.6e} 0 {MAX_STEP:.6e}",
            "rusage time tranpoints",
        ]
        saves = ["v(outp)", "v(outn)"]
        if pulsed:
            saves += ["v(pulse)", "v(trkc)", "v(trkq)", "v(dclk)", "v(xsamp.hold_p)", "v(xsamp.hold_n)",
                      "v(xquad.hold_p)", "v(xquad.hold_n)"]
        lines += [f"wrdata {title}.txt {' '.join(saves)}", ".endc", ".end"]
        return "\n".join(lines) + "\n"


def parse_operating_point(log, labels=SAMPLERS):
    """Node voltages (name -> V) that an operating_point deck printed; each label must have some."""
    found = re.findall(r"^([\w.]+) = (\S+)\s*$", log, re.M)
    volts = {}
    for name, value in found:
        try:
            volts[name.lower()] = float(value)
        except ValueError as error:
            raise SimulationError(f"operating point: unreadable value {value!r} of {name}") from error
    missing = [label for label in labels if not any(name.startswith(f"{label}.") for name in volts)]
    if missing:
        raise SimulationError(f"operating point: no node voltages of {missing}")
    return volts


def _ngspice(folder, label, text):
    """Run one deck in folder; returns its log and analysis seconds. Any ngspice error raises."""
    folder = Path(folder)
    path = folder / f"{label}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{label}.log").write_text(log)
    bad = ERROR.findall(log)
    if done.returncode != 0 or bad:
        raise SimulationError(f"{label}: ngspice failed ({bad[:3] or done.returncode})")
    seconds = re.search(r"Total analysis time \(seconds\) = (\S+)", log)
    if not seconds:
        raise SimulationError(f"{label}: no run statistics in the log")
    return log, float(seconds[1])


def operating_point(folder, label, text):
    """Run an operating_point deck in folder; returns (name -> V, seconds). Any ngspice error raises."""
    log, seconds = _ngspice(folder, label, text)
    return parse_operating_point(log), seconds


def run(folder, label, text):
    """Run one deck in folder; returns (waves, seconds, points). Any ngspice error raises."""
    log, seconds = _ngspice(folder, label, text)
    points = re.search(r"Transient timepoints = (\S+)", log)
    if not points:
        raise SimulationError(f"{label}: no run statistics in the log")
    try:
        result = waves.read_wrdata(Path(folder) / f"{label}.txt")
    except ValueError as error:
        raise SimulationError(str(error)) from error
    return result, seconds, int(points[1])
