# Phase push at the lock centre

The first injector pushed the phase at every pulse, even at the middle of the lock range, so the lock range was lopsided (+13.0 / −7.0 MHz at typical). The per-pulse map g(θ), the phase that each pulse takes from the tank against an identical tank left alone, had a mean of +0.10 rad at typical (a lag, hand runs at 50 steps a cycle with the tank loads as capacitors). After each pulse the tank amplitude drops by a third and its common mode rises about 29 mV, and both recover over about 1.5 ns.

An ideal conductance in place of the switch, with no gate capacitance, still lagged by 0.13 rad, so part of the push comes from the tank's own amplitude and common-mode recovery, which the injector can't remove. The rest comes from the switch's channel and its common-mode kick. An ideal complementary drive (vdd − pulse) on a 25 µm dummy channel at each tank node cut the mean from +0.100 to +0.018 rad with the 100 µm switch, and the same drive 10 ps late gave −0.020 rad with a larger restoring term.

The injector now has a 32 µm dummy on each tank node whose gate (pulse_b) is low while the pulse is high. pulse_b comes from an inverter on the pulse node in the pulse generator. The table gives the attempts at typical, 130 µm switch, 12 pulses, 50 steps a cycle.

| Attempt | Mean of g | Up / down |
|---|---|---|
| no dummies, driver scaled to the switch | +0.147 rad | 16.6 / 5.6 MHz |
| dummies, inverter 20/28 µm (pulse_b 23 ps late, half swing) | +0.128 rad | 16.0 / 6.5 MHz |
| dummies, inverter 40/40 µm (18 ps late) | +0.092 rad | 15.0 / 7.8 MHz |
| dummies, inverter 56/56 µm (16 ps late) | +0.068 rad | 13.6 / 8.5 MHz |
| NAND of the edge and the delay line (one stage early) | +0.381 rad | 34.2 / 2.8 MHz |

A complement that leads the pulse is far worse than one that lags it, so the inverter, which can only lag, is kept. The dummies add about 45 fF to each side of the tank, which lowers every band by about 1.5 %.
