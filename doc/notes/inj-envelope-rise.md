# Tank envelope rise after each pulse

What failed: on the extracted core at lock, each injection pulse raised the tank's differential envelope by about 6 % at typical, and the envelope then decayed back over about 1 ns. The design review (W4) read 8 % (426 to 459 mV) with another window, and this note's own reading is described below. Read from the tank, that is an AM sideband of −41 dBc at 250 MHz, against −71.7 dBc with the injector off and the samplers working. The switch's gate is a triangle that peaks near 0.89 V, so it has only about 0.1 V of overdrive, and a switch of that kind should take energy from the tank rather than add it.

Cause: the dummies' complement was late. pulse_b was the pulse inverted and fell through half the supply 17.7 ps after the pulse rose, near the pulse's peak. The switch alone, with its real drive, adds energy at every pulse (+4.4 % with the dummies removed), most likely through its channel charge, which returns to the two tank nodes unequally while the tank voltage is not zero. The dummies cancel that only when their channels form and vanish with the switch's. Driven late, they add to it instead.

Attempt: a NAND of refd and the inverted stop pulled pulse_b down from the reference edge, against the inverter's pull-up, so that pulse_b fell through half the supply as the pulse rose (commit e166f40). The inverted stop let it go one stage after the pulse ended, and the pulse node and its driver were unchanged. The envelope change fell to +1.1 % at typical, −0.6 % at ss and −1.3 % at ff, but the lock range fell with it, to +0.69 / −3.26 MHz at ss, so the change was taken out again (commit c6fb87e). The late complement is therefore still in the design.

## How it was read

Every run below is a hand deck built with the lock bench's own deck functions (loiva.lock.MapDeck, the pulsed deck with the pulse generator, injector, tank on the extracted core, divider, buffer and both samplers), at 100 time steps a 6 GHz cycle. The band is the one the lock bench picks near 6.0 GHz at a tuning voltage of 0.25 V, and the reference period is 24 times the period of the same tank left alone, so the free-running detuning is near zero. The tank is locked for 28 pulses. For each of the last 16 pulses the envelope is the mean of the last two peaks of outp − outn that end 30 ps before the pulse rises through half the supply, and of the first two peaks that start 30 ps after it falls. The table gives the mean change over those 16 pulses and the AM sideband of the envelope at 250 MHz over the same 16 periods. Lag is the time from the pulse's rise to pulse_b's fall, each through half the supply.

| Run, typical | Pulse width, peak | Lag | Envelope change | AM at 250 MHz |
|---|---|---|---|---|
| dummies driven as before (inverter on the pulse) | 36.7 ps, 0.895 V | +17.7 ps | +5.61 % (428 to 452 mV) | −41.3 dBc |
| dummies removed (diagnostic) | 36.8 ps, 0.868 V | | +4.43 % | −45.5 dBc |
| dummies on an ideal vdd − pulse (diagnostic) | 36.8 ps, 0.871 V | 0 | +0.25 % over the last 8 pulses | |
| dummies on the earlier of vdd − pulse and pulse_b (diagnostic) | 36.5 ps, 0.909 V | ideal fall, late rise | +1.58 % | −46.5 dBc |
| inverter of 84 µm NMOS and 28 µm PMOS, an earlier threshold | 37.7 ps, 0.875 V | +14.2 ps | +4.24 % | −43.1 dBc |
| added pull-down of pulse_b, NAND of refd and stop_n, 16 µm | 39.6 ps, 0.920 V | +17.3 ps | +4.73 % | −42.3 dBc |
| added PMOS pull-down of pulse_b on start_n and stop, 40 µm | 34.5 ps, 0.863 V | +19.0 ps | +4.93 % | −42.2 dBc |
| the same, 80 µm | 33.2 ps, 0.835 V | +22.4 ps | +4.45 % | −43.0 dBc |
| inverter driven from a copy of the switch's driver, 60 µm | 1.05 V | pulse_b only to 0.75 V | −2.14 % | |
| the same copy, 120 µm | 51.8 ps, 1.050 V | +21.5 ps | −0.83 % | −54.2 dBc |
| NAND of refd and the inverted stop, 48 and 64 µm (e166f40) | 38.3 ps, 0.906 V | −0.6 ps | +1.08 % | −47.1 dBc |

With the dummies removed, their 45 fF a side are gone, so the deck picks band 8 (6.025 GHz alone) in place of band 6 (5.991 GHz). The deck on the ideal complement locked slowly, from 271 to 339 degrees over the 28 pulses, so its mean over the last 16 pulses (−0.19 %) still holds the pull-in, and only its last pulses are given. The ideal-complement runs show the cause: the same switch and dummies add almost nothing once pulse_b falls on time, and the fall matters more than the rise.

