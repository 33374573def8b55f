#!/usr/bin/env python3
# Locked whole-top bench

import dataclasses
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model as model_bench  # noqa: E402
import osc  # noqa: E402
from loiva import lock, measure, model, top  # noqa: E402
from loiva.readout import T_CARRIER  # noqa: E402
from loiva.start import PROBE_READ, PROBE_SKIP, Start, start_phase_deg, transistor_held  # noqa: E402
from loiva.whole import DeckError, Decks  # noqa: E402

# Locked whole-top runs: pulses, the last pulses read, and the largest spread of their held voltages. With
# tracking off the held voltage still creeps after 40 pulses at tt, by about 0.25 mV a pulse at -40 C and
# 0.1 mV at 27 C, and it steps once every comparator clock, so the read spans two of them.
LOCKED_PULSES = 44
LOCKED_READ = 8
LOCKED_SPREAD = 1.5e-3
LOCKED_THREADS = 3


class TopEnvironment(top.Runs):
    """A run folder of its own for the whole top level's decks at one temperature, and their CPU seconds."""

    def __init__(self, env, name):
        self.header, self.netlist, self.vdd = env.header, env.netlist, env.vdd
        self.folder = env.folder / name
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu = {}
        self.points = {}


def locked_reference(free, middle):
    """Reference frequency (Hz) that sets the free-running detuning free - 24 x fref at middle (Hz)."""
    if not (np.isfinite(free) and free > 0 and np.isfinite(middle)):
        raise ValueError(f"no free-running frequency ({free}) or middle of the range ({middle})")
    return (free - middle) / model.HARMONIC


def settled_held(time, plus, minus, edges, count=LOCKED_READ, spread=LOCKED_SPREAD):
    """The held voltage plus - minus at each of the last count pulses, read as the lock bench reads it, their
    mean, their spread, and whether the spread stays within spread (V)."""
    if len(edges) < count or count < 2:
        raise ValueError(f"{len(edges)} pulses, {max(count, 2)} needed for a settled held voltage")
    held = lock.read_held(time, plus, minus, np.asarray(edges)[-count:])
    return model_bench.settled_tail(held, count, spread)


def model_held(parameters, middle, temperature):
    """The model's centre held voltage in lock at the lock point middle (rad), as hold_p - hold_n of the centre
    sampler. With the samplers of the band-search placement, placed on the corner's middle, this is what the
    locked tank deck held at each temperature's own middle of the range."""
    samplers = parameters.samplers
    held = samplers.at("amplitude", temperature) * np.sin(middle + samplers.at("centre_phase", temperature))
    return transistor_held(parameters, held, temperature)


def largest_difference(locked, modelled):
    """The largest |locked - modelled| over the temperatures, each a dict by temperature."""
    if not locked or set(locked) != set(modelled):
        raise ValueError(f"locked runs at {sorted(locked)} C and model figures at {sorted(modelled)} C do not pair")
    differences = [abs(locked[temp] - modelled[temp]) for temp in locked]
    if not np.all(np.isfinite(differences)):
        raise ValueError("a held voltage that is not finite")
    return float(max(differences))


def locked_setup(env, temp, band, code):
    """The whole top level's operating point, tank deck state, pulse delay and free-running frequency (probe:
    injector off, front ends toggling) at a temperature, band and code, gate low and trim 0. None of them needs
    the per-pulse map, so they run while the map's cases do."""
    name = f"locked_t{osc.label_of(temp)}"
    top_env = TopEnvironment(env, name)
    start = Start(band, code, 0, 0.0, "placement")
    try:
        decks = Decks(top_env, top.TOP, temperature=temp)
        if decks.hold is None:
            raise DeckError("the centre sampler has no hold nodes to read")
        print(f"{name}: operating point, tank deck and pulse delay at band {band} code {code}", flush=True)
        op = decks.operating_point(start)
        tank_state = decks.tank(start, op)
        delay = decks.pulse_delay(start, op)
        probe = decks.probe(start, op, tank_state, delay, PROBE_SKIP + PROBE_READ)
        vdiff = decks.differential(probe["result"])
        free = measure.frequency(probe["result"]["time"], vdiff, probe["edges"][PROBE_SKIP],
                                 probe["edges"][PROBE_SKIP + PROBE_READ])
    except (DeckError, RuntimeError, ValueError) as error:
        sys.exit(f"locked: {name}: {error}")
    return dict(name=name, temp=temp, env=top_env, decks=decks, op=op, tank=tank_state, delay=delay, free=free)


