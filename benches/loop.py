#!/usr/bin/env python3
# Closed loop on transistors, started in lock

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from loiva import corner, readout, top  # noqa: E402
from loiva.start import Start, model_settle, recentre  # noqa: E402
from loiva.whole import DeckError, Decks  # noqa: E402

READ_CYCLES = 12
ENTRY_PULSES = 2
STEP_DEG = 30.0
# Two time constants leave e^-2 of the step, 4 degrees of 30, which the relock fit still resolves.
STEP_SPAN = 2.0
STEP_SAMPLES_LEAST = 4
STEP_SAMPLES_DEFAULT = 8
STEP_FLOOR = 0.5


class Environment(top.Runs):
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
            self.temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
        except (KeyError, ValueError) as error:
            sys.exit(f"loop: signoff environment incomplete ({error})")
        for path in (self.header, self.netlist):
            if not path.is_file():
                sys.exit(f"loop: missing {path}")
        self.cpu = {}
        self.points = {}


def corner_parameters(env):
    try:
        return corner.corner_parameters(env.cpu)
    except RuntimeError as error:
        sys.exit(f"loop: {error}")


def step_samples(tau):
    """Pulses read after the step: at least STEP_SPAN of the model's time constants from the first."""
    if tau is None:
        return STEP_SAMPLES_DEFAULT
    return max(STEP_SAMPLES_LEAST, int(np.ceil(STEP_SPAN * tau / readout.T_REF)) + 1)


def start_decks(decks, start):
    op = decks.operating_point(start)
    return op, decks.tank(start, op), decks.pulse_delay(start, op)


