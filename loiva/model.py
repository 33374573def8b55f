"""Behavioural loop model decks"""

import re
import subprocess
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from loiva import fit
from loiva.waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "loiva_adler.osdi"
SOURCE = ROOT / "model" / "loiva_adler.va"
PRESET_LIBRARY = ROOT / "build" / "cosim" / "loiva_cosim.so"
SEQUENCE_LIBRARY = ROOT / "build" / "cosim" / "loiva_cosim_sequence.so"
F_REF = 250e6
HARMONIC = 24
DIVIDER = 96
KEY_PITCH = 10.0
BAD_LOG = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                     r"can't find|could not find|doAnalyses: TRAN")


# Parameters
@dataclass
class Tank:
    """Free-running frequency (Hz) over band (rows 0 to 15) and vtune (columns), at two temperatures.

    The frequency between the two temperatures is interpolated linearly, point by point, which is the
    temperature slope of each band and tuning voltage. tspc_shift (Hz) is the change while the TSPC
    dividers run. Frequencies are in the simulator's own frame at the bench's step, not corrected.
    """

    vtune: np.ndarray
    cold: np.ndarray
    hot: np.ndarray
    temperatures: tuple = (-40.0, 125.0)
    tspc_shift: float = 0.0

    def __post_init__(self):
        self.vtune = np.asarray(self.vtune, dtype=float)
        self.cold = np.asarray(self.cold, dtype=float)
        self.hot = np.asarray(self.hot, dtype=float)
        if self.cold.shape != (16, len(self.vtune)) or self.hot.shape != self.cold.shape:
            raise ValueError(f"tank tables must be 16 x {len(self.vtune)}, got {self.cold.shape} and {self.hot.shape}")
        if np.any(np.diff(self.vtune) <= 0) or self.vtune[0] < 0 or self.vtune[-1] >= KEY_PITCH:
            raise ValueError("vtune points must rise within 0 to 10 V")
        if not (np.all(np.isfinite(self.cold)) and np.all(np.isfinite(self.hot))):
            raise ValueError("tank table holds a value that is not finite")
        if not self.temperatures[1] > self.temperatures[0]:
            raise ValueError("tank temperatures must rise")

    def frequency(self, band, vtune, temperature):
        share = (temperature - self.temperatures[0]) / (self.temperatures[1] - self.temperatures[0])
        cold = np.interp(vtune, self.vtune, self.cold[band])
        hot = np.interp(vtune, self.vtune, self.hot[band])
        return cold + share * (hot - cold)


@dataclass
class Vdac:
    """vtune (V) at each of the 256 codes, and the output pole (Hz)."""

    vtune: np.ndarray
    pole: float = 1e6

    def __post_init__(self):
        self.vtune = np.asarray(self.vtune, dtype=float)
        if self.vtune.shape != (256,) or not np.all(np.isfinite(self.vtune)):
            raise ValueError("the vdac table needs 256 finite values")
        if not self.pole > 0:
            raise ValueError("the vdac pole must be positive")


