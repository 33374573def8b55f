#!/usr/bin/env python3
# Closed-loop run on transistors

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from loiva import measure, waves  # noqa: E402
from loiva.logic import cosim_lines  # noqa: E402

F_REF = 250e6
HARMONIC = 24
F_TARGET = HARMONIC * F_REF
MAX_STEP = 1 / (F_TARGET * 200)
SETTLE = 50e-9
READ_CYCLES = 10
PRESET_OFFSET = 2
START_PHASE = 60.0
SEARCH_STOP = 3.5e-9
SEARCH_FROM = 2.0e-9
PROBE_REF = 3.5e-9
TRACK_DELAY = 20e-9
BAND_GUESS = 7
FRACTION_BITS = 11
KICK = 5e-3
LEAST_SWING = 0.2
SEARCH_STEPS = 4
CODE_TOLERANCE = 0.3e6
ENABLES = dict(bias_en=1, osc_en=1, inj_en=1, samp_en=1, tspc_en=0)
OBSERVED_BITS = 8


class Environment:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
            self.settled = {}
        except (KeyError, ValueError) as error:
            sys.exit(f"loop: signoff environment incomplete ({error})")
        for path in (self.header, self.netlist):
            if not path.is_file():
                sys.exit(f"loop: missing {path}")

    def operating_point(self, band, code):
        """Node voltages inside the top level with the logic's outputs at their presets."""
        key = (band, code)
        if key not in self.settled:
            label = f"op_b{band}_c{code}"
            path = self.folder / f"{label}.sp"
            path.write_text(deck(self, label, band, code, 0, 1.0, 1.0, [], logic=False))
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True)
            (self.folder / f"{label}.log").write_text(done.stdout + done.stderr)
            found = dict(re.findall(r"^(xtop\.[\w.]+) = (\S+)$", done.stdout, re.M))
            if done.returncode != 0 or "xtop.outp" not in found or "xtop.vtune" not in found:
                sys.exit(f"loop: no operating point in {label}.log")
            self.settled[key] = {node: float(volts) for node, volts in found.items()}
        return self.settled[key]


def logic_levels(band, code):
    """The logic's outputs as DC sources at their preset levels."""
    levels = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    levels |= {f"dac{bit}": (code >> bit) & 1 for bit in range(8)}
    levels |= {f"trim{bit}": 0 for bit in range(7)}
    levels |= ENABLES
    return [f"vlogic_{name} {name} 0 {{{'vdd' if level else 0}}}" for name, level in levels.items()]


