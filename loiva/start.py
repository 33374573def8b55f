"""Settled start of the transistor run and its placement"""

from dataclasses import dataclass

import numpy as np

from loiva import measure, model, readout

PRESET_OFFSET = 2
START_ERROR_DEG = 60.0
MODEL_SETTLE = 300e-6
MODEL_SETTLED_CODES = 0.25
MODEL_AVERAGE = 20e-6
MODEL_HOLD = 1e-6
MODEL_STEP_READ = 60e-9
MODEL_SAMPLE = 0.1e-9
MODEL_CODE_TIE = 2e6
PREDICTION_FLOOR = 1.0
PROBE_SKIP = 2
PROBE_READ = 1


@dataclass
class Start:
    """Codes, trim and phase the transistor run starts from.

    With half the integrator sits half an LSB above code, so the sigma-delta dithers code and code + 1.
    held is the model's centre held voltage there, tau the model's step time constant, and relock the
    model's phases (deg) after the step at times (s) from it.
    """

    band: int
    code: int
    trim: int
    phase_deg: float
    source: str
    half: bool = False
    held: float = None
    tau: float = None
    relock: tuple = None

    def __post_init__(self):
        if not 0 <= self.band < 16 or not 0 <= self.code < 256 or not -64 <= self.trim < 64:
            raise ValueError(f"start out of range: band {self.band} code {self.code} trim {self.trim}")
        if self.half and self.code > 254:
            raise ValueError("half an LSB above code 255 leaves the DAC")

    def label(self):
        return f"{self.code}{' + 1/2' if self.half else ''}"


def quiet_state(data, windings, vdiff):
    """Every vector at the instant when the larger of the coil's winding voltages is smallest.

    A forced operating point shorts each winding, so the whole deck starts cleanly only where the windings
    carry no voltage. The instant is searched on a 0.1 ps grid over the window's last full carrier cycle
    that ends at a rising crossing. Returns the state, the instant, the residual winding voltage and the
    first rising zero crossing of vdiff after the instant.
    """
    time = data["time"]
    crossings = measure.crossings(time, vdiff)
    # The model counts its phase from a rising crossing, and the trim holds at that lock point only.
    rising = measure.crossings(time, vdiff, 0.0, "rise")
    if len(crossings) < 4 or len(rising) < 2:
        raise ValueError("the tank deck's window holds too few zero crossings")
    grid = np.arange(rising[-2], rising[-1], 0.1e-12)
    voltage = np.zeros_like(grid)
    for outer, inner in windings:
        voltage = np.maximum(voltage, np.abs(np.interp(grid, time, data[outer] - data[inner])))
    moment = float(grid[int(np.argmin(voltage))])
    state = {name: float(np.interp(moment, time, values)) for name, values in data.items() if name != "time"}
    following = rising[rising > moment]
    return state, moment, float(voltage.min()), float(following[0])


def detune(parameters, band, code, temperature, half=False):
    """The model's free-running detuning (Hz) from 24 x fref at a code, or half an LSB above it.

    Half an LSB above is the mean of the two codes' tuning voltages, which the DAC's pole leaves of the
    sigma-delta's dither.
    """
    table = parameters.vdac.vtune
    if not 0 <= code < len(table) - (1 if half else 0):
        raise ValueError(f"code {code}{' + 1/2' if half else ''} is outside the DAC")
    vtune = (table[code] + table[code + 1]) / 2 if half else table[code]
    return parameters.tank.frequency(band, vtune, temperature) - model.HARMONIC * parameters.reference


def start_phase_deg(theta):
    """The whole deck's start phase (deg, a zero crossing after the pulse centre positive) at the model's theta
    (rad, counted from a rising zero crossing to the pulse centre)."""
    if not np.isfinite(theta):
        raise ValueError(f"no lock point to start from ({theta})")
    return float((-np.degrees(theta) + 180.0) % 360.0 - 180.0)


