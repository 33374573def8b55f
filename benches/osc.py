#!/usr/bin/env python3
# Oscillator band, tuning and divider bench

import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from loiva import environment, tank, waves  # noqa: E402

TEMPERATURE_ENDS = (-40.0, 125.0)
TARGET = (5.85e9, 6.15e9)
BANDS = 16
KICK = 0.02
SETTLE_STOP = 10e-9
SETTLE_AGAIN = 5e-9
RUN_STOP = 1.2e-9
MEASURE_FROM = 0.5e-9
STATE_WINDOW = 0.3e-9
TABLE_CODES = (0, 255)
CURVE_CODES = (0, 64, 128, 192, 255)
SPAN_GUESS = 1.2
FIRST_SPAN = 250e6
DIVIDER_RUN_IN = 48
DIVIDER_FIRST = 24
TSPC_WINDOW = 2e-9
TSPC_SETTLE = 0.5e-9
DIVIDER_MARGIN = 0.8e-9
TOGGLE_CODE = 128
HOT_TEMP = 125.0
HOT_SUPPLIES = (1.14, 1.20, 1.26)
HOT_CODE = 128
BIT_DRIVER_CODE = 128
IDLE_STOP = 36e-9
TOGGLE_START = 4.2e-9
TOGGLE_WALK = 5 / 12
TOGGLE_SETTLE = 3
TOGGLE_PERIODS = 12
TOGGLE_MARGIN = 0.1e-9


class Environment(environment.Environment):
    bench = "osc"


