#!/usr/bin/env python3
# Logic reset test and start-up cases on the model

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

CASES = ROOT / "tests" / "cases" / "logic_cases.toml"
RESET_BENCH = ROOT / "tests" / "rtl" / "tb_loiva_reset.sv"
SOURCES = ["loiva_logic.sv", "loiva_sequencer.sv", "loiva_edge_counter.sv", "loiva_trim_search.sv",
           "loiva_lock_detect.sv", "loiva_track.sv", "loiva_sigma_delta.sv"]
RESET_SOURCES = ["loiva_control.sv", "loiva_apb.sv", *SOURCES]
WRAPPER = "loiva_cosim_sequence"
CLOCK = 16e-9
SAMPLE = 0.1e-6
MAX_STEP = 4e-9
PERIOD_MAP_POINTS = 24
CENTRING_LIMIT = 0.1
RESIDUAL_TOLERANCE_MHZ = 1.0
LOL_WITHIN = 2e-6
END_HOLD_CYCLES = 1024
STATES = {name: index for index, name in enumerate(("idle", "bias", "trim", "band", "inject", "centre", "track",
                                                     "fail"))}


class BenchError(Exception):
    """A check that could not run."""


def cpu_seconds():
    own = os.times()
    return own.user + own.system + own.children_user + own.children_system


# Reset test
def reset_test(folder):
    """Icarus run of the reset testbench; returns the number of outputs seen unknown."""
    image = folder / "tb_loiva_reset.vvp"
    sources = [str(ROOT / "rtl" / name) for name in RESET_SOURCES]
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_loiva_reset", "-o", str(image),
                           str(RESET_BENCH)] + sources, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {(done.stdout + done.stderr)[-500:]}")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=1800)
    output = done.stdout + done.stderr
    (folder / "reset.log").write_text(output)
    for line in output.splitlines():
        if line.startswith("unknown") or line.startswith("states_visited") or line.startswith("checks"):
            print(f"reset: {line}", flush=True)
    found = re.search(r"^unknown_outputs = (\d+)$", output, re.M)
    if done.returncode != 0 or not found:
        raise BenchError(f"reset test gave no count (exit {done.returncode})")
    return int(found[1])


# Logic libraries
def build_library(folder, name, overrides):
    """The sequencer wrapper for d_cosim, built from rtl/ so that the bench runs the sources as they stand."""
    work = folder / f"cosim_{name}"
    work.mkdir(parents=True, exist_ok=True)
    for stale in work.glob("*"):
        if stale.is_file():
            stale.unlink()
    sources = [str(ROOT / "rtl" / f"{WRAPPER}.sv")] + [str(ROOT / "rtl" / source) for source in SOURCES]
    flags = [f"-G{key}={int(value)}" for key, value in overrides.items()]
    done = subprocess.run(["ngspice", "vlnggen", "--", "-Wall", "--top-module", WRAPPER] + flags + sources,
                          cwd=work, capture_output=True, text=True)
    (work / "vlnggen.log").write_text(done.stdout + done.stderr)
    # vlnggen names its library after a .v source, so with .sv sources it writes ".so"
    built = work / ".so"
    if done.returncode != 0 or not built.is_file():
        raise BenchError(f"vlnggen failed, see {work / 'vlnggen.log'}")
    library = work / f"{WRAPPER}.so"
    built.rename(library)
    print(f"built {name}: {' '.join(flags)}", flush=True)
    return library.resolve()


# Parameters
def settings(base, case):
    merged = dict(base)
    merged.update(case)
    return merged