@dataclass
class Samplers:
    """Held voltages A sin(theta + phase) + offset at the two hold instants, over a grid of temperatures.

    phase is how far after the pulse centre each front end holds (rad of the tank). The centre sampler
    reads outn - outp, as wired in loiva_top, and a positive trim raises its threshold by trim_step a code.
    Offsets are referred to the comparator input. Each value has one entry a temperature (C, rising), and
    between and beyond them it runs linearly, as the deck's pwl does.
    """

    amplitude: tuple = 0.4
    centre_phase: tuple = 0.0
    quad_phase: tuple = 1.57
    centre_offset: tuple = 0.0
    quad_offset: tuple = 0.0
    trim_step: float = 2e-3
    startup: float = 5e-9
    temperatures: tuple = (-40.0, 125.0)

    FIELDS = ("amplitude", "centre_phase", "quad_phase", "centre_offset", "quad_offset")

    def __post_init__(self):
        self.temperatures = tuple(float(item) for item in np.atleast_1d(self.temperatures))
        if len(self.temperatures) < 2 or not np.all(np.isfinite(self.temperatures)) \
                or np.any(np.diff(self.temperatures) <= 0):
            raise ValueError(f"sampler temperatures must be two or more finite rising values, got {self.temperatures}")
        for name in self.FIELDS:
            value = getattr(self, name)
            if np.ndim(value) == 0:
                value = (float(value),) * len(self.temperatures)
            if len(value) != len(self.temperatures) or not np.all(np.isfinite(value)):
                raise ValueError(f"samplers.{name} needs a finite value at each of {len(self.temperatures)} temperatures")
            setattr(self, name, tuple(float(item) for item in value))
        if not self.trim_step > 0:
            raise ValueError("the trim step must be positive")

    def at(self, name, temperature):
        """One value at a temperature, linear between grid points and along the end segments beyond them."""
        grid = np.asarray(self.temperatures)
        values = np.asarray(getattr(self, name))
        index = int(np.clip(np.searchsorted(grid, temperature) - 1, 0, len(grid) - 2))
        share = (temperature - grid[index]) / (grid[index + 1] - grid[index])
        return float(values[index] + share * (values[index + 1] - values[index]))

    def expression(self, name):
        """The same value in a B-source, over v(temperature)."""
        pairs = ", ".join(f"{temperature:g}, {value:.9g}" for temperature, value in zip(self.temperatures, getattr(self, name)))
        return f"pwl(v(temperature), {pairs})"


@dataclass
class Parameters:
    """Everything the model deck takes from the block benches.

    theta, the state of the Adler model, is the tank phase at the pulse centre counted from a rising zero
    crossing of outp - outn, in radians of the tank, as loiva/lock.py counts it, so a fast tank drifts to
    positive theta.
    """

    tank: Tank
    vdac: Vdac
    samplers: Samplers
    adler: fit.Model
    reference: float = F_REF
    label: str = ""

    def lock_range(self):
        """Lock range up and down (Hz) of the fitted pull."""
        return (self.adler.pulse_map.range_up() / (2 * np.pi), self.adler.pulse_map.range_down() / (2 * np.pi))

    def detune(self, band, code, temperature, tspc=False):
        """Free-running detuning (Hz) from 24 x fref at a static code."""
        frequency = self.tank.frequency(band, self.vdac.vtune[code], temperature)
        return frequency + (self.tank.tspc_shift if tspc else 0.0) - HARMONIC * self.reference


# Centre sampler in lock
TRIM_LOW = -64
TRIM_BITS = 7


def centre_decision(parameters, theta, temperature, trim):
    """The centre sampler's decision, as bdecide_centre makes it with the tank running: 1 where
    -A sin(theta + centre_phase) + centre_offset - trim_step trim > 0, so a positive trim raises its threshold."""
    if not (np.isfinite(theta) and np.isfinite(temperature)):
        raise ValueError(f"theta {theta} and temperature {temperature} must be finite")
    samplers = parameters.samplers
    held = samplers.at("amplitude", temperature) * np.sin(theta + samplers.at("centre_phase", temperature))
    return bool(-held + samplers.at("centre_offset", temperature) - samplers.trim_step * trim > 0)


def in_lock_trim(parameters, theta, temperature):
    """Trim code (-64..63) that the in-lock search (rtl/loiva_trim_search.sv) reaches with the tank phase at the
    pulse held at theta (rad): a successive approximation from the top bit of the offset-binary code, each trial
    bit kept where the centre decision is 1. It ends on the highest code whose decision is still 1, the code
    below the decision's change of sign, or on an end code when the change lies beyond the range."""
    code = 0
    for bit in reversed(range(TRIM_BITS)):
        trial = code | (1 << bit)
        if centre_decision(parameters, theta, temperature, trial + TRIM_LOW):
            code = trial
    return code + TRIM_LOW


# Stimulus
@dataclass
class Preset:
    """Preset wrapper (rtl/loiva_cosim.sv): fixed band, code, trim and enables, tracking from track_start.

    half starts the integrator half a code above dac, so that the sigma-delta dithers between dac and dac + 1.
    """

    band: int
    dac: int
    trim: int = 0
    track_start: float = None
    half: bool = False
    enables: dict = field(default_factory=lambda: dict(tspc_en=0, samp_en=1, inj_en=1, osc_en=1, bias_en=1))
    library: Path = PRESET_LIBRARY


