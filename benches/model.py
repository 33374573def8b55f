#!/usr/bin/env python3
# Behavioural loop bench

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from loiva import model  # noqa: E402

TEMPERATURE_ENDS = (-40.0, 125.0)
MAX_STEP = 8e-9
SAMPLE = 100e-9
RAMP = 10e-3
RAMP_STOP = 12.2e-3
SETTLE = 20e-6
UNTRIMMED_OFFSET = 30e-3
PAST_RANGE = 1.2
LOSS_WAIT = 10e-6
BAND_TOLERANCE = 2e6
MIDDLE_CODE = 128
SEGMENT = 1e-3


# Environment
class Environment:
    def __init__(self, case=None):
        self.case = case
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            if case is None:
                self.header = Path(os.environ["SIGNOFF_HEADER"])
                self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
                self.vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError) as error:
            sys.exit(f"model: signoff environment incomplete ({error})")
        if case is None:
            for path in (self.header, self.netlist):
                if not path.is_file():
                    sys.exit(f"model: missing {path}")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu = 0.0


def run(env, parameters, stimulus, label):
    try:
        result = model.run(parameters, stimulus, env.folder, label)
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        sys.exit(f"model: {error}")
    env.cpu += result.seconds
    return result


# Worst code placement
def chosen(parameters, temperature, shift):
    """Band and code that band search keeps: the code nearest 24 x fref in each band that reaches it within
    the band tolerance, and of those the one nearest mid-span."""
    codes = np.arange(256)
    found = []
    for band in range(16):
        detune = np.array([parameters.detune(band, code, temperature) for code in codes]) + shift
        code = int(np.argmin(np.abs(detune)))
        if abs(detune[code]) <= BAND_TOLERANCE:
            found.append((abs(code - MIDDLE_CODE), band, code))
    return min(found)[1:] if found else None


def worst_shift(parameters, start, end):
    """Tank shift (Hz) that leaves the code as far toward the end that the drift drives it as band search allows.

    The shift stands for a spread of the tank's centre frequency; it moves every band alike.
    """
    band, code = chosen(parameters, start, 0.0)
    drift = parameters.detune(band, code, end) - parameters.detune(band, code, start)
    toward = -np.sign(drift)
    step = abs(parameters.detune(max(band - 1, 0), MIDDLE_CODE, start) - parameters.detune(band, MIDDLE_CODE, start))
    best = None
    for shift in np.linspace(-step, step, 161):
        pick = chosen(parameters, start, shift)
        if pick is None:
            continue
        score = toward * (pick[1] - MIDDLE_CODE)
        if best is None or score > best[0]:
            best = (score, shift, pick)
    return best[1], best[2], toward


# Figures from waves
def window(result, start, stop):
    time = result.waves["time"]
    return (time >= start) & (time <= stop)


def slips(phase, lock_point):
    """Changes of lock point, a half cycle apart, in a phase trace."""
    index = np.round((phase - lock_point) / np.pi)
    return int(np.count_nonzero(np.diff(index)))


def rises(level):
    high = level > 0.5
    return int(np.count_nonzero(high[1:] & ~high[:-1]))


def ramp(env, parameters, start, end, label):
    """Cold start at one temperature end, then the 165 C ramp from lock, with the code placed worst."""
    shift, (band, code), toward = worst_shift(parameters, start, end)
    print(f"{label}: tank shifted {shift / 1e6:.2f} MHz, band search expected to keep band {band} code {code}", flush=True)
    up, down = parameters.lock_range()
    middle = (up - down) / 2
    half = (up + down) / 2

    # The ramp starts where lock first rises, through a latch on the logic's lock output.
    stimulus = model.Stimulus(
        stop=RAMP_STOP, logic=model.Sequence(), max_step=MAX_STEP, sample=SAMPLE,
        temperature=None, frequency_offset=[(0.0, shift)], start_phase=np.pi / 3,
        ramp=(start, end, RAMP), stop_after_lock=RAMP + SETTLE,
    )
    result = run(env, parameters, stimulus, label)
    waves = result.waves
    time = waves["time"]
    ramping = waves["v(ramp_on)"] > 0.5
    if not ramping.any():
        sys.exit(f"model: {label} never locked, so the ramp never started")
    began = time[np.argmax(ramping)]
    done = began + RAMP
    if done > time[-1]:
        sys.exit(f"model: {label} locked at {began * 1e6:.0f} us, too late for the whole ramp")
    inside = window(result, began, done)
    first = int(np.argmax(inside))
    print(f"{label}: locked at {began * 1e6:.1f} us in band {waves['v(band)'][first]:.0f} code {waves['v(code)'][first]:.1f}"
          f" trim {waves['v(trim)'][first]:.0f}", flush=True)

    detune = waves["v(detune)"][inside] * 1e6
    centring = np.abs(detune - middle) / half
    slipped = max(slips(waves["v(phase)"][inside], waves["v(phase)"][first]), rises(waves["v(lol)"][inside]))
    figures = {"detune_max": float(centring.max()), "slips": slipped,
               "code_start": float(waves["v(code)"][first]), "code_end": float(waves["v(code)"][inside][-1])}

    # spur estimate 20 log(df / fref) along the ramp, worst in each millisecond
    segments = []
    for index in range(int(round(RAMP / SEGMENT))):
        part = window(result, began + index * SEGMENT, began + (index + 1) * SEGMENT)
        worst = np.max(np.abs(waves["v(detune)"][part])) * 1e6
        segments.append(20 * np.log10(max(worst, 1.0) / parameters.reference))
    figures["spur"] = segments
    return figures


