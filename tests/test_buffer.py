"""Output buffer measurement tests"""

from pathlib import Path

import numpy as np
import pytest

from loiva import buffer
from loiva.waves import read_wrdata

CASES = Path(__file__).parent / "cases"
SAVES = ["v(ckp)", "v(ckn)", "v(inp)", "v(inn)", "i(vsense_p)", "i(vsense_n)", "i(vdd)"]
F0 = 6e9
PERIOD = 1 / F0
STEP = PERIOD / 200
CYCLES = 12
START = 2 * PERIOD


@pytest.fixture
def say(capsys):
    def report(text):
        with capsys.disabled():
            print(f"  buffer: {text}")

    return report


def clock(t, duty, low=0.0, high=1.2, edge=15e-12, delay=0.0):
    """Trapezoidal clock: rises through its midpoint at delay, falls through it duty * PERIOD later."""
    phase = np.mod(t - delay, PERIOD)
    rising = np.clip((phase + edge / 2) / edge, 0, 1)
    falling = np.clip((phase - duty * PERIOD + edge / 2) / edge, 0, 1)
    wrapped = np.clip((phase - PERIOD + edge / 2) / edge, 0, 1)
    level = np.clip(rising - falling + wrapped, 0, 1)
    return low + (high - low) * level


def timebase(cycles=CYCLES + 4):
    return np.arange(0, cycles * PERIOD, STEP)


def run_waves(t, ckp, ckn, delay=0.0, cin=9e-15, supply_current=-5e-3):
    tank = 0.225 * np.sin(2 * np.pi * F0 * (t - delay))
    return {
        "time": t,
        "v(ckp)": ckp,
        "v(ckn)": ckn,
        "v(inp)": 0.43 + tank,
        "v(inn)": 0.43 - tank,
        "i(vsense_p)": cin * 2 * np.pi * F0 * 0.225 * np.cos(2 * np.pi * F0 * (t - delay)),
        "i(vsense_n)": -cin * 2 * np.pi * F0 * 0.225 * np.cos(2 * np.pi * F0 * (t - delay)),
        "i(vdd)": np.full_like(t, supply_current),
    }


# duty cycle


def test_duty_known_square(say):
    t = timebase()
    assert buffer.duty(t, clock(t, 0.40), 0.6, START, PERIOD, CYCLES) == pytest.approx(0.40, abs=1e-3)
    assert buffer.duty(t, clock(t, 0.53), 0.6, START, PERIOD, CYCLES) == pytest.approx(0.53, abs=1e-3)
    say("40 % and 53 % trapezoids read 40 % and 53 %")


def test_duty_swapped_edges(say):
    t = timebase()
    inverted = 1.2 - clock(t, 0.40)
    assert buffer.duty(t, inverted, 0.6, START, PERIOD, CYCLES) == pytest.approx(0.60, abs=1e-3)
    say("the same 40 % clock with its edges swapped reads 60 %")


def test_duty_stuck_output(say):
    t = timebase()
    assert buffer.duty(t, np.full_like(t, 1.1), 0.6, START, PERIOD, CYCLES) == 1.0
    assert buffer.duty(t, np.full_like(t, 0.05), 0.6, START, PERIOD, CYCLES) == 0.0
    say("an output stuck high reads 100 %, stuck low 0 %")


def test_duty_glitch_fails():
    t = timebase()
    v = clock(t, 0.5)
    glitch = (t > START + 0.2 * PERIOD) & (t < START + 0.22 * PERIOD)
    v[glitch] = 0.0
    with pytest.raises(ValueError, match="rising crossings"):
        buffer.duty(t, v, 0.6, START, PERIOD, CYCLES)


def test_duty_wrong_period_fails():
    t = timebase()
    slow = clock(t * 0.9, 0.5)
    with pytest.raises(ValueError):
        buffer.duty(t, slow, 0.6, START, PERIOD, CYCLES)


# swing


def test_swing_full_and_half(say):
    t = timebase()
    full = buffer.swing(t, clock(t, 0.5), 1.2, START, PERIOD, CYCLES)
    half = buffer.swing(t, clock(t, 0.5, low=0.3, high=0.9), 1.2, START, PERIOD, CYCLES)
    assert full == pytest.approx(1.2, abs=1e-9)
    assert half == pytest.approx(0.6, abs=1e-9)
    say(f"rail-to-rail clock swings {full:.3f} V, a 0.3 to 0.9 V clock {half:.3f} V")


def test_swing_overshoot_clipped(say):
    t = timebase()
    assert buffer.swing(t, clock(t, 0.5, low=-0.1, high=1.3), 1.2, START, PERIOD, CYCLES) == pytest.approx(1.2)
    say("overshoot past either rail adds nothing")