@dataclass
class Sequence:
    """Sequencer wrapper (rtl/loiva_cosim_sequence.sv): the logic starts from reset by itself."""

    library: Path = SEQUENCE_LIBRARY
    lol_clear: list = field(default_factory=list)


@dataclass
class Stimulus:
    """What happens during a run. Piecewise-linear lists hold (time, value) pairs.

    temperature in C; reference_phase in rad of the tank (a phase step of the reference);
    frequency_offset in Hz added to the tank (a detuning step); start_phase is theta at t = 0.
    The run writes its waves every sample seconds after linear interpolation.

    With the sequencer, two stimuli start where lock first rises: ramp = (from C, to C, duration s) moves the
    temperature linearly, and kick = (delay s, step Hz) steps the tank's frequency that long after lock.
    The node since holds the time from lock in ms, and ramp_on goes high at lock. stop_after_lock (s) ends the
    run that long after lock, and stop then only bounds it.
    """

    stop: float
    logic: object
    max_step: float = 4e-9
    sample: float = 100e-9
    temperature: list = None
    reference_phase: list = field(default_factory=lambda: [(0.0, 0.0)])
    frequency_offset: list = field(default_factory=lambda: [(0.0, 0.0)])
    start_phase: float = 0.0
    reset_release: float = 20e-9
    measures: list = field(default_factory=list)
    optional_measures: list = field(default_factory=list)
    decisions: bool = False
    ramp: tuple = None
    kick: tuple = None
    stop_after_lock: float = None


@dataclass
class Result:
    waves: dict
    measures: dict
    seconds: float
    points: int
    deck: Path

    def at(self, name, time):
        return float(np.interp(time, self.waves["time"], self.waves[name]))


# Deck
def _pwl(pairs, scale=1.0):
    pairs = sorted(pairs)
    if not pairs:
        raise ValueError("empty piecewise-linear list")
    times = [time for time, _ in pairs]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"piecewise-linear times must rise: {times}")
    return " ".join(f"{time:.9g} {value * scale:.9g}" for time, value in pairs)


def _wrap(words, first, width=10):
    lines = [first]
    for start in range(0, len(words), width):
        lines.append("+ " + " ".join(words[start:start + width]))
    return lines


def _bits(value, width):
    return ["hi" if (value >> bit) & 1 else "lo" for bit in reversed(range(width))]


def logic_lines(logic):
    """The d_cosim instance on the deck's digital nodes; the first node of a vector is its top bit."""
    library = Path(logic.library)
    if not library.is_file():
        raise FileNotFoundError(f"{library} is missing; run make cosim")
    codes = [f"band{bit}" for bit in (3, 2, 1, 0)] + [f"dac{bit}" for bit in reversed(range(8))] \
        + [f"trim{bit}" for bit in reversed(range(7))] + ["tspc_en", "samp_en", "inj_en", "osc_en", "bias_en"]
    if isinstance(logic, Preset):
        if not -64 <= logic.trim < 64 or not 0 <= logic.dac < 256 or not 0 <= logic.band < 16:
            raise ValueError(f"preset out of range: band {logic.band} dac {logic.dac} trim {logic.trim}")
        order = ("tspc_en", "samp_en", "inj_en", "osc_en", "bias_en")
        inputs = ["d_clk62", "d_rstn", "d_samp", "d_quad", "d_track"] + _bits(logic.band, 4) + _bits(logic.dac, 8) \
            + _bits(logic.trim & 0x7F, 7) + ["hi" if logic.enables[name] else "lo" for name in order] \
            + ["hi" if logic.half else "lo"]
        outputs = [f"d_{name}" for name in codes] + [f"d_integ{bit}" for bit in reversed(range(8))]
    elif isinstance(logic, Sequence):
        inputs = ["d_clk62", "d_rstn", "d_samp", "d_quad", "d_div62", "d_lol_clear"]
        outputs = [f"d_{name}" for name in codes] + ["d_lock", "d_lol", "d_fail", "d_state2", "d_state1",
                                                     "d_state0", "d_steady", "d_lol_cause"]
    else:
        raise TypeError("logic must be a Preset or a Sequence")
    lines = _wrap(["[", *inputs, "]", "[", *outputs, "]", "logic"], "alogic")
    lines.append(f'.model logic d_cosim simulation="{library}" delay=100p')
    return lines


