"""Output buffer measurements"""

import numpy as np

from loiva.measure import crossings

POINTS_PER_CYCLE = 200


def frequency(t, v, start, cycles):
    """Frequency (Hz) of v from its first cycles + 1 rising zero crossings at or after start."""
    t, v = _trace(t, v)
    rises = crossings(t, v, 0.0, "rise")
    rises = rises[rises >= start]
    if len(rises) < cycles + 1:
        raise ValueError(f"{len(rises)} rising zero crossings after {start:.4e} s, {cycles + 1} needed")
    return float(cycles / (rises[cycles] - rises[0]))


def swing(t, v, vdd, start, period, cycles):
    """Smallest swing (V) of v over whole cycles from start.

    Each cycle's maximum is clipped at vdd and its minimum at 0, so overshoot past a rail earns nothing.
    """
    t, v = _trace(t, v)
    vdd = _positive(vdd, "vdd")
    bounds = _cycles(t, start, period, cycles)
    swings = []
    for low, high in zip(bounds[:-1], bounds[1:]):
        inside = (t >= low) & (t < high)
        if np.count_nonzero(inside) < 4:
            raise ValueError(f"fewer than 4 points in the cycle from {low:.4e} s")
        swings.append(min(v[inside].max(), vdd) - max(v[inside].min(), 0.0))
    return min(swings)


def duty(t, v, level, start, period, cycles):
    """Mean fraction of the period that v spends above level, over whole cycles from start.

    An output that never crosses level in the window is stuck, and reads 0 or 1. Otherwise the cycles run
    from the first rising crossing after start, each rising crossing must follow the one before it by one
    period within 10 %, and the falling crossing after it must come within one period, so a glitch or a
    period that is not the expected one fails.
    """
    t, v = _trace(t, v)
    bounds = _cycles(t, start, period, cycles)
    inside = (t >= bounds[0]) & (t <= bounds[-1])
    if np.all(v[inside] >= level) or np.all(v[inside] < level):
        return float(np.all(v[inside] >= level))
    rises = _periodic(crossings(t, v, level, "rise"), start, period, cycles, f"rising crossings of {level:.4g} V")
    falls = crossings(t, v, level, "fall")
    following = np.searchsorted(falls, rises, side="right")
    if following[-1] >= len(falls):
        raise ValueError("the last rising crossing has no falling crossing after it")
    high = falls[following] - rises
    if np.any(high >= period):
        raise ValueError("an output stays above the level for a whole period")
    return float(np.mean(high) / period)


def delay(t, vin, vout, start, period, cycles):
    """Mean time (s) from each rising zero crossing of vin to the next one of vout, over whole cycles.

    Both are differential signals. The result lies in [0, period), so it reads modulo one period.
    """
    t, vin = _trace(t, vin)
    _, vout = _trace(t, vout)
    _cycles(t, start, period, cycles)
    inputs = _periodic(crossings(t, vin, 0.0, "rise"), start, period, cycles, "rising input crossings")
    outputs = crossings(t, vout, 0.0, "rise")
    following = np.searchsorted(outputs, inputs, side="right")
    if following[-1] >= len(outputs):
        raise ValueError("the last input crossing has no output crossing after it")
    delays = outputs[following] - inputs
    if np.any(delays >= period):
        raise ValueError("an input crossing has no output crossing within one period")
    return float(np.mean(delays))


def capacitance(t, v, i, frequency, start, cycles):
    """Capacitance (F) that a node shows at frequency: the imaginary part of I/V at the fundamental over omega.

    i is the current into the node's load, v the node voltage. The traces are resampled onto a uniform grid
    over whole cycles.
    """
    t, v = _trace(t, v)
    _, i = _trace(t, i)
    frequency = _positive(frequency, "frequency")
    period = 1 / frequency
    bounds = _cycles(t, start, period, cycles)
    grid = bounds[0] + np.arange(cycles * POINTS_PER_CYCLE) * period / POINTS_PER_CYCLE
    phasor = np.exp(-2j * np.pi * frequency * grid)
    voltage = np.mean(np.interp(grid, t, v) * phasor)
    current = np.mean(np.interp(grid, t, i) * phasor)
    if abs(voltage) == 0:
        raise ValueError("no voltage at the frequency")
    return float((current / voltage).imag / (2 * np.pi * frequency))