def locked_run(setup, case, vdd, pulses=LOCKED_PULSES):
    """The whole top level on transistors from setup (locked_setup), locked at the middle of the lock range of
    case's map, at case's band and code, tracking off.

    The reference is set so that the whole deck's detuning from 24 x fref is the map's middle of the range, and
    the run starts at the map's lock point there. The centre sampler's held voltage, hold_p - hold_n, is read at
    the last pulses.
    """
    name, temp, top_env, decks, free = setup["name"], setup["temp"], setup["env"], setup["decks"], setup["free"]
    pulse_map = case["map"]
    up, down = pulse_map.range_up() / (2 * np.pi), pulse_map.range_down() / (2 * np.pi)
    middle = (up - down) / 2
    theta = pulse_map.lock_point(2 * np.pi * middle)
    start = Start(case["band"], case["code"], 0, start_phase_deg(np.nan if theta is None else theta), "map")
    try:
        reference = locked_reference(free, middle)
        print(f"{name}: whole deck free-running at {free / 1e6:.3f} MHz, front ends toggling, injector off; lock range "
              f"+{up / 1e6:.2f} / -{down / 1e6:.2f} MHz, reference {reference / 1e6:.4f} MHz for {middle / 1e6:+.3f} MHz "
              f"of detuning, start at {start.phase_deg:.2f} deg", flush=True)
        whole_run = decks.whole("locked", start, setup["op"], setup["tank"], setup["delay"], pulses,
                                period=1 / reference, tracking=False)
    except (DeckError, RuntimeError, ValueError) as error:
        sys.exit(f"locked: {name}: {error}")
    result = whole_run["result"]
    time = result["time"]
    vdiff = decks.differential(result)
    try:
        edges = lock.pulse_edges(time, result[f"v({decks.pulse})"], vdd / 2, start=whole_run["edges"][0])
        if len(edges) != pulses + 1:
            raise ValueError(f"{len(edges)} pulses in the run, {pulses + 1} expected")
        centres = edges.mean(axis=1)
        count = measure.cycle_count(time, vdiff, [centres[-LOCKED_READ] + T_CARRIER / 4, centres[-1] + T_CARRIER / 4])
        code = sum(int(result[f"v(dac{bit})"][-1] > vdd / 2) << bit for bit in range(8))
        held = settled_held(time, result[f"v({decks.hold[0]})"], result[f"v({decks.hold[1]})"], edges)
    except (KeyError, ValueError) as error:
        sys.exit(f"locked: {name}: the run cannot be read ({error})")
    every = lock.read_held(time, result[f"v({decks.hold[0]})"], result[f"v({decks.hold[1]})"], edges)
    print(f"{name}: centre held " + ", ".join(f"{value * 1e3:+.2f}" for value in every)
          + f" mV as hold_p - hold_n at every pulse, {count:g} cycles over the last {LOCKED_READ - 1} periods, "
          f"DAC code {code} at the end", flush=True)
    failures = []
    if count != (LOCKED_READ - 1) * model.HARMONIC:
        failures.append(f"{count:g} oscillator cycles in {LOCKED_READ - 1} reference periods, so the run is not locked")
    if code != start.code:
        failures.append(f"the DAC code moved from {start.code} to {code}")
    if not held["settled"]:
        failures.append(f"the held voltage spreads {held['spread'] * 1e3:.2f} mV over the last {LOCKED_READ} pulses, "
                        f"more than {LOCKED_SPREAD * 1e3:g} mV, so it has not settled")
    return dict(temp=temp, up=up, down=down, middle=middle, free=free, reference=reference, held=held,
                failures=failures, cpu=sum(top_env.cpu.values()), points=sum(top_env.points.values()))