def deck_text(parameters, stimulus, label, saves):
    """The whole model deck."""
    p = parameters
    s = stimulus
    logic = s.logic
    sequence = isinstance(logic, Sequence)
    tank = p.tank
    fref = p.reference
    target_mhz = HARMONIC * fref / 1e6
    low, high = tank.temperatures
    temperature = s.temperature or [(0.0, low)]
    if s.ramp is not None and s.temperature is not None:
        raise ValueError("give either a temperature list or a ramp from lock")
    samplers = p.samplers

    lines = [f"* Loiva model {label}", ""]

    # clocks
    lines += [
        "* clk62 and the comparator clock, which rises at its falling edge",
        "vzero zero 0 0",
        "aclk62 zero d_clk62 clock62",
        f".model clock62 d_osc(cntl_array=[-1 1] freq_array=[{fref / 4:.9g} {fref / 4:.9g}] duty_cycle=0.5",
        "+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12)",
        "adclk zero d_dclk_free clockd",
        f".model clockd d_osc(cntl_array=[-1 1] freq_array=[{fref / 4:.9g} {fref / 4:.9g}] duty_cycle=0.5",
        "+ init_phase=180 rise_delay=1e-12 fall_delay=1e-12)",
        "",
        "* digital constants and reset",
        "ahi hi high",
        ".model high d_pullup",
        "alo lo low",
        ".model low d_pulldown",
        f"vrstn rstn_level 0 pwl(0 0 {s.reset_release:.9g} 0 {s.reset_release + 1e-10:.9g} 1)",
    ]
    analog_in = ["rstn_level"]
    digital_in = ["d_rstn"]
    if sequence:
        clear = [(0.0, 0.0)]
        for time in logic.lol_clear:
            clear += [(time, 0.0), (time + 1e-10, 1.0), (time + 20e-9, 1.0), (time + 20.1e-9, 0.0)]
        lines.append(f"vlol_clear lol_clear_level 0 pwl({_pwl(clear)})")
        analog_in.append("lol_clear_level")
        digital_in.append("d_lol_clear")
    else:
        start = logic.track_start
        track = [(0.0, 0.0)] if start is None else [(0.0, 0.0), (start, 0.0), (start + 1e-10, 1.0)]
        lines.append(f"vtrack track_level 0 pwl({_pwl(track)})")
        analog_in.append("track_level")
        digital_in.append("d_track")
    lines += _wrap(["[", *analog_in, "]", "[", *digital_in, "]", "level_in"], "alevels")
    lines += [".model level_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12", ""]

    # logic
    lines += ["* logic in d_cosim"] + logic_lines(logic) + [""]

    # logic outputs as analog levels
    names = [f"band{bit}" for bit in range(4)] + [f"trim{bit}" for bit in range(7)] \
        + ["tspc_en", "samp_en", "inj_en", "osc_en", "bias_en"]
    if sequence:
        names += ["lock", "lol", "fail", "state0", "state1", "state2"]
    lines += ["* logic outputs as 0 to 1 V levels"]
    lines += _wrap(["[", *[f"d_{name}" for name in names], "]", "[", *names, "]", "level_out"], "aoutputs")
    lines += [".model level_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p", ""]

    # A dac_bridge sets two breakpoints at every edge, and the sigma-delta moves the DAC bits at every
    # clock, which would cost about six time points a clock; real_to_v sets none.
    lines += ["* DAC bits as 0 to 1 V levels"]
    for bit in range(8):
        lines += [f"areal_dac{bit} d_dac{bit} NULL real_dac{bit} to_real", f"avolt_dac{bit} real_dac{bit} dac{bit} to_volts"]
    lines += [".model to_real d_to_real(zero=0 one=1 delay=1e-12)",
              ".model to_volts real_to_v(gain=1 transition_time=1e-12)", ""]

    # decoded codes
    band = " + ".join(f"{2 ** bit}*v(band{bit})" for bit in range(4))
    code = " + ".join(f"{2 ** bit}*v(dac{bit})" for bit in range(8))
    trim = " + ".join(f"{2 ** bit}*v(trim{bit})" for bit in range(6)) + " - 64*v(trim6)"
    lines += [
        "* decoded codes",
        f"bband band 0 v = {band}",
        f"bcode code 0 v = {code}",
        f"btrim trim 0 v = {trim}",
    ]
    if sequence:
        lines.append("bstate state 0 v = 4*v(state2) + 2*v(state1) + v(state0)")
    lines.append("")

    # vdac
    resistance = 1e3
    lines += ["* tuning DAC: code table and one pole"]
    lines += ["btarget target 0 v = pwl(v(code)"]
    pairs = [f"{code_:d}, {volts:.9g}" for code_, volts in enumerate(p.vdac.vtune)]
    for start in range(0, 256, 8):
        lines.append("+ , " + ", ".join(pairs[start:start + 8]))
    lines += ["+ )", f"rpole target vtune {resistance:g}",
              f"cpole vtune 0 {1 / (2 * np.pi * resistance * p.vdac.pole):.6g}", ""]

    # stimuli that start at lock
    kick = "0"
    if s.ramp is not None or s.kick is not None or s.stop_after_lock is not None:
        if not sequence:
            raise ValueError("ramp and kick start at lock, which only the sequencer reports")
        lines += [
            "* time since lock first rose, in ms",
            "alatch_lock hi d_lock lo lo d_locked d_locked_n latch",
            "alocked [d_locked] [ramp_on] level_out",
            "bsince 0 since i = 1e-3*v(ramp_on)",
            "csince since 0 1e-6",
            "rsince since 0 1e12",
        ]
        if s.ramp is not None:
            begin, end, duration = s.ramp
            temperature = None
            lines.append(f"btemperature temperature 0 v = {begin:g} + {end - begin:g}*min(v(since)/{duration * 1e3:.9g}, 1)")
        if s.kick is not None:
            delay, step = s.kick
            kick = f"{step / 1e6:.9g}*min(max((v(since) - {delay * 1e3:.9g})/1e-4, 0), 1)"
        lines.append("")

    # tank
    keys = np.concatenate([band_ * KEY_PITCH + tank.vtune for band_ in range(16)])
    lines += [
        "* free-running tank: band and vtune tables at both temperature ends, detuning in MHz",
        *([f"vtemperature temperature 0 pwl({_pwl(temperature)})"] if temperature is not None else []),
        f"bkick kick 0 v = {kick}",
        f"voffset offset 0 pwl({_pwl(s.frequency_offset, 1e-6)})",
        f"bkey key 0 v = {KEY_PITCH:g}*floor(v(band) + 0.5) + v(vtune)",
        "bdetune detune 0 v = (1 - v(share))*v(cold) + v(share)*v(hot)"
        f" + {tank.tspc_shift / 1e6:.9g}*v(tspc_en) + v(offset) + v(kick) - {target_mhz:.9g}",
        f"bshare share 0 v = (v(temperature) - {low:g}) / {high - low:g}",
    ]
    lines += ["bcold cold 0 v = pwl(v(key)"]
    pairs = [f"{key:.6g}, {value / 1e6:.9g}" for key, value in zip(keys, tank.cold.ravel())]
    lines += ["+ , " + ", ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)] + ["+ )"]
    lines += ["bhot hot 0 v = pwl(v(key)"]
    pairs = [f"{key:.6g}, {value / 1e6:.9g}" for key, value in zip(keys, tank.hot.ravel())]
    lines += ["+ , " + ", ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)] + ["+ )", ""]

    # phase
    adler = " ".join(f"{name}={value:.9g}" for name, value in p.adler.parameters().items())
    lines += [
        "* Adler phase, with the reference phase as a stimulus",
        f"vreference reference 0 pwl({_pwl(s.reference_phase)})",
        "binject inject 0 v = v(inj_en)*v(osc_en)",
        "* The phase is held until the logic's first outputs have reached the tank, 0.5 ns into the run.",
        "vrelease release 0 pwl(0 0 0.5n 0 0.51n 1)",
        "bdetune_run detune_run 0 v = v(detune)*v(release)",
        "nadler detune_run reference inject phase frequency adler",
    ]
    lines += _wrap(adler.split(), f".model adler loiva_adler start={s.start_phase:.9g}", 6)
    lines.append("")

    # samplers
    ends = {name: samplers.expression(name) for name in Samplers.FIELDS}
    lines += [
        "* tank amplitude, held voltages and comparators",
        "bdrive drive 0 v = v(osc_en)*v(bias_en)",
        f"ramplitude drive amplitude {1e3:g}",
        f"camplitude amplitude 0 {samplers.startup / 1e3:.6g}",
        f"bheld_centre held_centre 0 v = v(amplitude)*{ends['amplitude']}*sin(v(phase) + {ends['centre_phase']})",
        f"bheld_quad held_quad 0 v = v(amplitude)*{ends['amplitude']}*sin(v(phase) + {ends['quad_phase']})",
        f"bdecide_centre decide_centre 0 v = -v(held_centre) + {ends['centre_offset']} - {samplers.trim_step:.9g}*v(trim)",
        f"bdecide_quad decide_quad 0 v = v(held_quad) + {ends['quad_offset']}",
        "acompare [decide_centre decide_quad] [d_centre d_quad_now] comparator",
        ".model comparator adc_bridge in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12",
        "aclock_gate [d_dclk_free d_samp_en] d_dclk gate",
        ".model gate d_and(rise_delay=1e-12 fall_delay=1e-12)",
        "alatch_centre d_centre d_dclk lo lo d_samp d_samp_n latch",
        "alatch_quad d_quad_now d_dclk lo lo d_quad d_quad_n latch",
        ".model latch d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12)",
        "",
    ]
    if sequence:
        lines += [
            "* band-search divider: a phase accumulator at the oscillator's own frequency over 96",
            "* d_osc finds its edges by exact time equality, so a control that moves by rounding between",
            "* Newton iterations makes it miss them and stall; the control is held on a 100 Hz grid.",
            "bdivider_control divider_control 0 v = floor(v(frequency)*1e4 + 0.5)*1e-4",
            "adivider divider_control d_div62_free divider",
            f".model divider d_osc(cntl_array=[-1000 1000] freq_array=[{(target_mhz - 1000) * 1e6 / DIVIDER:.9g}"
            f" {(target_mhz + 1000) * 1e6 / DIVIDER:.9g}]",
            "+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)",
            "adivider_gate [d_div62_free d_tspc_en] d_div62 gate",
            "",
        ]
    if stimulus.decisions:
        lines += ["* sampler decisions as levels, which costs time points at every change"]
        lines += _wrap(["[", "d_samp", "d_quad", "]", "[", "samp", "quad", "]", "level_out"], "asamplers")
        lines.append("")

    # Start a preset run settled: d_cosim holds its outputs low in the operating point, so the slow
    # nodes are set here and the codes arrive one logic delay into the run.
    if not sequence:
        running = logic.enables["osc_en"] and logic.enables["bias_en"]
        vtune = p.vdac.vtune[logic.dac]
        if logic.half:
            vtune = (vtune + p.vdac.vtune[min(logic.dac + 1, 255)]) / 2
        lines += ["* settled start at the preset code",
                  f".ic v(vtune)={vtune:.9g} v(amplitude)={1 if running else 0}", ""]

    # analysis
    lines += [
        f".tran {s.sample:.9g} {s.stop:.9g} 0 {s.max_step:.9g}",
        ".control",
        f"pre_osdi {OSDI}",
        "set num_threads=1",
        "save " + " ".join(sorted(set(saves) | set(_measured(s.measures + s.optional_measures)))),
        *([f"stop when v(since) > {s.stop_after_lock * 1e3:.9g}"] if s.stop_after_lock is not None else []),
        "run",
        "rusage totiter traniter tranpoints time",
    ]
    lines += [f"meas tran {line}" for line in s.measures + s.optional_measures]
    lines += [
        "linearize " + " ".join(saves),
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {label}.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _measured(lines):
    """Vectors that measure lines read, which must be saved for the run."""
    return re.findall(r"\b[vi]\([\w.#]+\)", " ".join(lines))


SAVES = ["v(phase)", "v(detune)", "v(frequency)", "v(vtune)", "v(code)", "v(temperature)", "v(held_centre)",
]
SEQUENCE_SAVES = ["v(band)", "v(trim)", "v(state)", "v(lock)", "v(lol)", "v(fail)"]
TRIGGER_SAVES = ["v(ramp_on)", "v(since)"]


def build_osdi():
    """Compile the Verilog-A model where it is missing or older than its source."""
    if OSDI.is_file() and OSDI.stat().st_mtime >= SOURCE.stat().st_mtime:
        return OSDI
    OSDI.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(OSDI)], capture_output=True, text=True)
    if done.returncode != 0 or not OSDI.is_file():
        raise RuntimeError(f"openvaf failed on {SOURCE}: {done.stdout}{done.stderr}")
    return OSDI


