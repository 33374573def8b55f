"""Waveform measurements"""

import numpy as np
from scipy import special
from scipy.interpolate import CubicSpline

POINTS_PER_CYCLE = 64


def crossings(t, v, level=0.0, edge="both"):
    """Times (s) at which v passes level, linearly interpolated.

    edge is "rise", "fall" or "both". A sample exactly at level counts as above it.
    """
    t, v = _trace(t, v)
    level = _finite(level, "level")
    if edge not in ("both", "rise", "fall"):
        raise ValueError(f"edge must be 'both', 'rise' or 'fall', not {edge!r}")
    above = v >= level
    change = above[1:] != above[:-1]
    if edge == "rise":
        change &= above[1:]
    elif edge == "fall":
        change &= ~above[1:]
    index = np.flatnonzero(change)
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, start, stop):
    """Frequency (Hz) from the zero crossings of v in [start, stop] (s), over whole cycles."""
    t, v = _trace(t, v)
    start, stop = _check_window(t, start, stop)
    times = crossings(t, v)
    times = times[(times >= start) & (times <= stop)]
    if len(times) < 4:
        raise ValueError(f"{len(times)} zero crossings in the window, at least 4 needed")
    cycles = (len(times) - 1) // 2
    return cycles / (times[2 * cycles] - times[0])


def amplitude(t, v, start, stop, parts=2):
    """Smallest peak amplitude (half of max - min) of v over the equal parts of [start, stop] (s).

    A dying or still-growing oscillation shows as a small value in one part.
    """
    t, v = _trace(t, v)
    start, stop = _check_window(t, start, stop)
    _count(parts, "parts", 1)
    edges = np.linspace(start, stop, parts + 1)
    swings = []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (t >= low) & (t <= high)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"fewer than 2 points between {low} and {high}")
        swings.append((v[inside].max() - v[inside].min()) / 2)
    return min(swings)