class ToggleDeck(tank.Deck):
    """Tank deck whose front ends toggle at a period of their own instead of the reference period."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.toggle_period = None

    def body(self, tspc, toggle=None, temp=None):
        lines = super().body(tspc, toggle, temp)
        if toggle is None or self.toggle_period is None:
            return lines
        drive = [index for index, line in enumerate(lines) if line.startswith("vtrk trk_drive 0 pulse(")]
        if len(drive) != 1:
            raise ValueError("the deck has no single front-end drive to retime")
        words = lines[drive[0]].rstrip(")").split(" ")
        lines[drive[0]] = " ".join(words[:-1] + [f"{self.toggle_period:.6e})"])
        return lines


def toggle_period(f_tank, walk=TOGGLE_WALK):
    """Toggling period (s) that walks the front ends' edges through the tank cycle by walk of a cycle a period.

    A load switched near 24 x f_tank pulls the free-running tank by an amount that depends on the tank phase at
    the switching edges. Twelve periods at a walk of 5/12 visit twelve evenly spaced phases, so their mean
    frequency holds the load's mean effect alone.
    """
    if f_tank <= 0 or not 0 < walk < 1:
        raise ValueError("the tank frequency must be positive and the walk a fraction of a cycle")
    return (round(tank.F_NOMINAL / tank.F_REF) + walk) / f_tank


def label_of(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


class Sweep:
    """Short runs at one temperature, each started from the settled state of the run before it."""

    def __init__(self, env, deck, temp, transfer, tspc=False, name=None, toggle=None):
        self.env, self.deck, self.temp, self.transfer, self.tspc = env, deck, temp, transfer, tspc
        self.toggle = toggle
        self.name = name or f"t{label_of(temp)}"
        self.pairs = tank.coil_pairs(deck.text)
        self.ops = {}
        self.states = {}
        self.last = None
        self.cpu = 0.0
        self.points = 0
        self.runs = 0
        if deck.reduced and temp not in deck.ties:
            self.hold()

    def hold(self):
        """Cut-net voltages of the reduced loads, from an operating point of the whole deck at the DAC's low end."""
        whole = tank.Deck(self.deck.header, self.deck.netlist, self.deck.vdd, ideal_bits=self.deck.ideal_bits)
        label = f"{self.name}_whole_op"
        print(f"running {label}", flush=True)
        log, seconds = tank.run(self.env.folder, label,
                                whole.operating_points(label, self.temp, [self.case(0, 0)]))
        self.cpu += seconds
        self.deck.hold(self.temp, tank.parse_operating_points(log, 1)[0])

    def case(self, band, code, tspc_en=0):
        return (band, round(float(self.transfer[code]), 6), tspc_en)

    def prepare(self, cases):
        """Operating points of every case not yet known, in one deck."""
        cases = [case for case in dict.fromkeys(cases) if case not in self.ops]
        if not cases:
            return
        label = f"{self.name}_op{len(self.ops)}"
        print(f"running {label} ({len(cases)} operating points)", flush=True)
        log, seconds = tank.run(self.env.folder, label,
                                self.deck.operating_points(label, self.temp, cases, self.tspc, self.toggle))
        self.cpu += seconds
        for case, point in zip(cases, tank.parse_operating_points(log, len(cases))):
            self.ops[case] = point

    def transient(self, label, case, start_from, stop, saves=("outp", "outn"), tspc_rise=None, tspc_fall=None):
        """One run from a stored (state, operating point) pair; returns its waveforms and stores its own end state."""
        state, reference = start_from
        self.prepare([case])
        ic = tank.shifted(state, reference, self.ops[case], self.pairs)
        nodes = tank.state_nodes(self.ops[case])
        text = self.deck.transient(label, self.temp, case, stop, 0.0, ic, list(saves), self.tspc,
                                   state_after=stop - STATE_WINDOW, nodes=nodes, tspc_rise=tspc_rise,
                                   toggle=self.toggle, tspc_fall=tspc_fall)
        log, seconds = tank.run(self.env.folder, label, text)
        self.cpu += seconds
        self.points += tank.time_points(log)
        self.runs += 1
        self.states[case] = (tank.parse_state(log), self.ops[case])
        self.last = self.states[case]
        return waves.read_wrdata(self.env.folder / f"{label}.txt")

    def settle(self, case, start_from=None):
        """A longer first run, from a kicked operating point or from another temperature's settled state."""
        self.prepare([case])
        if start_from is None:
            # kick both ends of each coil half, so the coil starts with about its running current
            start = dict(self.ops[case])
            for (outer, inner), sign in zip(self.pairs, (1, -1)):
                start[outer] += sign * KICK
                start[inner] += sign * KICK
            start_from = (start, self.ops[case])
            stop = SETTLE_STOP
        else:
            stop = SETTLE_AGAIN
        print(f"running {self.name}_settle", flush=True)
        result = self.transient(f"{self.name}_settle", case, start_from, stop)
        frequency, swing = tank.tank_frequency(result, stop - 1e-9, stop)
        print(f"settled at {frequency / 1e6:.2f} MHz, {swing * 1e3:.0f} mV", flush=True)

    def frequency(self, band, code, start_from=None):
        case = self.case(band, code)
        label = f"{self.name}_b{band}_c{code}"
        result = self.transient(label, case, start_from or self.last, RUN_STOP)
        frequency, swing = tank.tank_frequency(result, MEASURE_FROM, RUN_STOP)
        print(f"{label}: {frequency / 1e6:.2f} MHz, {swing * 1e3:.0f} mV", flush=True)
        return frequency


def snake(bands, codes):
    """Band and code order in which every run changes one of them."""
    order = []
    for index, band in enumerate(bands):
        order += [(band, code) for code in (codes if index % 2 == 0 else codes[::-1])]
    return order


def band_chains(sweep, bands, codes):
    """An upward chain over codes in each band, which starts from the first code of the band before.

    The amplitude rises with the code and falls with the band. A run that must lose amplitude settles far more
    slowly than one that gains it, so every run but the first of a band is a step up in code.
    """
    sweep.prepare([sweep.case(band, code) for band in bands for code in codes])
    found = {}
    for band in bands:
        before = sweep.case(band - 1, codes[0]) if band > 0 else None
        start = sweep.states.get(before, sweep.last)
        for index, code in enumerate(codes):
            found[(band, code)] = sweep.frequency(band, code, start if index == 0 else None)
    return found


def transfer_at(env, deck, temp, codes=None, suffix=""):
    """vtune at every code, or at the given codes with the others left unknown."""
    label = f"transfer_t{label_of(temp)}{suffix}"
    print(f"running {label}", flush=True)
    log, seconds = tank.run(env.folder, label, deck.transfer(label, temp, codes=codes))
    found = tank.parse_transfer(log, codes)
    if codes is None:
        return found, seconds
    transfer = np.full(tank.CODES, np.nan)
    transfer[list(codes)] = found
    return transfer, seconds