def run(parameters, stimulus, folder, label, saves=None):
    """Write and run one model deck in folder; any ngspice error, missing measure or unread wave raises."""
    build_osdi()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    saves = list(saves or SAVES + (SEQUENCE_SAVES if isinstance(stimulus.logic, Sequence) else [])
                 + (TRIGGER_SAVES if stimulus.ramp or stimulus.kick or stimulus.stop_after_lock else []))
    deck = folder / f"{label}.sp"
    deck.write_text(deck_text(parameters, stimulus, label, saves))
    print(f"model: running {label} to {stimulus.stop * 1e6:.3g} us", flush=True)
    began = clock.time()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{label}.log").write_text(log)
    optional = {line.split()[0] for line in stimulus.optional_measures}
    bad = [line for line in log.splitlines() if BAD_LOG.search(line)
           and not any(re.match(rf"Error: measure\s+{re.escape(name)}\b", line.strip()) for name in optional)]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {label}: {bad[:3] or done.returncode}")
    seconds = re.search(r"Total analysis time \(seconds\) = (\S+)", log)
    points = re.search(r"Transient timepoints = (\S+)", log)
    if not seconds or not points:
        raise RuntimeError(f"no run statistics in {label}.log")
    measures = {}
    for line in stimulus.measures + stimulus.optional_measures:
        name = line.split()[0]
        found = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
        if found:
            try:
                measures[name] = float(found[1])
            except ValueError:
                found = None
        if not found and line in stimulus.measures:
            raise RuntimeError(f"measure {name} failed in {label}")
    waves = read_wrdata(folder / f"{label}.txt", saves)
    print(f"model: {label} took {float(seconds[1]):.1f} s for {int(points[1])} time points "
          f"({clock.time() - began:.1f} s wall)", flush=True)
    return Result(waves, measures, float(seconds[1]), int(points[1]), deck)