def parameters(model, fit, values, builds):
    """The synthetic loop of one case."""
    span = values["vtune_span_v"]
    vtune = np.linspace(0.0, span, 11)
    per_volt = values["code_step_mhz"] * 255 / span
    if values["start"] == "preset":
        # place the target so that the start band and code leave exactly the case's residual
        start = builds["preset"]
        zero = 24 * values["reference_hz"] / 1e6 + values["residual_mhz"] + start["StartBand"] * values["band_step_mhz"] \
            - start["StartCode"] * values["code_step_mhz"]
        shift = 0.0
    else:
        zero = values["band_zero_mhz"]
        shift = -values["residual_mhz"]
    table = np.array([[zero - band * values["band_step_mhz"] + per_volt * volts
                       for volts in vtune] for band in range(16)]) * 1e6
    tank = model.Tank(vtune, table, table, (-40.0, 125.0), -values["residual_mhz"] * 1e6)
    vdac = model.Vdac(np.arange(256) * span / 255, values["pole_hz"])
    amplitude = values["amplitude_v"]
    offset = values["centre_offset_mv"] * 1e-3
    quad = np.radians(values["quad_phase_deg"])
    samplers = model.Samplers(amplitude=(amplitude, amplitude), centre_phase=(0.0, 0.0), quad_phase=(quad, quad),
                              centre_offset=(offset, offset), quad_offset=(0.0, 0.0),
                              trim_step=values["trim_step_mv"] * 1e-3)
    period = 1.0 / values["reference_hz"]
    theta = np.linspace(0.0, np.pi, PERIOD_MAP_POINTS, endpoint=False)
    gain = 2 * np.pi * values["lock_range_mhz"] * 1e6 * period
    pulse_map = fit.fit_map(theta, gain * np.sin(2 * theta), period)
    return model.Parameters(tank=tank, vdac=vdac, samplers=samplers, adler=fit.fit_model(pulse_map),
                            reference=values["reference_hz"], label=values["name"])


# Waves
class Run:
    def __init__(self, result, values):
        self.waves = result.waves
        self.time = result.waves["time"]
        self.values = values
        self.state = np.rint(result.waves["v(state)"]).astype(int)
        self.code = np.rint(result.waves["v(code)"]).astype(int)
        self.trim = np.rint(result.waves["v(trim)"]).astype(int)
        self.band = np.rint(result.waves["v(band)"]).astype(int)
        self.cpu = result.seconds

    def level(self, name):
        # quad is the sign at its comparator's input, continuous between decisions
        if name == "quad":
            return self.waves["v(decide_quad)"] > 0.0
        return self.waves[f"v({name})"] > 0.5

    def first(self, mask, after=0.0):
        index = np.flatnonzero(mask & (self.time >= after))
        return None if len(index) == 0 else float(self.time[index[0]])

    def at(self, name, time):
        return float(np.interp(time, self.time, self.waves[name]))

    def states_before(self, state_name):
        """States met before the first entry into one state, in order."""
        stop = self.first(self.state == STATES[state_name])
        span = self.state if stop is None else self.state[self.time < stop]
        order = [int(span[0])]
        for value in span[1:]:
            if value != order[-1]:
                order.append(int(value))
        return order

    def midpoint_time(self):
        """Where CENTRE moves to the midpoint: its last upward code jump of two or more."""
        centre = self.state == STATES["centre"]
        jumps = np.flatnonzero(centre[1:] & centre[:-1] & (np.diff(self.code) >= 2))
        return None if len(jumps) == 0 else float(self.time[jumps[-1] + 1])

    def settled(self, stop):
        """Centring and lock over the settled span that ends at stop."""
        start = stop - self.values["settled_us"] * 1e-6
        span = (self.time >= start) & (self.time <= stop)
        if not np.any(span):
            raise BenchError("no samples in the settled span")
        tracking = bool(np.all(self.state[span] == STATES["track"]))
        locked = bool(np.all(self.level("lock")[span]))
        ratio = float(np.mean(self.waves["v(detune)"][span])) / self.values["lock_range_mhz"]
        return tracking, locked, ratio, int(self.trim[span][-1]), int(self.level("quad")[span][-1])


# Checks of each kind of case
def residual_reached(run, problems):
    """Detuning where CENTRE starts; a preset start sets it exactly, a search within its resolution."""
    inject = run.first(run.state == STATES["inject"])
    if inject is None:
        problems.append("never reached INJECT")
        return None
    residual = run.at("v(detune)", inject + 0.3e-6)
    wanted = run.values["residual_mhz"]
    if run.values["start"] == "preset" and abs(residual - wanted) > RESIDUAL_TOLERANCE_MHZ:
        problems.append(f"residual {residual:+.2f} MHz, not {wanted:+.1f}")
    return residual


