#!/usr/bin/env python3
# C bring-up routine on the model

import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

CASES = ROOT / "tests" / "cases" / "bringup_cases.toml"
# built by make cosim from rtl/loiva_cosim_bringup.sv, loiva_control and firmware/ (the Makefile's BRINGUP rule)
LIBRARY = ROOT / "build" / "cosim" / "loiva_cosim_bringup.so"
CLOCK_DIVIDE = 4
MAX_STEP = 4e-9
SAMPLE = 0.1e-6
CODE_SPAN = 2e-6
DECK_CODE_TOLERANCE = 0.5
MODEL_CODE_TOLERANCE = 1.0
ERROR_TOLERANCE = 1
FRACTION = 2048
STATES = {name: index for index, name in enumerate(("idle", "bias", "trim", "band", "inject", "centre", "track",
                                                     "fail"))}
LINE = re.compile(r"^bringup: cycle=(\d+) event=(\w+)((?: \w+=\S+)*)\s*$")
PAIR = re.compile(r" (\w+)=(\S+)")


class BenchError(Exception):
    """A check that could not run."""


class ReportError(BenchError):
    """A bring-up report that cannot be read."""


def cpu_seconds():
    own = os.times()
    return own.user + own.system + own.children_user + own.children_system


# Report
def parse_report(text):
    """The routine's events in order, each a dict with cycle and event; the report must end with done."""
    events = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("bringup:"):
            continue
        found = LINE.match(line)
        if not found:
            raise ReportError(f"line {number} of the report is garbled: {line!r}")
        event = {"cycle": int(found[1]), "event": found[2]}
        for key, value in PAIR.findall(found[3]):
            if key in event:
                raise ReportError(f"line {number} gives {key} twice")
            event[key] = int(value) if re.fullmatch(r"\d+", value) else value
        events.append(event)
    if not events:
        raise ReportError("no bring-up report")
    done = [event for event in events if event["event"] == "done"]
    if len(done) != 1 or events[-1] is not done[0]:
        raise ReportError("the report does not end with exactly one done line")
    if "result" not in done[0]:
        raise ReportError("the done line gives no result")
    return events


def one_event(events, name):
    found = [event for event in events if event["event"] == name]
    return found[0] if len(found) == 1 else None


def number(event, key):
    value = event.get(key)
    if not isinstance(value, int):
        raise ReportError(f"{event['event']} line gives no number for {key}")
    return value


# Model
def centre(parameters, temperature):
    """The band and code at which the model's free-running detuning is zero: of the bands that reach the
    target, the one whose code lies nearest mid-span, as band search keeps it."""
    codes = np.arange(256)
    best = None
    for band in range(16):
        detune = np.array([parameters.detune(band, code, temperature) for code in codes])
        if not (detune[0] <= 0.0 <= detune[-1]):
            continue
        above = int(np.flatnonzero(detune >= 0.0)[0])
        below = max(above - 1, 0)
        code = float(above) if above == below else below + -detune[below] / (detune[above] - detune[below])
        if best is None or abs(code - 127.5) < abs(best[1] - 127.5):
            best = (band, code)
    return best


def least_error(parameters, temperature, window):
    """Counts over the window between the target and the nearest frequency any band and code reach."""
    target = 24 * parameters.reference
    closest = min(abs(parameters.detune(band, code, temperature)) for band in range(16) for code in range(256))
    return window * closest / target


class Deck:
    """The model deck's codes and state over time, and the time of a cycle of the routine's master."""

    def __init__(self, time, band, code, trim, state, clock, release):
        self.time = np.asarray(time, dtype=float)
        self.band = np.rint(band).astype(int)
        self.code = np.asarray(code, dtype=float)
        self.trim = np.rint(trim).astype(int)
        self.state = np.rint(state).astype(int)
        self.clock = clock
        self.release = release

    def at_cycle(self, cycle):
        return self.release + (cycle + 1) * self.clock

    def index(self, time):
        if not self.time[0] <= time <= self.time[-1]:
            raise BenchError(f"{time * 1e6:.2f} us lies outside the run")
        return int(np.searchsorted(self.time, time))

    def mean_code(self, time, span):
        window = (self.time >= time - span) & (self.time <= time + span)
        if np.count_nonzero(window) < 4:
            raise BenchError(f"too few samples around {time * 1e6:.2f} us")
        return float(np.mean(self.code[window]))


# Expectations
def check_lock(events, deck, model_band, model_code):
    """Lock reached, and the band, tracking code and trim read back equal to the deck's and the model's."""
    problems = []
    lock = one_event(events, "lock")
    if lock is None or events[-1].get("result") != "lock":
        failed = one_event(events, "fail")
        cause = "" if failed is None else f" (fail, cause {failed.get('cause')})"
        return {}, [f"no lock reported{cause}, result {events[-1].get('result')}"]
    band = number(lock, "band")
    code = number(lock, "integer") + number(lock, "fraction") / FRACTION
    trim = number(lock, "trim")
    trim = trim - 128 if trim >= 64 else trim
    time = deck.at_cycle(lock["cycle"])
    index = deck.index(time)
    deck_code = deck.mean_code(time, CODE_SPAN)
    if deck.state[index] != STATES["track"]:
        problems.append(f"deck in state {deck.state[index]}, not TRACK, at the lock report")
    if band != deck.band[index]:
        problems.append(f"band read {band}, deck {deck.band[index]}")
    if band != model_band:
        problems.append(f"band read {band}, model {model_band}")
    if not abs(code - deck_code) <= DECK_CODE_TOLERANCE:
        problems.append(f"code read {code:.2f}, deck {deck_code:.2f}")
    if not abs(code - model_code) <= MODEL_CODE_TOLERANCE:
        problems.append(f"code read {code:.2f}, model {model_code:.2f}")
    if trim != deck.trim[index]:
        problems.append(f"trim read {trim}, deck {deck.trim[index]}")
    figures = {"polls": number(lock, "polls"), "lock_us": time * 1e6, "band": band, "model_band": model_band,
               "code": code, "deck_code": deck_code, "model_code": model_code, "trim": trim}
    return figures, problems