def pulse_centres(t, pulse, level, start, stop):
    """Midpoints (s) of each rising crossing of level in [start, stop] and the falling one after it.

    A pulse whose falling crossing lies past stop is left out.
    """
    t, pulse = _trace(t, pulse)
    start, stop = _check_window(t, start, stop)
    rises = crossings(t, pulse, level, "rise")
    falls = crossings(t, pulse, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    following = np.searchsorted(falls, rises, side="right")
    complete = following < len(falls)
    rises = rises[complete]
    ends = falls[following[complete]]
    inside = ends <= stop
    if not np.any(inside):
        raise ValueError(f"no complete pulse across level {level} in the window")
    return (rises[inside] + ends[inside]) / 2


def phase_deg(t, vdiff, centres, f0):
    """Oscillator phase (degrees, in [-90, 90)) against each pulse centre.

    The phase is 360 f0 (t_zc - t_c) for the zero crossing of vdiff, either polarity,
    nearest to the centre; positive when the crossing comes after the centre.
    """
    t, vdiff = _trace(t, vdiff)
    centres = _centres(centres)
    f0 = _positive(f0, "f0")
    times = crossings(t, vdiff)
    after = np.searchsorted(times, centres)
    if np.any(after == 0) or np.any(after == len(times)):
        raise ValueError("a pulse centre lacks a zero crossing of vdiff on one side")
    offset = np.where(
        times[after] - centres <= centres - times[after - 1],
        times[after] - centres,
        times[after - 1] - centres,
    )
    if np.any(np.abs(offset) > 0.5 / f0):
        raise ValueError("no zero crossing of vdiff within half a cycle of a pulse centre")
    phase = 360.0 * f0 * offset
    return (phase + 90.0) % 180.0 - 90.0


def phase_pp_deg(t, vdiff, centres, f0):
    """Peak-to-peak phase (degrees) over the pulses, unwrapped in 180 degree steps so a slip shows."""
    phase = phase_deg(t, vdiff, centres, f0)
    if len(phase) < 2:
        raise ValueError("peak-to-peak phase needs at least 2 pulse centres")
    unwrapped = np.unwrap(phase, period=180.0)
    return float(unwrapped.max() - unwrapped.min())


def spur_dbc(t, v, start, fref=250e6, cycles=10, n_harmonic=24):
    """Larger reference sideband against the carrier (dBc).

    v is resampled over exactly `cycles` reference periods from start (s) and transformed
    with a rectangular window, so the carrier lies on bin cycles * n_harmonic and the
    sidebands cycles bins either side.
    """
    t, v = _trace(t, v)
    fref = _positive(fref, "fref")
    cycles = _count(cycles, "cycles", 1)
    n_harmonic = _count(n_harmonic, "n_harmonic", 2)
    span = cycles / fref
    start, _ = _check_window(t, start, float(start) + span)
    spectrum = np.abs(np.fft.rfft(_resample(t, v, start, span, cycles * n_harmonic)))
    carrier = cycles * n_harmonic
    strongest = int(np.argmax(spectrum[1:])) + 1
    if strongest != carrier:
        raise ValueError(
            f"strongest line at {strongest * fref / cycles:.6g} Hz, "
            f"not at the carrier {n_harmonic * fref:.6g} Hz"
        )
    sideband = max(spectrum[carrier - cycles], spectrum[carrier + cycles])
    return float(20.0 * np.log10(max(sideband, np.finfo(float).tiny) / spectrum[carrier]))


def sidebands_dbc(t, v, start, offsets, fref=250e6, cycles=12, n_harmonic=24):
    """Larger of the two sidebands at each offset (Hz) from the carrier, against the carrier (dBc).

    The window is `cycles` reference periods from start (s), rectangular, so every offset must be a whole
    number of bins (fref / cycles): with 12 cycles, 62.5, 125, 187.5 and 250 MHz are 3, 6, 9 and 12 bins.
    """
    t, v = _trace(t, v)
    fref = _positive(fref, "fref")
    cycles = _count(cycles, "cycles", 1)
    n_harmonic = _count(n_harmonic, "n_harmonic", 2)
    if len(offsets) == 0:
        raise ValueError("no sideband offset given")
    bins = []
    for offset in offsets:
        exact = _positive(offset, "offset") * cycles / fref
        if abs(exact - round(exact)) > 1e-6 or round(exact) >= cycles * n_harmonic:
            raise ValueError(f"offset {offset!r} Hz is not a whole bin of {fref / cycles!r} Hz below the carrier")
        bins.append(int(round(exact)))
    span = cycles / fref
    start, _ = _check_window(t, start, float(start) + span)
    spectrum = np.abs(np.fft.rfft(_resample(t, v, start, span, cycles * n_harmonic)))
    carrier = cycles * n_harmonic
    strongest = int(np.argmax(spectrum[1:])) + 1
    if strongest != carrier:
        raise ValueError(
            f"strongest line at {strongest * fref / cycles:.6g} Hz, "
            f"not at the carrier {n_harmonic * fref:.6g} Hz"
        )
    tiny = np.finfo(float).tiny
    return [float(20.0 * np.log10(max(spectrum[carrier - b], spectrum[carrier + b], tiny) / spectrum[carrier]))
            for b in bins]


def cycle_count(t, vdiff, anchors):
    """Oscillator cycles between the first and last anchor time (s), counted in half cycles.

    Every zero crossing of vdiff, either polarity, is half a cycle, so a slip to the other lock point shows
    as a count ending in .5. Anchors should sit between crossings (a quarter cycle from the pulse centres).
    """
    t, vdiff = _trace(t, vdiff)
    anchors = _centres(anchors)
    if len(anchors) != 2 or not anchors[1] > anchors[0]:
        raise ValueError("cycle_count needs a first and a later last anchor")
    _check_window(t, anchors[0], anchors[1])
    times = crossings(t, vdiff)
    halves = np.count_nonzero((times > anchors[0]) & (times <= anchors[1]))
    return halves / 2


def duty_cycle_pct(t, v, level, start, stop):
    """High time of v over level as a percentage of its whole cycles from the first rising crossing in [start, stop]."""
    t, v = _trace(t, v)
    level = _finite(level, "level")
    start, stop = _check_window(t, start, stop)
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 2:
        raise ValueError(f"{len(rises)} rising crossings of {level} in the window, at least 2 needed")
    high = 0.0
    for first, last in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < last)]
        if len(fall) != 1:
            raise ValueError(f"{len(fall)} falling crossings between rising crossings at {first!r} and {last!r}")
        high += fall[0] - first
    return float(100.0 * high / (rises[-1] - rises[0]))


