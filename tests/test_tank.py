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


# placement sides
# The drift (cold minus hot) is +50, +10 and -50 MHz at codes 0, 128 and 255: it changes sign, and the high side
# is smaller only with the temperatures swapped (70 MHz against 110 in the plain order).
TURNING = {0: 5900e6, 128: 6000e6, 255: 6060e6}, {0: 5850e6, 128: 5990e6, 255: 6110e6}
# The drift is +40, +45 and +55 MHz, and the low side is the smaller: 35 MHz against 55.
FALLING = {0: 5950e6, 128: 6030e6, 255: 6140e6}, {0: 5910e6, 128: 5985e6, 255: 6085e6}


def test_placement_sides_of_known_tables(say):
    cold, hot = TURNING
    low, high = tank.placement_sides({-40.0: cold, 125.0: hot})
    say(f"drift changing sign: low side {low / 1e6:.1f} MHz, high side {high / 1e6:.1f} MHz")
    assert (low, high) == (pytest.approx(90e6), pytest.approx(70e6))
    cold, hot = FALLING
    assert tank.placement_sides({-40.0: cold, 125.0: hot}) == (pytest.approx(35e6), pytest.approx(55e6))


def test_placement_sides_in_either_order_of_temperature():
    for cold, hot in (TURNING, FALLING):
        plain = tank.placement_sides({-40.0: cold, 125.0: hot})
        assert tank.placement_sides({125.0: hot, -40.0: cold}) == plain
        # a tank that runs faster hot: the same tables with the temperatures exchanged
        assert tank.placement_sides({125.0: cold, -40.0: hot}) == plain


def test_span_margins_take_half_the_step_to_the_next_band():
    step = np.full(15, 100e6)
    step[4], step[5], step[6] = 80e6, 50e6, 30e6
    sides, worst = tank.span_margins({5: dict(zip((-40.0, 125.0), TURNING)),
                                      6: dict(zip((125.0, -40.0), FALLING[::-1]))}, step)
    assert sides[5] == (pytest.approx(90e6), pytest.approx(70e6), pytest.approx(45e6))
    assert sides[6] == (pytest.approx(35e6), pytest.approx(55e6), pytest.approx(20e6))
    assert worst == 6
    assert tank.step_to_next(step, 14) == 100e6 and tank.step_to_next(step, 15) == 100e6


def test_placement_fails_on_a_missing_or_garbled_table():
    cold, hot = TURNING
    with pytest.raises(ValueError):
        tank.placement_sides({-40.0: cold})
    with pytest.raises(ValueError):
        tank.placement_sides({-40.0: cold, 125.0: {0: 5850e6, 255: 6110e6}})
    with pytest.raises(ValueError):
        tank.placement_sides({-40.0: cold, 125.0: {**hot, 128: float("nan")}})
    with pytest.raises(ValueError):
        tank.placement_sides({-40.0: cold, 125.0: {**hot, 128: "5990 MHz"}})
    with pytest.raises(ValueError):
        tank.placement_sides({-40.0: cold, 125.0: {0: 6110e6, 128: 5990e6, 255: 5850e6}})
    with pytest.raises(ValueError):
        tank.placement_sides({-40.0: cold, 27.0: hot, 125.0: hot})
    with pytest.raises(ValueError):
        tank.span_margins({}, np.full(15, 50e6))
    with pytest.raises(ValueError):
        tank.span_margins({5: {-40.0: cold, 125.0: hot}}, np.full(15, -50e6))
    with pytest.raises(ValueError):
        tank.step_to_next(np.full(15, 50e6), 16)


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

def chain(middle_ratio=24, per_half=2, stop=40e-9, start=1e-9, short_first=False):
    """Tank sine, the chain's output before its last stage and the chain's output, from their reset at start."""
    time = np.arange(0.0, stop, 1 / (F0 * 50))
    fast = np.sin(2 * np.pi * F0 * time)
    period = middle_ratio / F0
    rises = start + 2.6e-9 + period * np.arange(int(stop / period) + 2)
    if short_first:
        rises = np.concatenate(([start + 1.0e-9], rises[1:]))
    middle = np.zeros_like(time)
    for rise in rises:
        middle[(time >= rise) & (time < rise + period / 3)] = 1.2
    edges = np.concatenate(([start + 0.27e-9], rises[per_half - 1::per_half] + 0.3e-9))
    slow = 1.2 * (np.searchsorted(edges, time, side="right") % 2)
    return time, fast, middle, slow


def test_divider_chain_counts_24_cycles_and_two_rises_a_half():
    periods, counts = tank.chain_counts(*chain(), 0.6, 1e-9, 40e-9)
    assert len(periods) >= 4 and len(counts) >= 3
    assert periods == pytest.approx([24.0] * len(periods), abs=0.05)
    assert counts == [2] * len(counts)
    assert tank.divider_errors(periods, counts) == 0