def centred(run, stop, problems):
    tracking, locked, ratio, trim, quad = run.settled(stop)
    if not tracking:
        problems.append("not in TRACK at the end")
    if not locked:
        problems.append("lock not held at the end")
    if not abs(ratio) <= CENTRING_LIMIT:
        problems.append(f"dw/wL {ratio:+.3f}")
    if trim in (-64, 63):
        problems.append(f"trim on end code {trim}")
    return ratio, trim, quad


def check_lock(run, problems):
    residual = residual_reached(run, problems)
    ratio, trim, quad = centred(run, float(run.time[-1]), problems)
    if run.level("lol")[-1] or run.level("fail")[-1]:
        problems.append("lol or fail set")
    return {"residual_mhz": residual, "dw_wl": ratio, "trim": trim, "quad": quad,
            "band": int(run.band[-1]), "code": int(run.code[-1])}


def check_relock(run, problems):
    values = run.values
    step = values["step_us"] * 1e-6
    clear = values["clear_us"] * 1e-6
    residual = residual_reached(run, problems)
    before = centred(run, step - 0.2e-6, problems)
    lol = run.first(run.level("lol"), step)
    if lol is None or lol - step > LOL_WITHIN:
        problems.append("no loss of lock within 2 us of the step" if lol is None
                        else f"loss of lock {1e6 * (lol - step):.2f} us after the step")
    searched = run.first(run.state == STATES["band"], step)
    if searched is None:
        problems.append("BAND not searched again")
    ratio, trim, quad = centred(run, clear - 0.2e-6, problems)
    if not run.level("lol")[run.time < clear][-1]:
        problems.append("lol not held until cleared")
    if run.level("lol")[-1]:
        problems.append("lol not cleared")
    return {"residual_mhz": residual, "dw_wl_first": before[0], "lol_us": None if lol is None else 1e6 * (lol - step),
            "dw_wl": ratio, "trim": trim}


def check_dac_end(run, problems):
    values = run.values
    ramp = values["ramp_start_us"] * 1e-6
    centred(run, ramp, problems)
    lol = run.first(run.level("lol"), ramp)
    if lol is None:
        problems.append("no loss of lock")
        return {}
    # the code sat at its end for the hold, with no quad flip, before lol rose
    hold = END_HOLD_CYCLES * CLOCK
    span = (run.time >= lol - hold + 2 * SAMPLE) & (run.time < lol - SAMPLE)
    if not np.all((run.code[span] == 255) | (run.code[span] == 0)):
        problems.append("code not at an end for the hold before lol")
    quad = run.level("quad")[(run.time >= ramp) & (run.time < lol - SAMPLE)]
    if np.any(quad != quad[0]):
        problems.append("quad flipped before lol, so the cause was a slip")
    searched = run.first(run.state == STATES["band"], lol - SAMPLE)
    if searched is None or searched - lol > 2 * SAMPLE:
        problems.append("BAND not entered with lol")
    return {"code_at_lol": int(run.code[run.time < lol][-1]), "lol_us": 1e6 * lol}


def check_fail(run, problems, state_name):
    failed = run.first(run.state == STATES["fail"])
    if failed is None:
        problems.append("FAIL never reported")
        return {}
    order = run.states_before("fail")
    if order[-1] != STATES[state_name]:
        problems.append(f"FAIL from state {order[-1]}, not {state_name.upper()}")
    if not run.level("fail")[-1]:
        problems.append("fail status bit low")
    held = run.time >= failed + SAMPLE
    if len(set(run.code[held])) > 1 or len(set(run.band[held])) > 1:
        problems.append("outputs not held in FAIL")
    return {"fail_us": 1e6 * failed, "band": int(run.band[-1]), "code": int(run.code[-1])}