def values_at(t, v, times):
    """v at each time (s), linearly interpolated."""
    t, v = _trace(t, v)
    times = _centres(times)
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise ValueError("a time lies outside the data")
    return np.interp(times, t, v)


def largest_error(measured, predicted):
    """Largest |measured - predicted|, element by element, for arrays of equal length."""
    measured = _centres(measured)
    predicted = _centres(predicted)
    if measured.shape != predicted.shape:
        raise ValueError(f"{len(measured)} measured values against {len(predicted)} predicted")
    return float(np.max(np.abs(measured - predicted)))


def decay_time_constant(times, errors, floor, least=3):
    """Time constant (s) of an exponential decay, fitted to log |error|.

    The fit takes the samples from the first up to the first one under floor or of the other sign, so a
    disturbance after the settling does not bend it. It needs at least `least` samples, and each must be
    smaller than the one before: a settling that overshoots at once or grows has no single time constant.
    """
    times = _centres(times)
    errors = _centres(errors)
    if times.shape != errors.shape:
        raise ValueError("times and errors differ in length")
    floor = _positive(floor, "floor")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times do not rise")
    usable = (np.abs(errors) >= floor) & (np.sign(errors) == np.sign(errors[0]))
    count = int(np.argmin(usable)) if not np.all(usable) else len(errors)
    if count < least:
        raise ValueError(f"only {count} samples of one sign above the floor {floor!r}, {least} needed")
    errors = errors[:count]
    times = times[:count]
    if np.any(np.diff(np.abs(errors)) >= 0):
        raise ValueError("the error does not shrink at every sample")
    slope = np.polyfit(times, np.log(np.abs(errors)), 1)[0]
    return float(-1.0 / slope)


def interval_phase_deg(t, vdiff, centres, f0, start, stop):
    """Mean phase (degrees, in [-90, 90)) of the zero crossings of vdiff from centre + start to centre + stop (s).

    Each crossing's phase is 360 f0 (t_zc - t_c) folded to half a cycle, as in phase_deg, and the crossings of
    one interval are averaged on the half-cycle circle. A window between pulses reads the phase away from the
    injector's own pull.
    """
    t, vdiff = _trace(t, vdiff)
    centres = _centres(centres)
    f0 = _positive(f0, "f0")
    start = _finite(start, "start")
    stop = _finite(stop, "stop")
    if not stop > start:
        raise ValueError("the interval must end after it starts")
    _check_window(t, centres.min() + start, centres.max() + stop)
    times = crossings(t, vdiff)
    phases = []
    for centre in centres:
        inside = times[(times >= centre + start) & (times <= centre + stop)]
        if len(inside) < 2:
            raise ValueError(f"{len(inside)} zero crossings in the interval after {centre!r}")
        angle = 2 * np.pi * f0 * (inside - centre) * 2
        mean = np.angle(np.mean(np.exp(1j * angle))) / 2
        phases.append(np.degrees(mean))
    return (np.asarray(phases) + 90.0) % 180.0 - 90.0