def test_divider_flags_a_wrong_ratio_in_either_stage_and_order():
    periods, counts = tank.chain_counts(*chain(middle_ratio=36), 0.6, 1e-9, 40e-9)
    assert tank.divider_errors(periods, counts) == len(periods)
    periods, counts = tank.chain_counts(*chain(per_half=3), 0.6, 1e-9, 40e-9)
    assert counts[0] == 3 and tank.divider_errors(periods, counts) == len(counts)
    assert tank.divider_errors([24.0, 23.4], [2, 2]) == 1
    assert tank.divider_errors([23.4, 24.0], [2, 2]) == 1
    assert tank.divider_errors([24.0, 24.0], [3, 2]) == 1
    assert tank.divider_errors([24.0, 24.0], [2, 1]) == 1
    assert tank.divider_errors([24.4, 23.6], [2, 2]) == 0


def test_divider_flags_a_mean_period_off_by_a_fraction_of_a_cycle():
    slipping = [24.16, 24.12, 24.18, 24.12]
    assert tank.divider_errors(slipping, [2, 2]) == 1
    assert tank.divider_errors(slipping[::-1], [2, 2]) == 1
    assert tank.divider_errors([23.88, 23.84, 23.9, 23.86], [2, 2]) == 1
    assert tank.divider_errors([24.02, 23.98, 24.01, 23.99], [2, 2]) == 0


def test_divider_skips_the_reset_period_and_counts_too_few():
    periods, counts = tank.chain_counts(*chain(short_first=True), 0.6, 1e-9, 40e-9)
    assert tank.divider_errors(periods, counts) == 0
    periods, counts = tank.chain_counts(*chain(), 0.6, 1e-9, 9e-9)
    assert len(counts) < 2 and tank.divider_errors(periods, counts) >= 1
    time, fast, middle, slow = chain()
    periods, counts = tank.chain_counts(time, fast, middle, np.zeros_like(slow), 0.6, 1e-9, 40e-9)
    assert (periods, counts) == ([], []) and tank.divider_errors(periods, counts) == 2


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


# reduced loads

LOADS = """* a load with two stages behind its input
.subckt cell_inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2u pd=2u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2u pd=2u
.ends cell_inv
.subckt load inp bias clk out vdd vss
xcp inp gate cap_cmim w=5u l=5u ; coupling
xrp gate bias vss rhigh w=0.5u l=5u $ bias
xkick gate clock_bar cap_cmim w=1u l=1u
xclock clock_bar clk vdd vss cell_inv
xreset reset clock_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2u pd=2u
xhold vdd reset vss rppd w=1u l=5u
xinput drain gate tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4u pd=4u
xtail tail bias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1p ad=1p ps=6u pd=6u
xload vdd drain vss rppd w=1u l=5u
xnext second drain vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2u pd=2u
+ m=1
xsecond vdd second vss rppd w=1u l=5u
xinv out second vdd vss cell_inv
.ends load
"""


def test_pin_roles_of_a_cell():
    bodies = tank.subckt_bodies(LOADS)
    assert tank.pin_roles(bodies, "cell_inv") == ["channel", "gate", "channel", "channel"]


def test_input_stage_keeps_the_devices_up_to_the_next_gates():
    bodies = tank.subckt_bodies(LOADS)
    kept, cut = tank.input_stage(bodies, "load", ("inp",), depth=0)
    assert [line.split()[0] for line in kept] == ["xcp", "xrp", "xkick", "xclock", "xinput"]
    assert cut == ["drain", "tail"]
    kept, cut = tank.input_stage(bodies, "load", ("inp",), depth=1)
    assert [line.split()[0] for line in kept] == ["xcp", "xrp", "xkick", "xclock", "xinput", "xtail", "xload", "xnext"]
    assert cut == ["second"]


def test_reduced_subckt_holds_its_cut_nets():
    text, ports, cut = tank.reduced_subckt(tank.subckt_bodies(LOADS), "load", ("inp",), depth=0)
    lines = text.splitlines()
    assert lines[0] == ".subckt load_input inp bias clk vdd vss tie_drain=0 tie_tail=0"
    assert ports == ["inp", "bias", "clk", "vdd", "vss"] and cut == ["drain", "tail"]
    assert "vtie_drain drain 0 {tie_drain}" in lines and lines[-1] == ".ends load_input"


def test_input_stage_fails_on_a_bad_port_or_device():
    bodies = tank.subckt_bodies(LOADS)
    with pytest.raises(ValueError):
        tank.input_stage(bodies, "load", ("nowhere",))
    with pytest.raises(ValueError):
        tank.input_stage(bodies, "missing", ("inp",))
    with pytest.raises(ValueError):
        tank.input_stage(tank.subckt_bodies(LOADS.replace("xload vdd", "qload vdd")), "load", ("inp",))
    with pytest.raises(ValueError):
        tank.input_stage(tank.subckt_bodies(LOADS.replace("xtail tail bias vss vss", "xtail tail bias vss")),
                         "load", ("inp",))