def main():
    parser = argparse.ArgumentParser(description="Closed loop on transistors, started in lock")
    parser.add_argument("mode", choices=("loop", "step"))
    parser.add_argument("--start", nargs=4, type=float, metavar=("BAND", "CODE", "TRIM", "PHASE"),
                        help="settled state to start from in place of the model's, for runs by hand")
    parser.add_argument("--model-case", type=Path, help="model parameter set in place of the corner's fit")
    parser.add_argument("--top", type=Path, default=top.TOP, help="top-level netlist, for runs by hand")
    parser.add_argument("--fit", action="store_true", help="fit the model at the corner even with --start")
    arguments = parser.parse_args()
    env = Environment()
    try:
        decks = Decks(env, arguments.top)
    except (DeckError, ValueError) as error:
        sys.exit(f"loop: the top level does not match its cells ({error})")

    # model fitted at the corner
    parameters = None
    if arguments.model_case:
        from loiva import model
        parameters = model.load_case(arguments.model_case)
    elif arguments.fit or not arguments.start:
        parameters = corner_parameters(env)

    # settled start: in-lock trim, tracking settled, the integrator half an LSB above the settled code
    start = None
    if arguments.start:
        band, code, trim, phase = arguments.start
        start = Start(int(band), int(code), int(trim), phase, "given", half=True)
    if parameters is not None:
        try:
            modelled = model_settle(parameters, env.folder, env.temperature, STEP_DEG, readout.PHASE_INTERVAL, env.cpu)
        except (RuntimeError, ValueError) as error:
            sys.exit(f"loop: model settle failed ({error})")
        print(f"model: settled band {modelled.band} code {modelled.code}, trim {modelled.trim}, phase "
              f"{modelled.phase_deg:.2f} deg, held {modelled.held * 1e3:.2f} mV at code + 1/2, step time constant "
              f"{'not read' if modelled.tau is None else f'{modelled.tau * 1e9:.3f} ns'}", flush=True)
        start = start or modelled
        start.held, start.tau, start.relock = modelled.held, modelled.tau, modelled.relock
    if start is None:
        sys.exit("loop: no settled state, since the model is not fitted at this corner yet")
    print(f"start: band {start.band}, code {start.label()}, trim {start.trim}, phase {start.phase_deg:.2f} deg, "
          f"from the {start.source} state", flush=True)

    # tank deck state, pulse delay, and the start moved by the whole deck's offset from the model's table
    try:
        op, tank, delay = start_decks(decks, start)
        offset = None
        if parameters is not None and not arguments.start:
            moved, offset, _ = recentre(decks, parameters, env.temperature, start, op, tank, delay)
            if moved.code != start.code:
                start = moved
                print(f"start: band {start.band}, code {start.label()} (recentred)", flush=True)
                op, tank, delay = start_decks(decks, start)
    except (DeckError, RuntimeError, ValueError) as error:
        sys.exit(f"loop: the start cannot be placed ({error})")
    print(f"tank deck: {tank['free'] / 1e6:.3f} MHz free-running, {tank['swing']:.3f} V swing, "
          f"{tank['drift'] / 1e6:.3f} MHz drift over its window; pulse delay {delay * 1e12:.1f} ps", flush=True)

    # the whole deck: 12 read cycles after a short entry, or the relock from a 30 degree step at its first pulse
    failures = []
    if arguments.mode == "loop":
        try:
            run = decks.whole(arguments.mode, start, op, tank, delay, ENTRY_PULSES + READ_CYCLES)
            figures, failures = readout.read_loop(run["result"], decks, env.vdd, ENTRY_PULSES, READ_CYCLES,
                                                  start.held)
        except DeckError as error:
            sys.exit(f"loop: {error}")
        except ValueError as error:
            sys.exit(f"loop: the run's figures cannot be read ({error})")
    else:
        # The run has no settled pulses before the step, two time constants leave 4 degrees of 30 in its last
        # pulses, and the model's settled phase lies a few degrees from the transistors', so the relock's time
        # constant comes from the changes between successive pulses, which need no settled phase.
        samples = step_samples(start.tau)
        try:
            run = decks.whole(arguments.mode, start, op, tank, delay, samples, step_deg=STEP_DEG)
            step = readout.read_step(run["result"], decks, env.vdd, samples, STEP_FLOOR)
        except DeckError as error:
            sys.exit(f"loop: {error}")
        except ValueError as error:
            sys.exit(f"loop: the step response cannot be read ({error})")
        figures = dict(transistor_tau_ns=step["tau"] * 1e9, transistor_first_deg=step["first"],
                       settled_phase_deg=step["settled"], samples=step["count"], fitted_changes=step["changes"])

        # the model's relock over the same pulses, read the same way
        if start.relock is None or start.tau is None:
            failures.append("the model's side of the step is not available")
        else:
            times, phases = start.relock
            if len(times) < samples:
                sys.exit(f"loop: the model's step run holds {len(times)} samples, {samples} needed")
            try:
                modelled = readout.relock(times[:samples], phases[:samples], STEP_FLOOR)
            except ValueError as error:
                sys.exit(f"loop: the model's relock cannot be read ({error})")
            figures["model_tau_ns"] = modelled["tau"] * 1e9
            figures["model_predicted_tau_ns"] = start.tau * 1e9
            figures["model_settled_phase_deg"] = start.phase_deg
            figures["error_pct"] = 100 * abs(modelled["tau"] - step["tau"]) / step["tau"]

    # figures
    if offset is not None:
        figures["table_offset_mhz"] = offset / 1e6
    figures["start_code"] = start.code
    figures["start_trim"] = start.trim
    figures["tank_free_mhz"] = tank["free"] / 1e6
    figures["tank_drift_mhz"] = tank["drift"] / 1e6
    figures["start_residual_mv"] = tank["residual"] * 1e3
    figures["pulse_delay_ps"] = delay * 1e12
    figures["cpu_s"] = env.cpu[arguments.mode]
    figures["points"] = env.points[arguments.mode]
    figures["setup_cpu_s"] = sum(seconds for label, seconds in env.cpu.items()
                                 if label != arguments.mode and not label.startswith("model"))
    figures["setup_points"] = sum(points for label, points in env.points.items() if label != arguments.mode)
    figures["model_cpu_s"] = sum(seconds for label, seconds in env.cpu.items() if label.startswith("model"))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if failures:
        for failure in failures:
            print(f"loop: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