def check_fail(events, deck, model_error):
    """Failure reported with band search as its cause, the deck in FAIL from BAND, and the least error as the
    model gives it."""
    problems = []
    failed = one_event(events, "fail")
    if failed is None or events[-1].get("result") != "fail":
        return {}, [f"no failure reported, result {events[-1].get('result')}"]
    if one_event(events, "lock") is not None:
        problems.append("lock reported as well")
    if failed.get("cause") != "band":
        problems.append(f"cause {failed.get('cause')}, not band")
    error = number(failed, "error")
    if not abs(error - model_error) <= ERROR_TOLERANCE:
        problems.append(f"least error {error} counts, model {model_error:.1f}")
    time = deck.at_cycle(failed["cycle"])
    index = deck.index(time)
    if deck.state[index] != STATES["fail"]:
        problems.append(f"deck in state {deck.state[index]}, not FAIL, at the report")
    entered = np.flatnonzero(deck.state == STATES["fail"])
    if len(entered) == 0 or entered[0] == 0 or deck.state[entered[0] - 1] != STATES["band"]:
        problems.append("deck did not enter FAIL from BAND")
    figures = {"polls": number(failed, "polls"), "fail_us": time * 1e6, "cause": failed.get("cause"),
               "error": error, "model_error": model_error, "count": number(failed, "count"),
               "window": number(failed, "window")}
    return figures, problems


# Library
def bringup_library():
    """The bring-up wrapper and the routine as one d_cosim library, as make cosim built it."""
    if not LIBRARY.is_file():
        raise BenchError(f"{LIBRARY} is missing; run make cosim")
    return LIBRARY


def run_case(model, fit, logic_bench, values, library, folder):
    parameters = logic_bench.parameters(model, fit, values, {})
    temperature = values["temperature_c"]
    after = values.get("after_lock_us")
    stimulus = model.Stimulus(stop=values["stop_us"] * 1e-6, logic=model.Sequence(library=library), max_step=MAX_STEP,
                              sample=SAMPLE, temperature=[(0.0, temperature)],
                              stop_after_lock=None if after is None else after * 1e-6)
    result = model.run(parameters, stimulus, folder, values["name"])
    log = (folder / f"{values['name']}.log").read_text()
    events = parse_report(log)
    for event in events:
        print(f"  {values['name']}: cycle {event['cycle']} {event['event']} "
              + " ".join(f"{key} {value}" for key, value in event.items() if key not in ("cycle", "event")),
              flush=True)
    waves = result.waves
    deck = Deck(waves["time"], waves["v(band)"], waves["v(code)"], waves["v(trim)"], waves["v(state)"],
                CLOCK_DIVIDE / parameters.reference, stimulus.reset_release)
    if values["expect"] == "lock":
        model_centre = centre(parameters, temperature)
        if model_centre is None:
            raise BenchError("no band of the model reaches the target")
        figures, problems = check_lock(events, deck, *model_centre)
    elif values["expect"] == "fail_band":
        start = one_event(events, "start")
        if start is None:
            raise ReportError("no start line")
        window = number(start, "window")
        figures, problems = check_fail(events, deck, least_error(parameters, temperature, window))
    else:
        raise BenchError(f"unknown expectation {values['expect']}")
    return figures, problems, result.seconds


def describe(figures):
    parts = []
    for name, value in figures.items():
        parts.append(f"{name} {value:.2f}" if isinstance(value, float) else f"{name} {value}")
    return ", ".join(parts)


def main():
    began = cpu_seconds()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run_bringup")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        data = tomllib.loads(CASES.read_text())
        cases = [dict(data["model"], **case) for case in data["case"]]
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"bringup: cannot read {CASES} ({error!r})")

    errors = 0
    reason = None
    try:
        import logic as logic_bench
        from loiva import fit, model
        library = bringup_library()
    except (ImportError, BenchError, OSError) as error:
        reason = f"the library cannot be loaded ({error})"
        errors += 1

    failures = 0
    for values in cases:
        name = values["name"]
        if reason is not None:
            failures += 1
            print(f"case {name}: FAIL, {reason}", flush=True)
            continue
        try:
            figures, problems, seconds = run_case(model, fit, logic_bench, values, library, folder)
        except (BenchError, RuntimeError, ValueError, KeyError, OSError) as error:
            failures += 1
            errors += 1
            print(f"case {name}: FAIL, did not run ({error})", flush=True)
            continue
        failures += len(problems)
        verdict = "pass" if not problems else "FAIL, " + "; ".join(problems)
        print(f"case {name}: {verdict} ({describe(figures)}; {seconds:.0f} s)", flush=True)

    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")
    print(f"cpu_s = {cpu_seconds() - began:.0f}")
    if errors:
        sys.exit("bringup: a case did not run")


if __name__ == "__main__":
    main()