The copy of the switch's driver (a second series pair on start_n and stop driving the inverter) did not make pulse_b earlier, since it waits for start_n as the pulse does. Taking the inverter's load off the pulse node raised the pulse to 1.05 V and widened it by 15 ps, so the envelope fell because the switch took more energy, not because of the dummies. At 60 µm the copy barely turned the dummies off. A NAND on stop_n ends before the pulse rises and loads the delay line, which sets the pulse width. A PMOS pull-down on start_n loads start_n and slows the pulse instead.

The sizes were set in a faster deck in which the tank is two ideal sine sources (as in the pulse generator timing bench), where the inverter alone gave a lag of +17.7 ps on the fall and +21.5 ps on the rise, as the full deck did. Cutting the driver to make room for a NAND in place of the inverter (four sizings in the faster deck) moved the centre hold 4 to 7 ps against the pulse centre, so the pulse node and its driver were left as they were.

## Corners

| Corner | Envelope change, inverter alone | Envelope change, e166f40 | AM, e166f40 | Lag, e166f40 |
|---|---|---|---|---|
| tt, band 6 | +5.61 % (−41.3 dBc, lag +17.7 ps) | +1.08 % | −47.1 dBc | −0.6 ps |
| ss, band 3 | +5.63 % (−41.0 dBc, lag +24.1 ps) | −0.58 % (−0.86 % at the last pulse) | −61.9 dBc | −1.7 ps |
| ff, band 9 | +3.36 % (−47.1 dBc, lag +13.1 ps) | −1.26 % | −65.0 dBc | +1.2 ps |

At ss the pulse is 50.1 ps wide with the inverter alone and 52.2 ps with e166f40, and with e166f40 the tank was still pulling in over the last 16 pulses (its phase at the pulse moved 8.5 degrees), so the change is given at the last pulse too. At ss and ff the envelope falls a little at each pulse with e166f40, which is the energy that the switch takes.

## Lock range with the complement on time

The lock bench was run with e166f40, at tt with `signoff sim signoff/loiva.toml lock --corner tt` and at ss with the same bench script and cells in a private configuration. Both used the extracted core and the schematic of every other block. The figures before the change are the datasheet's.

| Row | tt before | tt, e166f40 | ss before | ss, e166f40 |
|---|---|---|---|---|
| lock_up | 12.00 MHz | 8.27 MHz | 5.05 MHz | 0.69 MHz, not met |
| lock_down | 9.12 MHz | 6.00 MHz | 6.60 MHz | 3.26 MHz, not met |
| push | | +0.029 rad | | −0.032 rad |
| quad_delay | 41.6 to 45.5 ps | 41.6 to 46.4 ps | 50.2 to 54.5 ps | 50.9 to 56.1 ps |
| hold_drift | 4.70 ps | 6.31 ps | 0.41 ps | 0.31 ps |
| hold_skew | 140.0 mV | 255.9 mV | 132.4 mV | 243.5 mV |
| detector_wrong | 1 | 1 | 0 | 0 |

This suggests that the late dummies' charge gave a large part of the phase step of each pulse, most of all at ss, where the switch's gate reaches only 0.86 V and the switch barely conducts. With the dummies on time only the switch's conductance pulls the phase, and the map's amplitude at ss was 0.052 rad. The lock bench at ff was not run.

## What it would take

The complement's timing is the cause of the rise, and e166f40 shows that a timed complement removes it. It can go back in once the switch's conductance gives the lock range on its own, which needs more overdrive than the present triangle of about 0.1 V. Narrow full-swing pulses do that: in the ideal-gate decks of the design review (W4), pulses of 24 and 14 ps at the present lock range took 2 % and 0.9 % of the tank's energy a pulse, against 6 % for the present width. A wider switch at the present drive does not do it: with e166f40, a 260 µm switch and 64 µm dummies at ss, the gate's peak fell to 0.74 V, the tank reached only 5.842 GHz in band 0, the lock bench's map (run in a private configuration) did not hold lock at zero detuning, and the envelope deck did not lock in 28 pulses. The rise of pulse_b in e166f40 still followed the pulse's fall by about 30 ps in the faster deck at typical, since the inverted stop comes one stage after stop. With an ideal fall and the old rise, the envelope rose 1.58 %, so the rise is worth about half a percent.