def power(t, i_supply, vdd, start, period, cycles):
    """Mean power (W) drawn from a supply source over whole cycles; i_supply is the source's own current."""
    t, i_supply = _trace(t, i_supply)
    vdd = _positive(vdd, "vdd")
    bounds = _cycles(t, start, period, cycles)
    grid = np.linspace(bounds[0], bounds[-1], cycles * POINTS_PER_CYCLE + 1)
    return float(-np.trapezoid(np.interp(grid, t, i_supply), grid) / (grid[-1] - grid[0]) * vdd)


def figures(waves, vdd, frequency, start, cycles):
    """Every buf figure from one run, as name -> value in the units printed."""
    period = 1 / frequency
    t = waves["time"]
    outputs = {side: waves[f"v({side})"] for side in ("ckp", "ckn")}
    swings = {side: swing(t, v, vdd, start, period, cycles) for side, v in outputs.items()}
    duties = {side: duty(t, v, vdd / 2, start, period, cycles) for side, v in outputs.items()}
    tank = waves["v(inp)"] - waves["v(inn)"]
    result = {f"swing_{side}_pct": 100 * value / vdd for side, value in swings.items()}
    result["swing_pct"] = min(result["swing_ckp_pct"], result["swing_ckn_pct"])
    result |= {f"duty_{side}_pct": 100 * value for side, value in duties.items()}
    result["duty_pct_min"] = min(result["duty_ckp_pct"], result["duty_ckn_pct"])
    result["duty_pct_max"] = max(result["duty_ckp_pct"], result["duty_ckn_pct"])
    result["delay_ps"] = 1e12 * delay(t, tank, outputs["ckp"] - outputs["ckn"], start, period, cycles)
    result["power_mw"] = 1e3 * power(t, waves["i(vdd)"], vdd, start, period, cycles)
    for side, node in (("inp", "inp"), ("inn", "inn")):
        load = capacitance(t, waves[f"v({node})"], waves[f"i(vsense_{side[-1]})"], frequency, start, cycles)
        result[f"cin_{side}_ff"] = 1e15 * load
    bounds = _cycles(t, start, period, cycles)
    inside = (t >= bounds[0]) & (t <= bounds[-1])
    result["tank_vpk"] = (tank[inside].max() - tank[inside].min()) / 2
    result["tank_cm_v"] = float(np.mean((waves["v(inp)"] + waves["v(inn)"])[inside]) / 2)
    return result


def _periodic(times, start, period, cycles, what):
    """The first cycles crossings at or after start, each one period after the last within 10 %."""
    times = times[times >= start]
    if len(times) < cycles:
        raise ValueError(f"{len(times)} {what} after {start:.4e} s, {cycles} needed")
    times = times[:cycles]
    spacing = np.diff(times)
    if np.any(np.abs(spacing - period) > 0.1 * period):
        raise ValueError(f"{what} spaced {spacing.min():.4e} to {spacing.max():.4e} s, not one period")
    return times


def _cycles(t, start, period, cycles):
    period = _positive(period, "period")
    if not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ValueError(f"cycles must be a whole number of at least 1, not {cycles!r}")
    bounds = start + period * np.arange(cycles + 1)
    if bounds[0] < t[0] or bounds[-1] > t[-1]:
        raise ValueError(f"{cycles} cycles from {start:.4e} s run past the trace ({t[0]:.4e} to {t[-1]:.4e} s)")
    return bounds


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("time and value must be 1-D arrays of one length, at least 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite value in a trace")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise strictly")
    return t, v


def _positive(value, name):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, not {value}")
    return value