def transistor_held(parameters, held_centre, temperature):
    """The model's centre held voltage as the transistor deck reads it: hold_p - hold_n of the centre sampler,
    whose input is outn - outp, with the front end's held offset.

    The model's held_centre is in the frame of outp - outn without the offset, and its centre comparator
    decides on -held_centre + centre_offset - trim_step trim, so the first two terms are the held voltage.
    """
    return -held_centre + parameters.samplers.at("centre_offset", temperature)


def centre_code(parameters, temperature):
    """Band and code whose free-running detuning is nearest the middle of the lock range, preferring a code
    nearer mid-range."""
    up, down = parameters.lock_range()
    middle = (up - down) / 2
    best = None
    for band in range(16):
        detunes = np.array([parameters.detune(band, code, temperature) for code in range(256)]) - middle
        code = int(np.argmin(np.abs(detunes)))
        key = (round(abs(detunes[code]) / MODEL_CODE_TIE), abs(code - 128))
        if best is None or key < best[0]:
            best = (key, band, code)
    return best[1], best[2]


def recentred_code(parameters, band, code, offset, temperature, half):
    """The code at which the whole deck, offset (Hz) from the model's table, has the model's detuning at code."""
    wanted = detune(parameters, band, code, temperature, half)
    codes = range(255)
    detunes = np.array([detune(parameters, band, each, temperature, half) for each in codes]) + offset
    return int(np.argmin(np.abs(detunes - wanted)))


def model_settle(parameters, folder, temperature, step_deg, interval, cpu=None):
    """Settle the model as the sequencer leaves it, then hold the integrator half an LSB above the settled code
    and step the reference.

    The in-lock trim comes first, at the lock point of the code nearest the middle of the lock range, where
    CENTRE searches it before tracking; the loop then settles with that trim from codes 2 LSB off with a 60
    degree phase error. Returns the start with the phase and centre held voltage that the model gives at
    code + 1/2 with the trim, the model's time constant for the reference step of step_deg, and its phases
    after the step sampled in the middle of interval (s after each pulse).
    """
    band, guess = centre_code(parameters, temperature)

    # in-lock trim at the middle of the lock range
    middle = parameters.adler.pulse_map.lock_point(2 * np.pi * parameters.detune(band, guess, temperature))
    if middle is None:
        raise RuntimeError(f"code {guess} of band {band} lies outside the model's lock range")
    trim = model.in_lock_trim(parameters, middle, temperature)
    print(f"model: in-lock trim {trim} at code {guess}, theta {np.degrees(middle):.2f} deg", flush=True)

    # settle with the trim from 2 LSB off
    preset = min(255, guess + PRESET_OFFSET)
    settle = model.Stimulus(stop=MODEL_SETTLE,
                            logic=model.Preset(band=band, dac=preset, trim=trim, track_start=0.1e-6),
                            temperature=[(0.0, temperature)], start_phase=np.radians(START_ERROR_DEG))
    result = model.run(parameters, settle, folder, "model_settle")
    if cpu is not None:
        cpu["model_settle"] = result.seconds
    time = result.waves["time"]
    tail = time >= MODEL_SETTLE - MODEL_AVERAGE
    before = (time >= MODEL_SETTLE - 2 * MODEL_AVERAGE) & ~tail
    level = float(np.mean(result.waves["v(code)"][tail]))
    if abs(level - float(np.mean(result.waves["v(code)"][before]))) > MODEL_SETTLED_CODES:
        raise RuntimeError(f"the model's code still moves at the end of its settle run ({level:.2f})")
    code = int(round(level))
    if code > 254:
        raise RuntimeError(f"the model settles at code {level:.2f}, with no code above it")
    settled_theta = float(np.mean(result.waves["v(phase)"][tail]))
    print(f"model: band {band}, preset {preset}, settled code {level:.2f}, theta {np.degrees(settled_theta):.2f} deg; "
          f"the start at {code} + 1/2 lies {code + 0.5 - level:+.2f} LSB from it", flush=True)

    # half an LSB above the settled code, then the reference step
    step_time = MODEL_HOLD
    hold = model.Stimulus(stop=MODEL_HOLD + MODEL_STEP_READ,
                          logic=model.Preset(band=band, dac=code, trim=trim, half=True),
                          temperature=[(0.0, temperature)], sample=MODEL_SAMPLE, max_step=MODEL_SAMPLE,
                          start_phase=settled_theta,
                          reference_phase=[(0.0, 0.0), (step_time, 0.0), (step_time + 1e-12, -np.radians(step_deg))])
    held = model.run(parameters, hold, folder, "model_step")
    if cpu is not None:
        cpu["model_step"] = held.seconds
    theta = held.at("v(phase)", step_time - interval[1])
    predicted = transistor_held(parameters, held.at("v(held_centre)", step_time - interval[1]), temperature)
    margin = predicted - parameters.samplers.trim_step * trim
    print(f"model: centre held {predicted * 1e3:+.2f} mV as hold_p - hold_n at {code} + 1/2, comparator input "
          f"{margin * 1e3:+.2f} mV with trim {trim}, negative stepping down", flush=True)
    samples = step_time + np.arange(0, MODEL_STEP_READ / readout.T_REF - 1) * readout.T_REF + sum(interval) / 2
    phases = np.degrees(np.array([held.at("v(phase)", moment) for moment in samples]))
    errors = phases - np.degrees(theta)
    # The loop needs only the settled state, so a relock that does not shrink at every pulse leaves no time
    # constant here, and the step bench reports it.
    try:
        tau = measure.decay_time_constant(samples, errors, max(PREDICTION_FLOOR, abs(errors[0]) * np.exp(-3)))
    except ValueError as error:
        print(f"model: no step time constant ({error})", flush=True)
        tau = None
    # Both lock points stay apart: the other one inverts samp, and the in-lock trim suits this one alone.
    phase = start_phase_deg(theta)
    # the transistors' sign of phase: a zero crossing after the pulse centre is positive
    relock = (samples - step_time, (-phases + 90.0) % 180.0 - 90.0)
    return Start(band, code, trim, phase, "model", half=True, held=predicted, tau=tau, relock=relock)