def power_mw(t, currents, vdd, start, stop):
    """Supply power (mW) averaged over [start, stop] (s).

    currents are source currents as ngspice reports them (A, negative when the source
    delivers power); power is -vdd times their sum. Integration is trapezoidal on the
    time points, with the window ends interpolated.
    """
    t = _time(t)
    if len(currents) == 0:
        raise ValueError("no supply current given")
    total = sum(_trace(t, current)[1] for current in currents)
    vdd = _positive(vdd, "vdd")
    start, stop = _check_window(t, start, stop)
    inside = (t > start) & (t < stop)
    points = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, total)], total[inside], [np.interp(stop, t, total)]))
    charge = np.trapezoid(values, points)
    return float(-vdd * charge / (stop - start) * 1e3)


def wander_pp_s(t, phase, start, stop, f0, window=100e-6, least=20):
    """Largest peak-to-peak phase wander (s) of a sampled tank phase (rad) over whole windows in [start, stop].

    Each window's straight-line trend (a slow drift) is taken off first, so what is left is the dither that the
    tracking loop adds on top of the drift. A window with fewer than least samples fails.
    """
    t, phase = _trace(t, phase)
    start, stop = _check_window(t, start, stop)
    f0 = _positive(f0, "f0")
    window = _positive(window, "window")
    count = int(np.floor((stop - start) / window + 1e-9))
    if count < 1:
        raise ValueError(f"the span {stop - start!r} s holds no whole window of {window!r} s")
    worst = 0.0
    for index in range(count):
        low = start + index * window
        inside = (t >= low) & (t < low + window)
        if np.count_nonzero(inside) < least:
            raise ValueError(f"fewer than {least} samples between {low!r} and {low + window!r}")
        trend = np.polyval(np.polyfit(t[inside] - low, phase[inside], 1), t[inside] - low)
        worst = max(worst, float(np.ptp(phase[inside] - trend)))
    return worst / (2 * np.pi * f0)


def crossing_phase(t, v, f0, start, stop):
    """Zero-crossing times (s) of v in [start, stop] and the carrier phase (rad) at each, against f0.

    v = A sin(2 pi f0 t + phi) crosses zero where 2 pi f0 t + phi is a whole number of pi, so phi at the k-th
    crossing is k pi - 2 pi f0 t_k, counted from the first crossing. A crossing spacing that is not near half a
    cycle (a glitch or a lost crossing) would put the count off by one, so it fails.
    """
    t, v = _trace(t, v)
    f0 = _positive(f0, "f0")
    start, stop = _check_window(t, start, stop)
    times = crossings(t, v)
    times = times[(times >= start) & (times <= stop)]
    if len(times) < 2:
        raise ValueError(f"{len(times)} zero crossings between {start!r} and {stop!r} s, at least 2 needed")
    spacing = np.diff(times) * 2 * f0
    if np.any((spacing < 0.5) | (spacing > 1.5)):
        raise ValueError("zero crossings of v are not spaced about half a cycle of f0 apart")
    phase = np.pi * np.arange(len(times)) - 2 * np.pi * f0 * (times - times[0])
    return times, phase


def detuning_hz(t, v, centres, f0, start, stop, least=4):
    """Free-running detuning (Hz) of v from f0 between pulses, averaged over the pulses.

    In each interval from centre + start to centre + stop (s) the carrier phase of the zero crossings is fitted
    against time, and its slope over 2 pi is the detuning there. A tank faster than f0 gives a positive value.
    An interval with fewer than least crossings fails.
    """
    centres = _centres(centres)
    start = _finite(start, "start")
    stop = _finite(stop, "stop")
    if not stop > start:
        raise ValueError("the interval must end after it starts")
    slopes = []
    for centre in centres:
        times, phase = crossing_phase(t, v, f0, centre + start, centre + stop)
        if len(times) < least:
            raise ValueError(f"{len(times)} zero crossings in the interval after {centre!r}, {least} needed")
        slopes.append(np.polyfit(times - times[0], phase, 1)[0])
    return float(np.mean(slopes) / (2 * np.pi))


