# Centre hold against the phase-response zero

The lock bench's hold_skew row misses at tt and ss. With the quadrature change of pulsegen-quad-delay.md the centre front end holds 6.7 to 7.8 ps before the phase-response zero at tt and ss, and 0.5 to 1.7 ps after it at ff (runs blocks_quad_lock_tt, blocks_quad_lock_ss and blocks_quad_lock_ff, schematic). The circuit is unchanged in this revision, since no delay tried so far meets the row at all three corners.

## How much delay the row allows

If you shift the centre hold by a delay and read the held voltage off each run's map and held-voltage fit, the row is met within these delays.

| Corner and temperature | Now | Delay that centres it | Delay that meets 90 mV |
|---|---|---|---|
| tt, 27 °C | 98.0 mV | 6.4 ps | 0.5 to 12.2 ps |
| tt, −40 °C | 134.8 mV | 7.7 ps | 2.6 to 12.8 ps |
| tt, 125 °C | 55.0 mV | 4.4 ps | −2.8 to 11.7 ps |
| ss, 125 °C | 86.6 mV | 7.5 ps | −0.3 to 15.0 ps |
| ss, −40 °C | 134.0 mV | 8.0 ps | 2.7 to 13.4 ps |
| ff, −40 °C | 37.9 mV | −2.0 ps | at most 2.7 ps |
| ff, 125 °C | 25.2 mV | −1.9 ps | at most 4.9 ps |

The zero lies 6 to 10 ps later at tt and ss than at ff, so one delay can't centre all three corners. A delay of about 3 ps at tt and ss and at most 2.7 ps at ff at −40 °C meets the row everywhere, and only if the delay is about the same at both temperature ends. The margin at tt and ff at −40 °C is then a few millivolts.

## Hand decks

Hand decks of the pulse generator, the injector and both samplers, with the tank as a 6.0 GHz sine of 0.15 V a side through 30 Ω, gave the fall of trkc at half the supply after the pulse centre (schematic, 5 pulses, 100 steps a cycle).

| Change | tt, 27 °C | ss, 125 °C | ff, −40 °C | ff, 125 °C |
|---|---|---|---|---|
| none | 4.1 ps | 6.4 ps | 2.6 ps | 0.9 ps |
| 16 µm gate load on hold_c | 5.3 ps | | | |
| 28 µm gate load on hold_c | 6.1 ps | | | |
| 40 µm gate load on hold_c | 6.9 ps | 10.2 ps | 4.9 ps | 3.4 ps |
| xcp at 110 µm | 1.6 ps | | | |
| xcns at 6 µm | 4.7 ps | | | |
| centre tap pull-down at 18 µm | 10.6 ps | | 7.4 ps | |

A smaller xcp moves the hold earlier, not later, because it takes gate load off centre_n, and it brings the quadrature hold 5 ps sooner as well. A gate load on hold_c leaves centre_n and the trkc edge as they are, so it was tried first. A weaker centre tap delays the quadrature hold with the centre hold.

## Gate load on hold_c on the lock bench

An NMOS of 44 µm with its gate on hold_c and its other terminals on vss was run on the lock bench at each corner (runs centre_lock_tt, centre_lock_ss and centre_lock_ff, schematic).

| Corner | Temperature | Centre hold moved | Hold skew | Quad delay |
|---|---|---|---|---|
| tt | 27 °C | +6.47 ps | 2.2 mV (98.0) | 35.66 ps |
| tt | −40 °C | +5.11 ps | 41.2 mV (134.8) | 35.58 ps |
| tt | 125 °C | +1.84 ps | 36.9 mV (55.0) | 42.67 ps |
| ss | 125 °C | +3.37 ps | 47.7 mV (86.6) | 50.22 ps |
| ss | −40 °C | +5.29 ps | 42.9 mV (134.0) | 44.05 ps |
| ff | −40 °C | +2.97 ps | 92.6 mV (37.9) | 32.88 ps |
| ff | 125 °C | +2.44 ps | 64.9 mV (25.2) | 40.24 ps |

| Corner | Range up / down | Hold drift |
|---|---|---|
| tt | 11.235 / 10.071 MHz (11.209 / 9.986) | 0.35 ps (3.59) |
| ss | 4.549 / 6.829 MHz (4.509 / 7.002) | 1.77 ps (0.29) |
| ff | 25.506 / 11.912 MHz (25.674 / 12.230) | 0.77 ps (1.22) |

The figures in brackets are those of the blocks_quad_lock runs. The bench moves the hold about twice as far as the hand decks at tt, and the delay is larger at −40 °C than at 125 °C at every corner. At tt that happens to follow the zero, so tt now meets both hold_skew and hold_drift. At ss it doesn't, so hold_drift grows from 0.29 to 1.77 ps and misses. At ff and −40 °C the hold moves 2.97 ps and hold_skew misses by 2.6 mV. The gate load was not adopted.

A smaller gate load would bring ff back within 90 mV but would still leave ss with most of the added drift. The next candidate is a weaker centre tap pull-down. Its delay should follow the gate delay that sets the pulse width, and the pulse is wider at 125 °C than at −40 °C at every corner (39.8 against 35.4 ps at tt). It moves the quadrature hold as well, so quad_delay stays near its present value. Its lock bench runs with a 20 µm pull-down are centre_tap_lock_tt, centre_tap_lock_ss and centre_tap_lock_ff.

With the pull-down at 20 µm the centre hold moved 3.99 ps at ss and 125 °C and 4.00 ps at −40 °C (run centre_tap_lock_ss). hold_skew read 39.9 and 74.5 mV, hold_drift 0.72 ps and quad_delay 50.41 to 54.59 ps. At ff the hold moved 2.25 ps at −40 °C and 2.72 ps at 125 °C (run centre_tap_lock_ff), but the map at 125 °C put the zero 5.2 ps earlier than before, so hold_skew read 75.4 and 130.6 mV and hold_drift 4.78 ps. That 125 °C map comes from the shorter fit of 7 pulses, whose error at ff is several picoseconds (lock-hold-drift.md).

## Status

These runs used the smaller bank, the varactor tap and the pulse node hold of tank-span-drift.md and inj-phase-push.md. That change, with the lock bench runs that this note starts from, entered the design in commit 464e76f on main, was taken out in ce63654 because with it every decision of the loop bench stepped up at every corner (loop-decision-sign.md), and was brought back in c558bbf.