def test_swing_smallest_cycle():
    t = timebase()
    v = clock(t, 0.5)
    weak = (t >= START + 5 * PERIOD) & (t < START + 6 * PERIOD)
    v[weak] = 0.2 + v[weak] * 0.75
    assert buffer.swing(t, v, 1.2, START, PERIOD, CYCLES) == pytest.approx(0.9, abs=1e-9)


# frequency, delay, capacitance, power


def test_frequency_known(say):
    t = timebase()
    found = buffer.frequency(t, np.sin(2 * np.pi * 6.13e9 * t), START, CYCLES)
    assert found == pytest.approx(6.13e9, rel=1e-4)
    with pytest.raises(ValueError, match="zero crossings"):
        buffer.frequency(t, np.sin(2 * np.pi * 6.13e9 * t), START, 40)
    say(f"a 6.13 GHz sine reads {found / 1e9:.4f} GHz")



def test_delay_known(say):
    t = timebase()
    shift = 23e-12
    tank = np.sin(2 * np.pi * F0 * t)
    output = clock(t, 0.5, low=-0.6, high=0.6, delay=shift)
    assert buffer.delay(t, tank, output, START, PERIOD, CYCLES) == pytest.approx(shift, abs=0.1e-12)
    late = clock(t, 0.5, low=-0.6, high=0.6, delay=shift + PERIOD / 2)
    assert buffer.delay(t, tank, -late, START, PERIOD, CYCLES) == pytest.approx(shift, abs=0.1e-12)
    say("a 23 ps shift reads 23 ps, also from the inverted output half a period later")


def test_capacitance_known(say):
    t = timebase()
    v = 0.43 + 0.225 * np.sin(2 * np.pi * F0 * t)
    i = 9e-15 * np.gradient(v, t)
    assert buffer.capacitance(t, v, i, F0, START, CYCLES) == pytest.approx(9e-15, rel=1e-3)
    assert buffer.capacitance(t, v, -i, F0, START, CYCLES) == pytest.approx(-9e-15, rel=1e-3)
    say("9 fF reads 9 fF, and a current of the wrong sign reads -9 fF")


def test_power_known(say):
    t = timebase()
    assert buffer.power(t, np.full_like(t, -5e-3), 1.2, START, PERIOD, CYCLES) == pytest.approx(6e-3)
    say("5 mA drawn from 1.2 V reads 6 mW")


# whole run and its worst picks


@pytest.mark.parametrize("duty_p, duty_n, top_p, top_n", [(0.48, 0.52, 1.15, 1.2), (0.52, 0.48, 1.2, 1.15)])
def test_figures_worst_picks(duty_p, duty_n, top_p, top_n, say):
    # the weaker side swings 0.05 to 1.15 V, centred on half the supply
    t = timebase()
    ckp = clock(t, duty_p, low=1.2 - top_p, high=top_p)
    ckn = clock(t, duty_n, low=1.2 - top_n, high=top_n, delay=PERIOD / 2)
    result = buffer.figures(run_waves(t, ckp, ckn), 1.2, F0, START, CYCLES)
    assert result["duty_pct_min"] == pytest.approx(48, abs=0.1)
    assert result["duty_pct_max"] == pytest.approx(52, abs=0.1)
    assert result["swing_pct"] == pytest.approx(100 * 1.1 / 1.2, abs=0.01)
    assert result["power_mw"] == pytest.approx(6.0)
    assert result["cin_inp_ff"] == pytest.approx(9.0, rel=1e-2)
    say(f"ckp {duty_p:.0%} to {top_p} V, ckn {duty_n:.0%} to {top_n} V: duty {result['duty_pct_min']:.1f} "
        f"to {result['duty_pct_max']:.1f} %, swing {result['swing_pct']:.2f} %")


def test_window_past_trace_fails():
    t = timebase(cycles=6)
    with pytest.raises(ValueError, match="run past"):
        buffer.swing(t, clock(t, 0.5), 1.2, START, PERIOD, CYCLES)


def test_nonfinite_trace_fails():
    t = timebase()
    v = clock(t, 0.5)
    v[100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        buffer.swing(t, v, 1.2, START, PERIOD, CYCLES)


def test_garbled_file_fails():
    with pytest.raises(ValueError, match="non-number"):
        read_wrdata(CASES / "buffer_garbled.txt", SAVES)


def test_missing_vector_fails():
    with pytest.raises(ValueError, match="missing vectors"):
        read_wrdata(CASES / "buffer_missing.txt", SAVES)
