"""Tank measurement tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from loiva import tank

CASES = Path(__file__).parent / "cases"
F0 = 6e9
STEP = 1 / (F0 * 100)


@pytest.fixture
def say(capsys):
    def report(text):
        with capsys.disabled():
            print(f"  tank: {text}")

    return report


def sine(frequency, stop=3e-9, step=1e-12, amplitude=0.4, seed=3):
    generator = np.random.default_rng(seed)
    time = np.cumsum(step * generator.uniform(0.5, 1.5, int(stop / step * 1.2)))
    time = np.concatenate(([0.0], time[time < stop], [stop]))
    vd = amplitude * np.sin(2 * np.pi * frequency * time)
    return {"time": time, "v(outp)": 0.45 + vd / 2, "v(outn)": 0.45 - vd / 2}


# trap correction

def test_trap_correction_inverts_the_trapezoidal_frequency(say):
    simulated = math.atan(math.pi * F0 * STEP) / (math.pi * STEP)
    corrected = tank.trap_corrected(simulated, STEP)
    say(f"{simulated / 1e6:.3f} MHz simulated, {corrected / 1e6:.3f} MHz corrected")
    assert corrected == pytest.approx(F0, rel=1e-12)
    assert F0 - simulated == pytest.approx(F0 * (2 * math.pi * F0 * STEP) ** 2 / 12, rel=0.01)


def test_trap_correction_rejects_a_coarse_step():
    with pytest.raises(ValueError):
        tank.trap_corrected(F0, 1 / (F0 * 3))
    with pytest.raises(ValueError):
        tank.trap_corrected(-F0, STEP)


def test_tank_frequency_reads_a_known_sine():
    frequency, swing = tank.tank_frequency(sine(5.9e9), 1e-9, 3e-9)
    assert frequency == pytest.approx(tank.trap_corrected(5.9e9, tank.MAX_STEP), rel=2e-6)
    assert swing == pytest.approx(0.4, rel=0.01)


def test_tank_frequency_fails_on_a_dead_tank_or_a_missing_wave():
    with pytest.raises(ValueError):
        tank.tank_frequency(sine(5.9e9, amplitude=0.01), 1e-9, 3e-9)
    broken = sine(5.9e9)
    del broken["v(outn)"]
    with pytest.raises(KeyError):
        tank.tank_frequency(broken, 1e-9, 3e-9)


# band table and margins

def test_band_table_spans_overlaps_and_steps():
    low = [6100e6, 6040e6, 5980e6]
    high = [6300e6, 6230e6, 6170e6]
    span, overlap, step = tank.band_table(low, high)
    assert span == pytest.approx([200e6, 190e6, 190e6])
    assert overlap == pytest.approx([130e6, 130e6])
    assert step == pytest.approx([70e6, 60e6])


def test_band_table_rejects_swapped_bands_and_ends():
    with pytest.raises(ValueError):
        tank.band_table([5980e6, 6040e6], [6170e6, 6230e6])
    with pytest.raises(ValueError):
        tank.band_table([6300e6, 6230e6], [6100e6, 6040e6])
    with pytest.raises(ValueError):
        tank.band_table([6100e6], [6300e6])


def test_span_margins_band_by_band():
    margin = tank.span_margins([200e6, 190e6, 180e6], [70e6, 60e6], [50e6, 55e6, 40e6])
    assert margin == pytest.approx([80e6, 75e6, 80e6])
    with pytest.raises(ValueError):
        tank.span_margins([200e6, 190e6], [70e6, 60e6], [50e6, 55e6])


# code step

def test_largest_step_picks_the_worst_in_either_order():
    rising = [0.0, 0.7e6, 1.4e6, 2.5e6, 3.2e6]
    assert tank.largest_step(rising) == (pytest.approx(1.1e6), 2)
    assert tank.largest_step(rising[::-1]) == (pytest.approx(1.1e6), 1)
    with pytest.raises(ValueError):
        tank.largest_step([1.0])
    with pytest.raises(ValueError):
        tank.largest_step([1.0, float("nan")])


def test_code_curve_follows_a_straight_tuning_line():
    points = [0.0, 0.1, 0.3, 0.5]
    frequencies = [5.9e9 + 400e6 * volts for volts in points]
    codes = np.linspace(0.0, 0.5, 256)
    curve = tank.code_curve(points, frequencies, codes)
    step, _ = tank.largest_step(curve)
    assert step == pytest.approx(200e6 / 255, rel=1e-6)
    with pytest.raises(ValueError):
        tank.code_curve(points, frequencies, np.linspace(0.0, 0.6, 256))
    with pytest.raises(ValueError):
        tank.code_curve(points[:3], frequencies[:3], codes[:10] * 0.5)


# divider ratio

def divided(ratio, stop=50e-9):
    time = np.arange(0.0, stop, 1 / (F0 * 50))
    fast = np.sin(2 * np.pi * F0 * time)
    slow = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * F0 / ratio * time + 0.3))
    return time, fast, slow


def test_divider_counts_96_periods():
    halves = tank.half_periods(*divided(96), 0.6)
    assert len(halves) >= 4
    assert halves == pytest.approx([48.0] * len(halves), abs=0.05)
    assert tank.divider_errors(halves) == 0


def test_divider_flags_a_wrong_ratio_in_either_order():
    halves = tank.half_periods(*divided(48), 0.6)
    assert tank.divider_errors(halves) == 2 * len(halves) - 1
    assert tank.divider_errors([48.0, 47.0, 48.0]) == 2
    assert tank.divider_errors([47.0, 48.0, 48.0]) == 1
    assert tank.divider_errors([47.6, 48.4]) == 0


def test_divider_skips_edges_before_the_start_and_counts_too_few_halves():
    time, fast, slow = divided(96)
    late = tank.half_periods(time, fast, slow, 0.6, after=30e-9)
    assert len(late) < len(tank.half_periods(time, fast, slow, 0.6))
    assert tank.divider_errors([]) == 1
    assert tank.divider_errors([48.0]) == 1


# DAC nonlinearity

def test_nonlinearity_of_an_ideal_and_a_doubled_step(say):
    ideal = 2e-3 * np.arange(256)
    dnl, inl, lsb = tank.nonlinearity(ideal)
    assert np.max(np.abs(dnl)) < 1e-9 and lsb == pytest.approx(2e-3)
    bent = ideal.copy()
    bent[128:] += 2e-3
    dnl, inl, lsb = tank.nonlinearity(bent)
    say(f"doubled step at 127: DNL {dnl[127]:.3f} LSB")
    assert dnl[127] == pytest.approx(2 * 255 / 256 - 1, rel=1e-6)
    assert np.argmax(np.abs(dnl)) == 127


def test_nonlinearity_fails_on_a_falling_or_garbled_transfer():
    with pytest.raises(ValueError):
        tank.nonlinearity(-2e-3 * np.arange(256))
    with pytest.raises(ValueError):
        tank.nonlinearity([0.0, float("nan"), 1.0])


# logs

def test_parse_transfer_reads_a_printed_sweep():
    log = (CASES / "tank_transfer.log").read_text()
    transfer = tank.parse_transfer(log)
    assert len(transfer) == 256
    assert transfer[0] == pytest.approx(1.0e-5) and transfer[255] == pytest.approx(0.50)
    assert np.all(np.diff(transfer) > 0)


def test_parse_transfer_fails_on_a_cut_log():
    lines = (CASES / "tank_transfer.log").read_text().splitlines()
    with pytest.raises(tank.SimulationError):
        tank.parse_transfer("\n".join(lines[:-10]))
    with pytest.raises(tank.SimulationError):
        tank.parse_transfer("")


def test_parse_operating_points_and_state():
    log = "case 0\n" + "".join(f"node{n} = {n * 0.1}\n" for n in range(12)) + "case 1\n"
    log += "".join(f"node{n} = {n * 0.2}\n" for n in range(12))
    points = tank.parse_operating_points(log, 2)
    assert points[1]["node3"] == pytest.approx(0.6)
    with pytest.raises(tank.SimulationError):
        tank.parse_operating_points(log, 3)
    state = tank.parse_state("state_time = 1e-9\nstate outp = 0.5\nstate outn = 0.4\n")
    assert state == {"outp": 0.5, "outn": 0.4}
    with pytest.raises(tank.SimulationError):
        tank.parse_state("state outp = 0.5\n")


# netlist reading and the settled state

NETLIST = """.subckt loiva_coil tp tn ct
+ vss
lplus tp tpi 0.5n
rplus tpi ct 1.885
lminus tn tni 0.5n
rminus tni ct 1.885
.ends loiva_coil
.subckt loiva_sampler inp inn trk clk t0 t1 t2 t3 t4 t5 t6 q vdd vss
.ends loiva_sampler
"""


def test_ports_instances_and_wire_loads():
    assert tank.subckt_ports(NETLIST, "loiva_coil") == ["tp", "tn", "ct", "vss"]
    connect = dict(zip(["tp", "tn", "ct", "vss"], ["outp", "outn", "ct", "0"]))
    assert tank.instance("xcoil", "loiva_coil", ["tp", "tn", "ct", "vss"], connect) == "xcoil outp outn ct 0 loiva_coil"
    with pytest.raises(ValueError):
        tank.instance("xcoil", "loiva_coil", ["tp", "tn", "ct", "vss", "extra"], connect)
    with pytest.raises(ValueError):
        tank.subckt_ports(NETLIST, "loiva_missing")
    top = "xw_outp outp vss cparasitic c=10f $ bus\nxw_sclk sclk vss cparasitic c=5f $ clock\nxosc a b loiva_osc\n"
    assert tank.wire_loads(top, {"outp"}) == ["xw_outp outp 0 cparasitic c=10f"]


def test_coil_pairs_and_shifted_state():
    pairs = tank.coil_pairs(NETLIST)
    assert pairs == [("outp", "xcoil.tpi"), ("outn", "xcoil.tni")]
    state = {"outp": 0.50, "outn": 0.48, "xcoil.tpi": 0.40, "xcoil.tni": 0.46, "vtune": 0.10, "ct": 0.43}
    reference = {node: 0.0 for node in state}
    target = dict(reference, vtune=0.05, extra=0.7)
    moved = tank.shifted(state, reference, target, pairs)
    assert moved["outp"] == pytest.approx(0.40) and moved["outn"] == pytest.approx(0.46)
    assert "xcoil.tpi" not in moved and moved["vtune"] == pytest.approx(0.15)
    assert moved["extra"] == pytest.approx(0.7)
    with pytest.raises(ValueError):
        tank.shifted(state, {}, {}, pairs)


# front ends toggling

def test_phase_sideband_of_a_known_modulation(say):
    time = np.arange(0.0, 40e-9, 1 / (F0 * 60))
    deviation = 0.02
    vd = np.sin(2 * np.pi * F0 * time + deviation * np.sin(2 * np.pi * 250e6 * time))
    dbc, carrier = tank.phase_sideband_dbc(time, vd, 0.0, 39.9e-9, 250e6)
    say(f"peak deviation {deviation} rad: {dbc:.2f} dBc")
    assert dbc == pytest.approx(20 * math.log10(deviation / 2), abs=0.1)
    assert carrier == pytest.approx(F0, rel=1e-6)


def test_toggle_figures_read_the_shift_and_the_sideband(say):
    time = np.arange(0.0, 30e-9, 1 / (F0 * 60))
    toggle = 10e-9
    after = time >= toggle
    phase = 2 * np.pi * F0 * time
    phase[after] += 2 * np.pi * 0.4e6 * (time[after] - toggle) + 0.01 * np.sin(2 * np.pi * 250e6 * time[after])
    vd = 0.4 * np.sin(phase)
    result = {"time": time, "v(outp)": 0.45 + vd / 2, "v(outn)": 0.45 - vd / 2}
    sideband, shift = tank.toggle_figures(result, toggle, 4e-9)
    say(f"toggling: {sideband:.2f} dBc, {shift / 1e6:.3f} MHz")
    assert shift == pytest.approx(tank.trap_corrected(F0 + 0.4e6, tank.MAX_STEP) - tank.trap_corrected(F0, tank.MAX_STEP), rel=0.05)
    assert sideband == pytest.approx(20 * math.log10(0.01 / 2), abs=0.3)
    with pytest.raises(ValueError):
        tank.toggle_figures(result, 3e-9, 4e-9)
    with pytest.raises(ValueError):
        tank.toggle_figures(result, toggle, 12e-9)