def main():
    model_bench.whole_lines()
    env = model_bench.Environment(bench="locked")

    # the model bench's fit and band-search placement
    print("locked: the model's fit as the model bench makes it, without the ends' worst placements, which only the "
          "drift ramps use", flush=True)
    # The whole-top setup at the band-search placement runs beside the map's cases there, and each whole-top run
    # starts as soon as its temperature's map is fitted, beside the locked tank decks, one thread a temperature.
    search = {}
    setups = {}
    runs = {}
    pool = ThreadPoolExecutor(max_workers=2 * LOCKED_THREADS)

    def placed(band, code):
        search["placed"] = (band, code)
        for temp in sorted({env.temp, *model_bench.TEMPERATURE_ENDS}):
            setups[temp] = pool.submit(locked_setup, model_bench.Share(env), temp, band, code)

    def mapped(key, case):
        temp, band, code = key
        if search.get("placed") != (band, code) or temp not in setups or temp in runs:
            return
        print(f"locked: whole-top run at band {band} code {code} at {temp:g} C", flush=True)
        runs[temp] = pool.submit(lambda: locked_run(setups[temp].result(), case, env.vdd))

    with pool:
        parameters = model_bench.measured(env, found=search, ends=False, on_placement=placed, on_map=mapped)
        fit_cpu = env.cpu
        temps = sorted(search["cases"])
        if sorted(setups) != temps or sorted(runs) != temps:
            sys.exit(f"locked: whole-top setups at {sorted(setups)} C, runs at {sorted(runs)} C and map cases at "
                     f"{temps} C do not pair")
        placed_parameters = dataclasses.replace(parameters, samplers=search["samplers"])
        modelled = {temp: model_held(placed_parameters, search["middle"], temp) for temp in temps}
        done = {temp: future.result() for temp, future in runs.items()}
    locked_cpu = sum(found["cpu"] for found in done.values())
    env.cpu += locked_cpu

    # each run against the model
    failures = []
    for temp in temps:
        locked = done[temp]
        suffix = f"_t{osc.label_of(temp)}"
        print(f"locked_range_up_mhz{suffix} = {locked['up'] / 1e6:.3f}")
        print(f"locked_range_down_mhz{suffix} = {locked['down'] / 1e6:.3f}")
        print(f"locked_middle_mhz{suffix} = {locked['middle'] / 1e6:.3f}")
        print(f"locked_free_mhz{suffix} = {locked['free'] / 1e6:.3f}")
        print(f"locked_reference_mhz{suffix} = {locked['reference'] / 1e6:.5f}")
        print(f"model_held_mv{suffix} = {modelled[temp] * 1e3:.2f}")
        print(f"locked_spread_mv{suffix} = {locked['held']['spread'] * 1e3:.2f}")
        for failure in locked["failures"]:
            failures.append(f"at {temp:g} C {failure}")
        if not locked["failures"]:
            print(f"locked_held_mv{suffix} = {locked['held']['mean'] * 1e3:.2f}")
            print(f"held_difference_mv{suffix} = {(locked['held']['mean'] - modelled[temp]) * 1e3:+.2f}")
    if failures:
        for failure in failures:
            print(f"locked: locked run {failure}", flush=True)
        print("locked: no held_locked figure, since a locked run failed", flush=True)
    else:
        held = largest_difference({temp: done[temp]["held"]["mean"] for temp in temps}, modelled)
        print(f"held_locked_mv = {held * 1e3:.2f}")
    print(f"fit_cpu_s = {fit_cpu:.1f}")
    print(f"locked_cpu_s = {locked_cpu:.1f}")
    print(f"locked_points = {sum(found['points'] for found in done.values())}")
    print(f"locked_bench_cpu_s = {env.cpu:.1f}")


if __name__ == "__main__":
    main()