CELLS = """* stand-ins for the kit cells that the loads use
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends sg13g2_inv_1
.subckt sg13g2_inv_2 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ends sg13g2_inv_2
.subckt sg13g2_inv_4 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4
XP0 Y A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4
.ends sg13g2_inv_4
.subckt sg13g2_nand2_1 Y A B VDD VSS
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN1 net1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN0 Y A net1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends sg13g2_nand2_1
"""


def test_reduced_deck_of_the_project_loads(tmp_path):
    circuits = Path(__file__).resolve().parent.parent / "circuits"
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS + "".join((circuits / f"loiva_{name}.sp").read_text() + "\n"
                                       for name in ("sampler", "buf", "div2", "inj")))
    deck = tank.Deck(tmp_path / "header.spice", netlist, 1.2, reduced=True)
    with pytest.raises(ValueError):
        deck.lines("tank", 27, False)
    with pytest.raises(ValueError):
        deck.hold(27, {})
    point = {f"{label}.{net}": 0.5 for label, name in tank.LOADS.items() for net in deck.stage(name)[2]}
    deck.hold(27, point)
    lines = deck.lines("tank", 27, False)
    loads = {line.split()[0]: line for line in lines if line.split()[:1] in (["xsamp"], ["xquad"], ["xdiv2"], ["xbuf"])}
    assert all(" loiva_" in line and "_input" in line for line in loads.values())
    assert "tie_" in loads["xsamp"] and loads["xsamp"].split()[1:3] == ["outn", "outp"]
    assert not any(line.startswith(("cckp", "xw_samp", "xw_quad")) for line in lines)
    assert sum(line.startswith(".subckt loiva_sampler_input") for line in lines) == 1
    whole = deck.lines("tank", 27, True)
    assert "xdiv2 outp outn vbn div3g vdd 0 loiva_div2" in whole


# band-bit drivers

def test_band_drivers_come_from_loiva_top():
    drivers = tank.band_drivers(tank.TOP.read_text())
    assert drivers == [f"xb_band{bit} band{bit}_b band{bit} vdd 0 sg13g2_buf_1" for bit in range(4)]


TOP = """.subckt loiva_top band0 band1 vdd vss
xb_band0 band0_b band0 vdd vss sg13g2_buf_1
xb_band1 band1_b band1 vdd vss sg13g2_buf_2
xbank outp outn band0_b band1_b vdd vss loiva_bank
xw_band0_b band0_b vss cparasitic c=5f $ logic buffer to its block
.ends loiva_top
"""


def test_band_drivers_fail_on_a_missing_doubled_or_miswired_driver():
    assert tank.band_drivers(TOP, bits=2)[1] == "xb_band1 band1_b band1 vdd 0 sg13g2_buf_2"
    with pytest.raises(ValueError):
        tank.band_drivers(TOP.replace("xb_band1 band1_b band1 vdd vss sg13g2_buf_2\n", ""), bits=2)
    with pytest.raises(ValueError):
        tank.band_drivers(TOP.replace("xbank", "xb_extra band1_b band1 vdd vss sg13g2_buf_1\nxbank"), bits=2)
    with pytest.raises(ValueError):
        tank.band_drivers(TOP.replace("band1_b band1 vdd", "band1_b band0 vdd"), bits=2)
    with pytest.raises(ValueError):
        tank.band_drivers(TOP.replace("loiva_top", "loiva_other"), bits=2)


def test_deck_drives_the_bits_as_loiva_top_or_from_ideal_sources(tmp_path):
    circuits = Path(__file__).resolve().parent.parent / "circuits"
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS + "".join((circuits / f"loiva_{name}.sp").read_text() + "\n"
                                       for name in ("sampler", "buf", "div2", "inj")))
    driven = tank.Deck(tmp_path / "header.spice", netlist, 1.2).body(False)
    ideal = tank.Deck(tmp_path / "header.spice", netlist, 1.2, ideal_bits=True).body(False)
    for bit in range(4):
        assert f"vband{bit} band{bit} 0 {{band{bit}}}" in driven
        assert f"xb_band{bit} band{bit}_b band{bit} vdd 0 sg13g2_buf_1" in driven
        assert f"xw_band{bit}_b band{bit}_b 0 cparasitic c=5f" in driven
        assert f"vband{bit} band{bit}_b 0 {{band{bit}}}" in ideal
    assert not any(line.startswith("xb_band") for line in ideal)
    only_driven = [line for line in driven if line not in ideal]
    only_ideal = [line for line in ideal if line not in driven]
    assert len(only_driven) == 9 and len(only_ideal) == 5


def test_failures_pass_gmin_stepping_then_converged_op():
    log = ("Warning: Dynamic gmin stepping failed\n Warning: True gmin stepping failed\n"
           "No. of Data Rows : 1\ncase 0\nct = 5.0e-01\n")
    assert tank.failures(log) == []


def test_failures_keep_aborts_and_source_stepping():
    log = ("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
           "op simulation(s) aborted\n")
    assert tank.failures(log) == ["Warning: source stepping failed", "op simulation(s) aborted"]
    assert tank.failures("Error: no such vector v(outp)\n") == ["Error: no such vector v(outp)"]