def loss_of_lock(env, parameters, temperature, sign, label):
    """Cold start at a temperature, then, once locked, a tank step to 20 % past the lock range; time to the flag."""
    up, down = parameters.lock_range()
    middle = (up - down) / 2
    target = PAST_RANGE * (up if sign > 0 else -down)
    stimulus = model.Stimulus(stop=RAMP_STOP, logic=model.Sequence(), max_step=MAX_STEP, sample=SAMPLE,
                              temperature=[(0.0, temperature)], start_phase=np.pi / 3,
                              kick=(SETTLE, target - middle), stop_after_lock=SETTLE + LOSS_WAIT)
    result = run(env, parameters, stimulus, label)
    waves = result.waves
    time = waves["time"]
    locked = time[np.argmax(waves["v(ramp_on)"] > 0.5)]
    step = locked + SETTLE
    after = window(result, step + 0.2e-6, step + 0.4e-6)
    reached = float(np.mean(waves["v(detune)"][after]) * 1e6 / (up if sign > 0 else down))
    flagged = (time > step) & (waves["v(lol)"] > 0.5)
    before = window(result, locked, step)
    if np.any(waves["v(lol)"][before] > 0.5):
        sys.exit(f"model: {label} raised loss of lock before the step")
    delay = (time[np.argmax(flagged)] - step) if flagged.any() else None
    return {"lock_us": locked * 1e6, "reached": abs(reached), "delay_us": None if delay is None else delay * 1e6,
            "band": float(waves["v(band)"][np.argmax(time >= step)]), "code": float(waves["v(code)"][np.argmax(time >= step)]),
            "trim": float(waves["v(trim)"][np.argmax(time >= step)])}


# Block fits
def measured(env):
    """Model parameters from the block benches at this corner."""
    from benches_fit import measure_parameters  # noqa: F401
    return measure_parameters(env)


def main():
    parser = argparse.ArgumentParser(description="behavioural loop bench")
    parser.add_argument("--case", help="a parameter set (tests/cases/model_*.toml) in place of the block benches")
    arguments = parser.parse_args()
    env = Environment(arguments.case)

    # parameters at this corner
    if arguments.case:
        print(f"model: parameters from {arguments.case}, not from this corner's block benches", flush=True)
        parameters = model.load_case(arguments.case)
    else:
        parameters = measured(env)
    up, down = parameters.lock_range()
    print(f"model: lock range +{up / 1e6:.2f} / -{down / 1e6:.2f} MHz, pull fit residual "
          f"{parameters.adler.pulse_map.residual * 1e3:.2f} mrad, rate fit residual {parameters.adler.residual * 1e3:.2f} mrad",
          flush=True)
    parameters.samplers.centre_offset = (UNTRIMMED_OFFSET, UNTRIMMED_OFFSET)

    # loss of lock each way at the corner's temperature, after a cold start
    losses = {}
    for sign, name in ((1, "up"), (-1, "down")):
        losses[name] = loss_of_lock(env, parameters, env.temp, sign, f"loss_{name}")
        found = losses[name]
        flag = "none" if found["delay_us"] is None else f"{found['delay_us']:.3f} us"
        print(f"loss_{name}: locked at {found['lock_us']:.1f} us in band {found['band']:.0f} code {found['code']:.1f} "
              f"trim {found['trim']:.0f}; stepped to {found['reached']:.2f} of the range; flag after {flag}", flush=True)

    # drift ramps from each temperature end
    ramps = {}
    for start, end, name in ((TEMPERATURE_ENDS[0], TEMPERATURE_ENDS[1], "rising"),
                             (TEMPERATURE_ENDS[1], TEMPERATURE_ENDS[0], "falling")):
        ramps[name] = ramp(env, parameters, start, end, f"ramp_{name}")
        found = ramps[name]
        print(f"ramp_{name}: code {found['code_start']:.1f} to {found['code_end']:.1f}, largest |dw - middle| / wL "
              f"{found['detune_max']:.3f}, {found['slips']} slips", flush=True)
        for index, spur in enumerate(found["spur"]):
            print(f"spur_{name}_ms{index + 1}_dbc = {spur:.1f}")

    # figures, all from the model
    print("model: every figure below comes from the behavioural model", flush=True)
    print(f"lock_up_mhz = {up / 1e6:.3f}")
    print(f"lock_down_mhz = {down / 1e6:.3f}")
    print(f"cold_start_us = {losses['up']['lock_us']:.1f}")
    print(f"drift_detune_max = {max(found['detune_max'] for found in ramps.values()):.4f}")
    print(f"drift_slips = {sum(found['slips'] for found in ramps.values())}")
    print(f"drift_spur_max_dbc = {max(max(found['spur']) for found in ramps.values()):.1f}")
    delays = [found["delay_us"] for found in losses.values()]
    if any(delay is None for delay in delays):
        print(f"model: no loss-of-lock flag within {LOSS_WAIT * 1e6:.0f} us of a step", flush=True)
        print(f"lol_us = {LOSS_WAIT * 1e6:.1f}")
    else:
        print(f"lol_us = {max(delays):.3f}")
    print(f"model_cpu_s = {env.cpu:.1f}")


if __name__ == "__main__":
    main()
