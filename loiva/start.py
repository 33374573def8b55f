"""Settled start of the transistor run and its placement"""

from dataclasses import dataclass, replace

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
DETUNING_SKIP = 2
DETUNING_READ = 8
DETUNING_PROBES = 3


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


def transistor_held(parameters, held_centre, temperature):
    """The model's centre held voltage as the transistor deck reads it: hold_p - hold_n of the centre sampler,
    whose input is outn - outp, with the front end's held offset.

    The model's held_centre is in the frame of outp - outn without the offset, and its centre comparator
    decides on -held_centre + centre_offset - trim_step trim, so the first two terms are the held voltage.
    """
    low, high = parameters.tank.temperatures
    share = (temperature - low) / (high - low)
    offsets = parameters.samplers.centre_offset
    return -held_centre + offsets[0] + share * (offsets[1] - offsets[0])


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


def zero_code(parameters, band, code, detuning, temperature):
    """The whole code whose read half an LSB above it sits nearest above the deck's own zero detuning.

    The deck reads detuning (Hz) at code + 1/2, and the code moves by that over the model's table's local code
    step there, to the fractional code where the deck's detuning is zero. The start is the nearest whole code,
    read half an LSB above it as the model's start is. Returns the code, the step (Hz a code) and the
    detuning expected at the new code + 1/2.
    """
    low, high = max(code - 1, 0), min(code + 1, 254)
    step = (detune(parameters, band, high, temperature, True)
            - detune(parameters, band, low, temperature, True)) / (high - low)
    if not np.isfinite(detuning) or step == 0:
        raise ValueError(f"no code step at code {code} of band {band}, or a detuning of {detuning!r} Hz")
    zero = code + 0.5 - detuning / step
    moved = int(np.floor(zero + 0.5))
    if not 0 <= moved <= 254:
        raise ValueError(f"the deck's zero detuning lies at code {zero:.2f}, outside the DAC")
    return moved, step, detuning + (moved - code) * step