def recentre(decks, parameters, temperature, start, op, tank, delay):
    """The whole deck's offset from the model's tank table at the start code, and the start moved by it.

    The model's table comes from the tank decks with the front ends toggling at the reference rate and the
    injector off, so the probe runs the whole deck in that state, at the start code and placement, and
    reads it over whole reference periods once the restart has died away. The code then moves so that the
    whole deck's detuning equals the model's at the start. Returns the moved start, the offset (Hz) and the
    probe's frequency over each reference period.
    """
    run = decks.probe(start, op, tank, delay, PROBE_SKIP + PROBE_READ)
    result = run["result"]
    vdiff = decks.differential(result)
    edges = run["edges"]
    periods = readout.period_frequencies(result["time"], vdiff, edges)
    measured = measure.frequency(result["time"], vdiff, edges[PROBE_SKIP], edges[PROBE_SKIP + PROBE_READ]) \
        - readout.F_TARGET
    offset = measured - detune(parameters, start.band, start.code, temperature, start.half)
    code = recentred_code(parameters, start.band, start.code, offset, temperature, start.half)
    left = detune(parameters, start.band, code, temperature, start.half) + offset \
        - detune(parameters, start.band, start.code, temperature, start.half)
    print("probe: " + ", ".join(f"{value / 1e6:.3f}" for value in periods) + " MHz over its reference periods, "
          "front ends toggling, injector off", flush=True)
    print(f"probe: whole deck {measured / 1e6:+.3f} MHz from 24 x fref at code {start.label()}, "
          f"{offset / 1e6:+.3f} MHz from the model's table; code {start.code} moves to {code}, where the whole deck "
          f"lies {left / 1e6:+.3f} MHz from the model's detuning at {start.label()}", flush=True)
    moved = Start(start.band, code, start.trim, start.phase_deg, start.source, start.half, start.held, start.tau,
                  start.relock)
    return moved, offset, periods