# Parameter sets
def load_case(path):
    """Parameters from a TOML parameter set (tests/cases/model_*.toml); a missing key raises."""
    import tomllib

    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
        tank = data["tank"]
        vdac = data["vdac"]
        samplers = data["samplers"]
        table = data["map"]
        pulse_map = fit.fit_map(np.radians(table["theta_deg"]), table["correction_rad"], table["period_s"])
        return Parameters(
            tank=Tank(tank["vtune"], np.asarray(tank["cold_mhz"]) * 1e6, np.asarray(tank["hot_mhz"]) * 1e6,
                      tuple(tank["temperatures"]), tank.get("tspc_shift_mhz", 0.0) * 1e6),
            vdac=Vdac(vdac["vtune"], vdac["pole_hz"]),
            samplers=Samplers(
                amplitude=tuple(samplers["amplitude_v"]),
                centre_phase=tuple(np.radians(samplers["centre_phase_deg"])),
                quad_phase=tuple(np.radians(samplers["quad_phase_deg"])),
                centre_offset=np.asarray(samplers.get("centre_offset_mv", 0.0)) * 1e-3,
                quad_offset=np.asarray(samplers.get("quad_offset_mv", 0.0)) * 1e-3,
                trim_step=samplers["trim_step_mv"] * 1e-3,
                temperatures=tuple(samplers.get("temperatures_c", tank["temperatures"]))),
            adler=fit.fit_model(pulse_map),
            reference=data.get("reference_hz", F_REF),
            label=data.get("label", path.stem),
        )
    except (KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: bad parameter set ({error!r})") from error