def model_settle(parameters, folder, temperature, cpu=None):
    """Settle the model as the sequencer leaves it.

    The in-lock trim comes first, at the lock point of the code nearest the middle of the lock range, where
    CENTRE searches it before tracking; the loop then settles with that trim from codes 2 LSB off with a 60
    degree phase error. Returns the start at the settled code + 1/2 with the trim and the settled phase.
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
    return Start(band, code, trim, transistor_phase(settled_theta), "model", half=True)


def transistor_phase(theta):
    """The model's theta (rad) as the transistors' phase (deg): a zero crossing after the pulse centre is positive.

    Both lock points stay apart, since the other one inverts samp and the in-lock trim suits this one alone.
    """
    return (-np.degrees(theta) + 180.0) % 360.0 - 180.0


def model_hold(parameters, folder, temperature, start, detuning, step_deg, interval, cpu=None, label="model_step"):
    """The model held at a free-running detuning (Hz) half an LSB above a code, then the reference stepped.

    The model runs at the code of start's band whose detuning half an LSB up lies nearest, with the rest added
    as a frequency offset, so that its phase and held voltage are read at the detuning that the transistor
    run is placed at. Returns start with the model's phase and centre held voltage there, the model's time
    constant for the reference step of step_deg, and its phases after the step sampled in the middle of
    interval (s after each pulse).
    """
    detunes = np.array([detune(parameters, start.band, code, temperature, True) for code in range(255)])
    code = int(np.argmin(np.abs(detunes - detuning)))
    offset = detuning - detunes[code]
    print(f"model: held at code {code} + 1/2 of band {start.band} with {offset / 1e6:+.3f} MHz added, "
          f"{detuning / 1e6:+.3f} MHz from 24 x fref", flush=True)

    step_time = MODEL_HOLD
    hold = model.Stimulus(stop=MODEL_HOLD + MODEL_STEP_READ,
                          logic=model.Preset(band=start.band, dac=code, trim=start.trim, half=True),
                          temperature=[(0.0, temperature)], sample=MODEL_SAMPLE, max_step=MODEL_SAMPLE,
                          frequency_offset=[(0.0, offset)], start_phase=np.radians(-start.phase_deg),
                          reference_phase=[(0.0, 0.0), (step_time, 0.0), (step_time + 1e-12, -np.radians(step_deg))])
    held = model.run(parameters, hold, folder, label)
    if cpu is not None:
        cpu[label] = held.seconds
    theta = held.at("v(phase)", step_time - interval[1])
    predicted = transistor_held(parameters, held.at("v(held_centre)", step_time - interval[1]), temperature)
    margin = predicted - parameters.samplers.trim_step * start.trim
    print(f"model: centre held {predicted * 1e3:+.2f} mV as hold_p - hold_n, comparator input "
          f"{margin * 1e3:+.2f} mV with trim {start.trim}, negative stepping down", flush=True)
    samples = step_time + np.arange(0, MODEL_STEP_READ / readout.T_REF - 1) * readout.T_REF + sum(interval) / 2
    phases = np.degrees(np.array([held.at("v(phase)", moment) for moment in samples]))
    errors = phases - np.degrees(theta)
    tau = measure.decay_time_constant(samples, errors, max(PREDICTION_FLOOR, abs(errors[0]) * np.exp(-3)))
    relock = (samples - step_time, (-phases + 90.0) % 180.0 - 90.0)
    return replace(start, phase_deg=transistor_phase(theta), held=predicted, tau=tau, relock=relock)


def place(decks, start):
    """Operating point, tank deck state and pulse delay of the whole deck at the start."""
    op = decks.operating_point(start)
    return op, decks.tank(start, op), decks.pulse_delay(start, op)


def recentre(decks, parameters, temperature, start, placed):
    """The whole deck's offset from the model's tank table at the start code, and the start moved to the code
    where the deck with the injector off has zero detuning.

    The model's table comes from the tank decks with the front ends toggling at the reference rate and the
    injector off, so the probe runs the whole deck in that state, at the start code and placement, and
    reads it over whole reference periods once the restart has died away. Returns the moved start, the
    offset (Hz) and the detuning that the deck with the injector off is expected to have there (Hz).
    """
    run = decks.probe(start, *placed, PROBE_SKIP + PROBE_READ)
    result = run["result"]
    vdiff = decks.differential(result)
    edges = run["edges"]
    periods = readout.period_frequencies(result["time"], vdiff, edges)
    measured = measure.frequency(result["time"], vdiff, edges[PROBE_SKIP], edges[PROBE_SKIP + PROBE_READ]) \
        - readout.F_TARGET
    offset = measured - detune(parameters, start.band, start.code, temperature, start.half)
    code, step, expected = zero_code(parameters, start.band, start.code, measured, temperature)
    print("probe: " + ", ".join(f"{value / 1e6:.3f}" for value in periods) + " MHz over its reference periods, "
          "front ends toggling, injector off", flush=True)
    print(f"probe: whole deck {measured / 1e6:+.3f} MHz from 24 x fref at code {start.label()}, "
          f"{offset / 1e6:+.3f} MHz from the model's table; at {step / 1e6:.3f} MHz a code, code {start.code} "
          f"moves to {code}, where the deck with the injector off lies {expected / 1e6:+.3f} MHz from 24 x fref",
          flush=True)
    return replace(start, code=code), offset, expected


def detuning_probe(decks, start, placed, label):
    """Free-running detuning (Hz) of the whole deck in lock at the start, from the tank phase between pulses,
    and the centre sampler's held voltage in a normal frame.

    The deck runs with injection on from the start's placement for DETUNING_SKIP pulses, which the restart
    needs, and is read over the DETUNING_READ periods after them. They make two whole sampler frames, since the
    period after each sampling pulse runs about 0.2 MHz slower than the other three. The held voltage is read at
    the last centre decision of the run, the second after the restart, since at the first it still lies 2 to 4 mV
    from its settled value at tt. Returns the mean detuning, each period's value and the held voltage
    (hold_p - hold_n, V).
    """
    op, tank, delay = placed
    run = decks.whole(label, start, op, tank, delay, DETUNING_SKIP + DETUNING_READ)
    result = run["result"]
    time = result["time"]
    vdiff = decks.differential(result)
    centres = measure.pulse_centres(time, result[f"v({decks.pulse})"], decks.env.vdd / 2, 0.0, time[-1])
    if len(centres) < DETUNING_SKIP + DETUNING_READ:
        raise ValueError(f"{len(centres)} pulses in the detuning probe, {DETUNING_SKIP + DETUNING_READ} needed")
    read = centres[DETUNING_SKIP:DETUNING_SKIP + DETUNING_READ]
    periods = [measure.detuning_hz(time, vdiff, [centre], readout.F_TARGET, *readout.DETUNING_INTERVAL)
               for centre in read]
    clocks = measure.crossings(time, result[f"v({decks.centre_clock})"], decks.env.vdd / 2, "rise")
    clocks = clocks[clocks > read[0]]
    if not len(clocks) or not decks.hold:
        raise ValueError("the detuning probe holds no centre decision after its restart")
    held = float(measure.values_at(time, result[f"v({decks.hold[0]})"], clocks[-1:])[0]
                 - measure.values_at(time, result[f"v({decks.hold[1]})"], clocks[-1:])[0])
    return float(np.mean(periods)), periods, held


def threshold_trim(parameters, held):
    """The trim code at which the threshold loop rests for a normal frame's held voltage (hold_p - hold_n, V):
    the highest code whose decision is still 1, as the in-lock search ends."""
    step = parameters.samplers.trim_step
    return int(np.clip(np.ceil(held / step) - 1, model.TRIM_LOW, model.TRIM_LOW + 2 ** model.TRIM_BITS - 1))


def zero_on_deck(decks, parameters, temperature, start, placed, expected, phase_at):
    """The start moved to the code where the whole deck in lock has its own zero free-running detuning, with the
    trim at which the threshold loop rests there.

    Each short run starts at the phase that phase_at gives for the detuning expected at its code (the first
    one's is expected), reads the deck's detuning between pulses at code + 1/2 (detuning_probe), and the code
    moves by it over the model's table's local code step (zero_code). The search stops when the code stays, when it
    returns to a code already read, which is then taken with its own reading, or after DETUNING_PROBES runs,
    when the last move is taken unread with the last run's held voltage. Returns the start, its placement,
    the detuning expected at it (Hz) and the held voltage that sets its trim (V).
    """
    readings = {}
    for attempt in range(DETUNING_PROBES):
        start = replace(start, phase_deg=phase_at(expected))
        detuning, periods, held = detuning_probe(decks, start, placed, f"detuning{attempt}")
        readings[start.code] = (detuning, placed, held)
        code, step, expected = zero_code(parameters, start.band, start.code, detuning, temperature)
        print(f"detuning probe {attempt}: " + ", ".join(f"{value / 1e6:+.3f}" for value in periods)
              + f" MHz between pulses at code {start.label()}, injector on, held {held * 1e3:+.2f} mV; at "
              f"{step / 1e6:.3f} MHz a code, code {start.code} moves to {code}, expected {expected / 1e6:+.3f} MHz",
              flush=True)
        if code == start.code:
            break
        if code in readings:
            expected, placed, held = readings[code]
            start = replace(start, code=code)
            break
        start = replace(start, code=code)
        placed = place(decks, start)
    return replace(start, trim=threshold_trim(parameters, held)), placed, expected, held