def divider_run(sweep, case, start_from, f_tank, label, tail=0.0):
    """One run of the divider chain from a settled state, with the TSPC stages enabled over a counting window and
    off again for tail (s) after it. Returns the waveforms, the window's end and the chain's periods and counts."""
    print(f"running {label}", flush=True)
    # div2 starts from its balanced operating point, which no band search meets, so the TSPC stages wait
    # for it to divide cleanly; at ss in band 15 that took 26 oscillator periods. div12 then holds whatever
    # state its dynamic nodes drifted to, and its first edge after the enable can take up to a div250
    # period, so the stages run that long and two output half periods more.
    rise = DIVIDER_RUN_IN / f_tank
    fall = rise + (DIVIDER_FIRST + tank.DIVIDE) / f_tank + DIVIDER_MARGIN
    result = sweep.transient(label, case, start_from, fall + tail,
                             saves=("outp", "outn", "div3g", "div250", "div62"), tspc_rise=rise, tspc_fall=fall)
    periods, counts = tank.chain_counts(result["time"], result["v(outp)"] - result["v(outn)"], result["v(div250)"],
                                        result["v(div62)"], sweep.deck.vdd / 2, rise, fall)
    return result, fall, periods, counts


def chain_line(periods, counts):
    return (f"div250 periods {', '.join(f'{period:.2f}' for period in periods) or 'none'}, "
            f"div250 rises a div62 half period {', '.join(map(str, counts)) or 'none'}")


def up_chains(sweep, table, bands, codes):
    """In each band an upward chain over codes, started from the band's first code."""
    sweep.prepare([sweep.case(band, code) for band in bands for code in codes[1:]])
    for band in bands:
        start = sweep.states[sweep.case(band, codes[0])]
        for index, code in enumerate(codes[1:]):
            table[(band, code)] = sweep.frequency(band, code, start if index == 0 else None)