# Cases
def stimulus_for(model, values, library, reference_runs):
    stop = values["stop_us"] * 1e-6
    frequency = [(0.0, 0.0)]
    phase = [(0.0, 0.0)]
    clears = []
    if values["expect"] == "relock":
        step = values["step_us"] * 1e-6
        frequency = [(0.0, 0.0), (step, 0.0), (step + 1e-9, values["step_mhz"] * 1e6)]
        clears = [values["clear_us"] * 1e-6]
    if values["expect"] == "dac_end":
        start = values["ramp_start_us"] * 1e-6
        frequency = [(0.0, 0.0), (start, 0.0), (start + values["ramp_us"] * 1e-6, values["ramp_mhz"] * 1e6)]
    if values["expect"] == "other_point":
        reference = reference_runs.get(values["reference_case"])
        if reference is None:
            raise BenchError(f"reference case {values['reference_case']} did not run")
        middle = reference.midpoint_time()
        if middle is None:
            raise BenchError("no midpoint found in the reference case")
        when = middle + values["phase_delay_us"] * 1e-6
        phase = [(0.0, 0.0), (when, 0.0), (when + 1e-9, values["phase_step_rad"])]
    return model.Stimulus(stop=stop, logic=model.Sequence(library=library, lol_clear=clears), max_step=MAX_STEP,
                          sample=SAMPLE, temperature=[(0.0, values["temperature_c"])], reference_phase=phase,
                          frequency_offset=frequency)


def run_case(model, fit, values, builds, libraries, folder, reference_runs):
    saves = list(dict.fromkeys(model.SAVES + model.SEQUENCE_SAVES + ["v(decide_quad)", "v(inj_en)", "v(tspc_en)"]))
    library = libraries[values["start"]]
    result = model.run(parameters(model, fit, values, builds), stimulus_for(model, values, library, reference_runs),
                       folder, values["name"], saves)
    run = Run(result, values)
    problems = []
    expect = values["expect"]
    if expect == "lock":
        figures = check_lock(run, problems)
    elif expect == "relock":
        figures = check_relock(run, problems)
    elif expect == "other_point":
        figures = check_lock(run, problems)
        reference = reference_runs[values["reference_case"]]
        if figures["quad"] == reference.settled(float(reference.time[-1]))[4]:
            problems.append("locked at the same point as the reference case")
    elif expect == "dac_end":
        figures = check_dac_end(run, problems)
    elif expect == "fail_centre":
        figures = check_fail(run, problems, "centre")
    elif expect == "fail_band":
        figures = check_fail(run, problems, "band")
    else:
        raise BenchError(f"unknown expectation {expect}")
    return run, figures, problems


def describe(figures):
    parts = []
    for name, value in figures.items():
        if value is None:
            parts.append(f"{name} none")
        elif isinstance(value, float):
            parts.append(f"{name} {value:.3f}")
        else:
            parts.append(f"{name} {value}")
    return ", ".join(parts)


def main():
    began = cpu_seconds()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench"))
    folder.mkdir(parents=True, exist_ok=True)
    errors = 0

    # reset test
    try:
        unknown = reset_test(folder)
        print(f"unknown_outputs = {unknown}", flush=True)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"reset test did not run: {error}", flush=True)
        errors += 1

    # cases on the model
    try:
        data = tomllib.loads(CASES.read_text())
        base = data["model"]
        builds = data["build"]
        cases = [settings(base, case) for case in data["case"]]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"logic: cannot read {CASES} ({error!r})")

    failures = 0
    reason = None
    try:
        from loiva import fit, model
        libraries = {name: build_library(folder, name, overrides) for name, overrides in builds.items()}
    except (ImportError, BenchError, OSError) as error:
        reason = f"the model cannot run ({error})"
        errors += 1
    reference_runs = {}
    for values in cases:
        name = values["name"]
        if reason is not None:
            failures += 1
            print(f"case {name}: FAIL, {reason}", flush=True)
            continue
        try:
            run, figures, problems = run_case(model, fit, values, builds, libraries, folder, reference_runs)
        except (BenchError, RuntimeError, ValueError, KeyError, OSError) as error:
            failures += 1
            errors += isinstance(error, RuntimeError)
            print(f"case {name}: FAIL, did not run ({error})", flush=True)
            continue
        reference_runs[name] = run
        verdict = "pass" if not problems else "FAIL, " + "; ".join(problems)
        failures += bool(problems)
        print(f"case {name}: {verdict} ({describe(figures)}; {run.cpu:.0f} s)", flush=True)

    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")
    print(f"cpu_s = {cpu_seconds() - began:.0f}")
    if errors:
        sys.exit("logic: a simulation failed")


if __name__ == "__main__":
    main()