def deck(env, label, band, code, stop, ref_start, track_start, saves, logic=True):
    """One run of the whole top level, with the logic in d_cosim or, for the operating point, at its presets."""
    lines = [
        f"* Loiva loop {label}",
        f'.include "{env.header}"',
        f'.include "{env.netlist}"',
        f'.include "{ROOT}/circuits/loiva_top.sp"',
        "",
        "* supply and 20 uA reference current",
        "vdd vdd 0 {vdd}",
        "iref vdd iref 20u",
        "",
        "* reference through 50 ohm and the SoC driver, on a supply of its own",
        f"vref ref_source 0 pulse(0 {{vdd}} {ref_start:.6e} 30p 30p {1 / F_REF / 2 - 30e-12:.6e} {1 / F_REF:.6e})",
        "rref ref_source ref_in 50",
        "vdd_soc vdd_soc 0 {vdd}",
        "xref_driver ref ref_in vdd_soc 0 sg13g2_buf_2",
        "",
        "* reset release",
        "vrstn rstn_source 0 pwl(0 0 1n 0 1.03n {vdd})",
        "rrstn rstn_source rstn 50",
        "",
        "* tracking enable, a logic input",
        f"vtrack track_en 0 pwl(0 0 {track_start:.6e} 0 {track_start + 30e-12:.6e} {{vdd}})",
        "",
        "* top level, outputs loaded by the next stage",
        "xtop ref iref rstn band0 band1 band2 band3 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 "
        "trim0 trim1 trim2 trim3 trim4 trim5 trim6 bias_en osc_en inj_en samp_en tspc_en "
        "ckp ckn samp quad clk62 div62 vdd 0 loiva_top",
        "cckp ckp 0 100f",
        "cckn ckn 0 100f",
        "",
        *(cosim_lines(band=band, dac=code, trim=0, enables=ENABLES) if logic else logic_levels(band, code)),
        "",
    ]
    if not logic:
        lines += [".control", "set num_threads=1", "op", "print all", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    # d_cosim drives every output low until its first time step, so the run starts from the operating point
    # found with the logic at its presets, and the slow bias and DAC nodes need no settling time
    lines.append("* settled start, with a small kick on the tank")
    # Nodes inside the coil and inside kit devices (a MIM's series node, a resistor's thermal node) are left to the
    # operating point, since holding them against the kicked tank would drive amperes through milliohms.
    for node, volts in env.operating_point(band, code).items():
        if node.startswith("xtop.xcoil.") or node.rsplit(".", 1)[-1] in ("1", "dt"):
            continue
        volts += {"xtop.outp": KICK, "xtop.outn": -KICK}.get(node, 0.0)
        lines.append(f".ic v({node})={volts:.9g}")
    lines += [
        "",
        f".tran {MAX_STEP:.6e} {stop:.6e} 0 {MAX_STEP:.6e}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "rusage totiter traniter tranpoints trancuriters time",
        f"wrdata {label}.txt {' '.join(saves)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(env, label, text):
    """Run one deck in the bench's folder; any ngspice error stops the bench."""
    path = env.folder / f"{label}.sp"
    path.write_text(text)
    print(f"running {label}", flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=env.folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (env.folder / f"{label}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|can't find|could not find", line)]
    if done.returncode != 0 or bad:
        sys.exit(f"loop: ngspice failed in {label}: {bad[:3] or done.returncode}")
    result = waves.read_wrdata(env.folder / f"{label}.txt")
    seconds = re.search(r"Total analysis time \(seconds\) = (\S+)", log)
    points = re.search(r"Transient timepoints = (\S+)", log)
    if not seconds or not points:
        sys.exit(f"loop: no run statistics in {label}.log")
    return result, float(seconds[1]), int(points[1])


def differential(result):
    return result["v(xtop.outp)"] - result["v(xtop.outn)"]


class Search:
    """Free-running runs that find the band and DAC code nearest 24 x fref."""

    def __init__(self, env):
        self.env = env
        self.cpu = 0.0
        self.steps = 0
        self.runs = {}

    def frequency(self, band, code):
        key = (band, code)
        if key not in self.runs:
            label = f"free_b{band}_c{code}"
            text = deck(self.env, label, band, code, SEARCH_STOP, 1.0, 1.0, ["v(xtop.outp)", "v(xtop.outn)"])
            result, seconds, points = simulate(self.env, label, text)
            self.cpu += seconds
            self.steps += points
            swing = measure.amplitude(result["time"], differential(result), SEARCH_FROM, SEARCH_STOP)
            if swing < LEAST_SWING:
                sys.exit(f"loop: the oscillator is not running in band {band} at code {code} ({swing:.3f} V)")
            self.runs[key] = measure.frequency(result["time"], differential(result), SEARCH_FROM, SEARCH_STOP)
            print(f"band {band} code {code}: {self.runs[key] / 1e6:.2f} MHz", flush=True)
        return self.runs[key]

    def band(self):
        low, high = self.frequency(BAND_GUESS, 128), self.frequency(BAND_GUESS + 1, 128)
        step = low - high
        if step <= 0:
            sys.exit("loop: a higher band code did not lower the frequency")
        band = min(15, max(0, BAND_GUESS + round((low - F_TARGET) / step)))
        return band, step

    def code(self, band):
        """Bracketed search of the DAC code nearest the target; the tuning curve is S-shaped, so
        interpolation is kept inside the bracket and falls back to halving it."""
        known = {128: self.frequency(band, 128)}
        side = 192 if known[128] < F_TARGET else 64
        known[side] = self.frequency(band, side)
        low = max((code for code in known if known[code] < F_TARGET), default=None)
        high = min((code for code in known if known[code] >= F_TARGET), default=None)
        if low is None:
            low = 0
            known[0] = self.frequency(band, 0)
        if high is None:
            high = 255
            known[255] = self.frequency(band, 255)
        if not known[low] < F_TARGET <= known[high]:
            best = min(known, key=lambda code: abs(known[code] - F_TARGET))
            return best, known[best], abs(known[high] - known[low]) / max(1, abs(high - low))
        for _ in range(SEARCH_STEPS):
            if high - low <= 1 or min(abs(known[low] - F_TARGET), abs(known[high] - F_TARGET)) < CODE_TOLERANCE:
                break
            guess = round(low + (F_TARGET - known[low]) * (high - low) / (known[high] - known[low]))
            if not low < guess < high:
                guess = (low + high) // 2
            known[guess] = self.frequency(band, guess)
            if known[guess] < F_TARGET:
                low = guess
            else:
                high = guess
        best = low if abs(known[low] - F_TARGET) <= abs(known[high] - F_TARGET) else high
        return best, known[best], (known[high] - known[low]) / max(1, high - low)


def integrator_low_byte(result, time):
    """The integrator's low byte at one time; d_cosim passes only that much of it."""
    index = min(len(result["time"]) - 1, int(np.searchsorted(result["time"], time)))
    total = 0
    for bit in range(OBSERVED_BITS):
        total += int(result[f"v(integ{bit})"][index] > 0.5) << bit
    return total


def integrator_move(result, start, stop):
    """Movement in DAC codes; it steps one count a clock, so the low byte unwraps."""
    counts = integrator_low_byte(result, stop) - integrator_low_byte(result, start)
    counts = (counts + 128) % 256 - 128
    return counts / 2 ** FRACTION_BITS


def main():
    env = Environment()
    search = Search(env)
    band, band_step = search.band()
    centre, centre_frequency, lsb = search.code(band)

    # a band whose DAC end falls short of the target gives way to its neighbour
    if centre in (0, 255) and abs(centre_frequency - F_TARGET) > lsb:
        band += 1 if centre_frequency > F_TARGET else -1
        if not 0 <= band <= 15:
            sys.exit("loop: no band reaches 24 x fref")
        centre, centre_frequency, lsb = search.code(band)
    preset = min(255, centre + PRESET_OFFSET)
    print(f"centre band {band} code {centre} at {centre_frequency / 1e6:.2f} MHz, {lsb / 1e6:.3f} MHz a code", flush=True)

    # probe the phase of the free-running oscillator and the pulse delay
    label = "probe"
    text = deck(env, label, band, preset, PROBE_REF + 0.6e-9, PROBE_REF, 1.0,
                ["v(xtop.outp)", "v(xtop.outn)", "v(xtop.pulse)"])
    result, seconds, points = simulate(env, label, text)
    search.cpu += seconds
    search.steps += points
    free = measure.frequency(result["time"], differential(result), SEARCH_FROM, PROBE_REF)
    period = 1 / free
    centres = measure.pulse_centres(result["time"], result["v(xtop.pulse)"], env.vdd / 2, PROBE_REF, PROBE_REF + 0.6e-9)
    if len(centres) != 1:
        sys.exit(f"loop: expected one pulse in the probe run, found {len(centres)}")
    delay = centres[0] - PROBE_REF
    zeros = measure.crossings(result["time"], differential(result), 0.0)
    zeros = zeros[(zeros > SEARCH_FROM) & (zeros < PROBE_REF)]
    target = [zero + period * START_PHASE / 360 - delay for zero in zeros]
    target = [time for time in target if SEARCH_FROM < time < PROBE_REF]
    if not target:
        sys.exit("loop: no reference start found before the probe edge")
    ref_start = target[-1]

    # closed loop
    read_start = ref_start + SETTLE
    stop = read_start + READ_CYCLES / F_REF + 0.2e-9
    saves = ["v(xtop.outp)", "v(xtop.outn)", "v(xtop.pulse)", "i(vdd)", "v(samp)", "v(quad)"]
    saves += [f"v(integ{bit})" for bit in range(OBSERVED_BITS)]
    label = "loop"
    text = deck(env, label, band, preset, stop, ref_start, ref_start + TRACK_DELAY, saves)
    result, seconds, points = simulate(env, label, text)
    time = result["time"]
    vdiff = differential(result)
    read_stop = read_start + READ_CYCLES / F_REF

    all_centres = measure.pulse_centres(time, result["v(xtop.pulse)"], env.vdd / 2, ref_start, time[-1])
    start_phase = measure.phase_deg(time, vdiff, all_centres[:1], free)[0]
    centres = measure.pulse_centres(time, result["v(xtop.pulse)"], env.vdd / 2, read_start, read_stop)
    phase_pp = measure.phase_pp_deg(time, vdiff, centres, F_TARGET)
    spur = measure.spur_dbc(time, vdiff, read_start, F_REF, READ_CYCLES, HARMONIC)
    power = measure.power_mw(time, [result["i(vdd)"]], env.vdd, read_start, read_stop)
    locked = measure.frequency(time, vdiff, read_start, read_stop)
    moved = integrator_move(result, ref_start + TRACK_DELAY + 20e-9, stop)
    quad = int(result["v(quad)"][-1] > env.vdd / 2)

    print(f"band = {band}")
    print(f"centre_code = {centre}")
    print(f"preset_code = {preset}")
    print(f"lsb_mhz = {lsb / 1e6:.4f}")
    print(f"band_step_mhz = {band_step / 1e6:.2f}")
    print(f"free_mhz = {free / 1e6:.3f}")
    print(f"start_phase_deg = {start_phase:.1f}")
    print(f"locked_mhz = {locked / 1e6:.3f}")
    print(f"phase_pp_deg = {phase_pp:.3f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"power_mw = {power:.3f}")
    print(f"track_move_lsb = {moved:.5f}")
    print(f"track_correction_lsb = {-moved:.5f}")
    print(f"quad_final = {quad}")
    print(f"cpu_s = {seconds:.0f}")
    print(f"steps = {points}")
    print(f"search_cpu_s = {search.cpu:.0f}")
    print(f"search_steps = {search.steps}")


if __name__ == "__main__":
    main()