def main():
    env = Environment()
    deck = ToggleDeck(env.header, env.netlist, env.vdd, reduced=True)
    corner_temp = env.temp
    others = [temp for temp in TEMPERATURE_ENDS if temp != corner_temp]
    cpu = 0.0
    low_code, high_code = 0, tank.CODES - 1

    # DAC transfer at every temperature
    transfers = {}
    for temp in [corner_temp, *others]:
        transfers[temp], seconds = transfer_at(env, deck, temp, None if temp == corner_temp else tank.PLACEMENT_CODES)
        cpu += seconds
    if transfers[corner_temp][high_code] <= transfers[corner_temp][low_code]:
        raise ValueError("vtune does not rise with the DAC code")

    # bands at the DAC's low end at the corner's temperature
    sweep = Sweep(env, deck, corner_temp, transfers[corner_temp])
    sweep.settle(sweep.case(0, low_code))
    table = band_chains(sweep, range(BANDS), (low_code,))
    low = np.array([table[(band, low_code)] for band in range(BANDS)])

    # Each band then runs up its DAC span, over the whole tuning curve where its span may reach the target range.
    curve_bands = []
    sweep.prepare([sweep.case(band, code) for band in range(BANDS) for code in CURVE_CODES[1:]])
    for band in range(BANDS):
        guess = FIRST_SPAN if band == 0 else SPAN_GUESS * (table[(band - 1, high_code)] - low[band - 1])
        if low[band] <= TARGET[1] and low[band] + guess >= TARGET[0]:
            curve_bands.append(band)
        up_chains(sweep, table, [band], CURVE_CODES if band in curve_bands else TABLE_CODES)
    high = np.array([table[(band, high_code)] for band in range(BANDS)])
    span, overlap, step = tank.band_table(low, high)

    # tuning curves of the bands that reach the target range
    reaching = [band for band in range(BANDS) if high[band] >= TARGET[0] and low[band] <= TARGET[1]]
    if not reaching:
        raise ValueError("no band reaches the target range")
    missed = [band for band in reaching if band not in curve_bands]
    if missed:
        print(f"bands {missed} reach the target range beyond their guessed span", flush=True)
        up_chains(sweep, table, missed, CURVE_CODES)
    curves = {}
    code_steps = {}
    for band in reaching:
        found = {code: table[(band, code)] for code in CURVE_CODES}
        codes = sorted(found)
        curve = tank.code_curve(transfers[corner_temp][codes], [found[code] for code in codes], transfers[corner_temp])
        curves[band] = found
        code_steps[band] = tank.largest_step(curve)

    # band bits driven as in loiva_top against ideal bit sources, in the band nearest 6.0 GHz at mid-code
    # Both runs start from one settled state of the driven deck, so their restart transients match.
    bit_band = min(curves, key=lambda band: abs(curves[band][BIT_DRIVER_CODE] - tank.F_NOMINAL))
    ideal_deck = tank.Deck(env.header, env.netlist, env.vdd, reduced=True, ideal_bits=True)
    ideal_deck.ties = deck.ties
    ideal = Sweep(env, ideal_deck, corner_temp, transfers[corner_temp], name="ideal_bits")
    sweeps = [sweep, ideal]
    bit_case = sweep.case(bit_band, BIT_DRIVER_CODE)
    bit_start = sweep.states[bit_case]
    driven_frequency = sweep.frequency(bit_band, BIT_DRIVER_CODE, bit_start)
    ideal_frequency = ideal.frequency(bit_band, BIT_DRIVER_CODE, bit_start)
    bit_driver = driven_frequency - ideal_frequency
    print(f"band {bit_band} code {BIT_DRIVER_CODE}: bits through loiva_top's drivers {driven_frequency / 1e6:.3f} MHz, "
          f"from ideal sources {ideal_frequency / 1e6:.3f} MHz", flush=True)

    # placement: codes 0, 128 and 255 at both temperature ends in the bands that reach the target range
    placed = {}
    at_temp = {corner_temp: sweep}
    for temp in TEMPERATURE_ENDS:
        if temp == corner_temp:
            placed[temp] = {band: {code: table[(band, code)] for code in tank.PLACEMENT_CODES} for band in reaching}
            continue
        other = Sweep(env, deck, temp, transfers[temp])
        first = sweep.case(reaching[0], low_code)
        other.settle(other.case(reaching[0], low_code), start_from=sweep.states[first])
        found = band_chains(other, reaching, tank.PLACEMENT_CODES)
        placed[temp] = {band: {code: found[(band, code)] for code in tank.PLACEMENT_CODES} for band in reaching}
        sweeps.append(other)
        at_temp[temp] = other
    sides, worst_placed = tank.span_margins(
        {band: {temp: placed[temp][band] for temp in TEMPERATURE_ENDS} for band in reaching}, step)

    # divider ratio at the lowest and highest frequency, and the TSPC step at both
    divided = Sweep(env, deck, corner_temp, transfers[corner_temp], tspc=True, name="tspc")
    tspc_steps = []
    checked = 0
    div_errors = 0
    for band, code in ((BANDS - 1, low_code), (0, high_code)):
        # The loads' coupling nodes settle while the stages run, so the step is read where they turn off again.
        result, fall, periods, counts = divider_run(
            divided, divided.case(band, code, 0), sweep.states[sweep.case(band, code)], table[(band, code)],
            f"tspc_b{band}_c{code}", TSPC_SETTLE + TSPC_WINDOW)
        frequency_on = tank.tank_frequency(result, fall - TSPC_WINDOW, fall)[0]
        # The deck prints its stop time rounded, so the window ends at the last point.
        frequency_off = tank.tank_frequency(result, fall + TSPC_SETTLE, result["time"][-1])[0]
        print(f"band {band} code {code}: TSPC on {frequency_on / 1e6:.2f} MHz, off {frequency_off / 1e6:.2f} MHz, "
              f"{chain_line(periods, counts)}", flush=True)
        tspc_steps.append(frequency_on - frequency_off)
        div_errors += tank.divider_errors(periods, counts)
        checked += len(periods) + len(counts)

    # divider near 6.0 GHz at 125 C over the supply range, in the band nearest it at mid-code
    hot_from = at_temp[HOT_TEMP]
    hot_band = min(reaching, key=lambda band: abs(placed[HOT_TEMP][band][HOT_CODE] - tank.F_NOMINAL))
    hot_errors = 0
    hot_sweeps = []
    for vdd in HOT_SUPPLIES:
        name = f"hot_v{vdd * 1e3:.0f}"
        hot_deck = tank.Deck(env.header, env.netlist, vdd, reduced=True)
        transfer, seconds = transfer_at(env, hot_deck, HOT_TEMP, tank.PLACEMENT_CODES, f"_v{vdd * 1e3:.0f}")
        cpu += seconds
        hot = Sweep(env, hot_deck, HOT_TEMP, transfer, name=name)
        hot.settle(hot.case(hot_band, HOT_CODE), start_from=hot_from.states[hot_from.case(hot_band, HOT_CODE)])
        counted = Sweep(env, hot_deck, HOT_TEMP, transfer, tspc=True, name=f"{name}_tspc")
        _, _, periods, counts = divider_run(counted, counted.case(hot_band, HOT_CODE, 0), hot.last,
                                            placed[HOT_TEMP][hot_band][HOT_CODE],
                                            f"{name}_tspc_b{hot_band}_c{HOT_CODE}")
        errors = tank.divider_errors(periods, counts)
        print(f"{vdd:.2f} V, {HOT_TEMP:g} C, band {hot_band} code {HOT_CODE}: {chain_line(periods, counts)}, "
              f"{errors} errors", flush=True)
        hot_errors += errors
        hot_sweeps += [hot, counted]

    # sampler front ends toggling against idle, near 6.0 GHz
    # The loads' coupling nodes settle over several nanoseconds after a restart from another case, so the tank
    # first idles in the case until they hold, and the toggling run starts from that settled state.
    frontend = None
    if "trk" in deck.port_list("loiva_sampler"):
        band = min(curves, key=lambda band: abs(curves[band][TOGGLE_CODE] - tank.F_NOMINAL))
        idle = Sweep(env, deck, corner_temp, transfers[corner_temp], name="frontend_idle")
        case = idle.case(band, TOGGLE_CODE)
        label = f"frontend_idle_b{band}_c{TOGGLE_CODE}"
        print(f"running {label}", flush=True)
        result = idle.transient(label, case, sweep.states[sweep.case(band, TOGGLE_CODE)], IDLE_STOP)
        window = 1 / tank.F_REF
        settled = tank.tank_frequency(result, IDLE_STOP - window, IDLE_STOP)[0]
        earlier = tank.tank_frequency(result, IDLE_STOP - 2 * window, IDLE_STOP - window)[0]
        period = toggle_period(settled)
        deck.toggle_period = period
        toggled = Sweep(env, deck, corner_temp, transfers[corner_temp], name="frontend", toggle=TOGGLE_START)
        label = f"frontend_b{band}_c{TOGGLE_CODE}"
        print(f"running {label}", flush=True)
        stop = TOGGLE_START + (TOGGLE_SETTLE + TOGGLE_PERIODS) * period + TOGGLE_MARGIN
        result = toggled.transient(label, case, idle.states[case], stop)
        deck.toggle_period = None
        # A restart lifts the tank by a few MHz for a few nanoseconds, so the shift is taken against the idle
        # run's settled frequency and the toggling is read after its restart has died away.
        start = TOGGLE_START + TOGGLE_SETTLE * period
        sideband, carrier = tank.phase_sideband_dbc(result["time"], result["v(outp)"] - result["v(outn)"], start,
                                                    start + TOGGLE_PERIODS * period, 1 / period)
        restart = tank.tank_frequency(result, TOGGLE_START - period, TOGGLE_START)[0]
        frontend = (sideband, tank.trap_corrected(carrier, tank.MAX_STEP) - settled, settled - earlier,
                    restart - settled)
        print(f"band {band} code {TOGGLE_CODE}: idle {earlier / 1e6:.3f} then {settled / 1e6:.3f} MHz, "
              f"front ends toggling every {period * 1e12:.1f} ps {frontend[0]:.1f} dBc, "
              f"{frontend[1] / 1e6:.3f} MHz from idle", flush=True)
        sweeps += [idle, toggled]

    # figures
    worst_band = max(code_steps, key=lambda band: code_steps[band][0])
    print(f"f_low_ghz = {low[-1] / 1e9:.5f}")
    print(f"f_high_ghz = {high[0] / 1e9:.5f}")
    print(f"overlap_min_mhz = {overlap.min() / 1e6:.2f}")
    print(f"span_margin_mhz = {sides[worst_placed][2] / 1e6:.2f}")
    print(f"span_side_low_mhz = {sides[worst_placed][0] / 1e6:.2f}")
    print(f"span_side_high_mhz = {sides[worst_placed][1] / 1e6:.2f}")
    print(f"span_band = {worst_placed}")
    print(f"span_half_step_mhz = {tank.step_to_next(step, worst_placed) / 2e6:.2f}")
    print(f"div_errors = {div_errors}")
    print(f"div_hot_errors = {hot_errors}")
    print(f"div_hot_band = {hot_band}")
    print(f"code_step_mhz = {code_steps[worst_band][0] / 1e6:.4f}")
    print(f"code_step_band = {worst_band}")
    print(f"code_step_code = {code_steps[worst_band][1]}")
    print(f"tspc_step_mhz = {max(tspc_steps, key=abs) / 1e6:.3f}")
    print(f"bit_driver_mhz = {bit_driver / 1e6:.3f}")
    print(f"bit_driver_band = {bit_band}")
    if frontend is not None:
        print(f"frontend_sideband_dbc = {frontend[0]:.2f}")
        print(f"frontend_shift_mhz = {frontend[1] / 1e6:.4f}")
        print(f"frontend_idle_drift_mhz = {frontend[2] / 1e6:.4f}")
        print(f"frontend_restart_mhz = {frontend[3] / 1e6:.4f}")
    print(f"span_min_mhz = {span.min() / 1e6:.2f}")
    print(f"band_step_max_mhz = {step.max() / 1e6:.2f}")
    drift = {band: [placed[TEMPERATURE_ENDS[0]][band][code] - placed[TEMPERATURE_ENDS[1]][band][code]
                    for code in tank.PLACEMENT_CODES] for band in reaching}
    print(f"drift_max_mhz = {max(max(values) for values in drift.values()) / 1e6:.2f}")
    print(f"divider_counts = {checked}")
    print(f"vtune_low_mv = {transfers[corner_temp][low_code] * 1e3:.2f}")
    print(f"vtune_high_mv = {transfers[corner_temp][high_code] * 1e3:.2f}")

    # per-band table and tuning curves
    rows = []
    for band in range(BANDS):
        row = {"band": band, "low_mhz": low[band] / 1e6, "high_mhz": high[band] / 1e6, "span_mhz": span[band] / 1e6}
        row["step_mhz"] = step[min(band, BANDS - 2)] / 1e6
        row["overlap_mhz"] = overlap[band] / 1e6 if band < BANDS - 1 else float("nan")
        if band in sides:
            row["side_low_mhz"], row["side_high_mhz"], row["margin_mhz"] = (value / 1e6 for value in sides[band])
            for temp in TEMPERATURE_ENDS:
                for code in tank.PLACEMENT_CODES:
                    row[f"t{label_of(temp)}_c{code}_mhz"] = placed[temp][band][code] / 1e6
            for code, value in zip(tank.PLACEMENT_CODES, drift[band]):
                row[f"drift_c{code}_mhz"] = value / 1e6
        if band in code_steps:
            row["code_step_mhz"] = code_steps[band][0] / 1e6
        rows.append(row)
        for name, value in row.items():
            if name != "band" and np.isfinite(value):
                print(f"band{band}_{name} = {value:.3f}")
    for band, curve in curves.items():
        for code, frequency in curve.items():
            print(f"curve_b{band}_c{code}_mhz = {frequency / 1e6:.3f}")
    names = sorted({name for row in rows for name in row}, key=lambda name: (name != "band", name))
    with open(env.folder / "osc_bands.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, names)
        writer.writeheader()
        writer.writerows(rows)
    with open(env.folder / "osc_curves.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "code", "vtune_mv", "frequency_mhz"])
        for band, curve in curves.items():
            for code, frequency in curve.items():
                writer.writerow([band, code, f"{transfers[corner_temp][code] * 1e3:.3f}", f"{frequency / 1e6:.3f}"])

    # run statistics
    runs = [*sweeps, divided, *hot_sweeps]
    cpu += sum(each.cpu for each in runs)
    print(f"runs = {sum(each.runs for each in runs)}")
    print(f"time_points = {sum(each.points for each in runs)}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (tank.SimulationError, ValueError) as error:
        sys.exit(f"osc: {error}")