def pm_sideband_dbc(t, v, start, offset, fref=250e6, cycles=12, n_harmonic=24):
    """Phase-only sideband (dBc) at offset (Hz) from the carrier, from the zero crossings of v.

    The carrier phase at the crossings over exactly `cycles` reference periods from start (s) is put on a
    uniform grid, and its Fourier component at offset gives the peak phase deviation beta there. A carrier
    phase-modulated by beta has sidebands of J1(beta) / J0(beta) each, and amplitude modulation leaves the
    crossings where they are, so it does not show.
    """
    t, v = _trace(t, v)
    fref = _positive(fref, "fref")
    cycles = _count(cycles, "cycles", 1)
    n_harmonic = _count(n_harmonic, "n_harmonic", 2)
    exact = _positive(offset, "offset") * cycles / fref
    points = 2 * cycles * n_harmonic
    if abs(exact - round(exact)) > 1e-6 or round(exact) >= points // 2:
        raise ValueError(f"offset {offset!r} Hz is not a whole bin of {fref / cycles!r} Hz below the crossing rate")
    f0 = n_harmonic * fref
    span = cycles / fref
    start, stop = _check_window(t, start, float(start) + span)
    margin = 1 / f0
    times, phase = crossing_phase(t, v, f0, max(t[0], start - margin), min(t[-1], stop + margin))
    grid = start + np.arange(points) * (span / points)
    if times[0] > grid[0] or times[-1] < grid[-1]:
        raise ValueError("the zero crossings do not cover the window")
    uniform = np.interp(grid, times, phase)
    beta = 2 * np.abs(np.fft.rfft(uniform - np.mean(uniform))[int(round(exact))]) / points
    ratio = special.jv(1, beta) / special.jv(0, beta)
    return float(20.0 * np.log10(max(ratio, np.finfo(float).tiny)))


def _resample(t, v, start, span, cycles):
    points = cycles * POINTS_PER_CYCLE
    grid = start + np.arange(points) * (span / points)
    first = max(int(np.searchsorted(t, start)) - 2, 0)
    last = min(int(np.searchsorted(t, start + span)) + 2, len(t))
    return CubicSpline(t[first:last], v[first:last])(grid)


def _trace(t, v):
    t = _time(t)
    v = np.asarray(v, dtype=float)
    if v.shape != t.shape:
        raise ValueError(f"signal has shape {v.shape}, time has {t.shape}")
    if not np.all(np.isfinite(v)):
        raise ValueError("signal holds a non-finite value")
    return t, v


def _time(t):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2:
        raise ValueError("time must be a 1-D array of at least 2 points")
    if not np.all(np.isfinite(t)):
        raise ValueError("time holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not rise strictly")
    return t


def _check_window(t, start, stop):
    start = _finite(start, "start")
    stop = _finite(stop, "stop")
    if not stop > start:
        raise ValueError(f"empty window: start {start!r}, stop {stop!r}")
    slack = 1e-9 * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise ValueError(f"window {start!r} to {stop!r} leaves the data ({t[0]!r} to {t[-1]!r})")
    return start, stop


def _centres(centres):
    centres = np.asarray(centres, dtype=float)
    if centres.ndim != 1 or len(centres) == 0:
        raise ValueError("centres must be a non-empty 1-D array")
    if not np.all(np.isfinite(centres)):
        raise ValueError("centres hold a non-finite value")
    return centres


def _finite(value, name):
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def _positive(value, name):
    value = _finite(value, name)
    if value <= 0:
        raise ValueError(f"{name} must be positive, not {value!r}")
    return value


def _count(value, name, least):
    if int(value) != value or value < least:
        raise ValueError(f"{name} must be a whole number of at least {least}, not {value!r}")
    return int(value)
