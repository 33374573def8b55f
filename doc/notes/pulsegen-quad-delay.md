# Quadrature delay at the slow corner

The quadrature front end must hold 25 to 58 ps after the centre front end at every corner and at both temperature ends. With the pulse generator's hold device and the smaller bank in the design, the lock bench read 54.99 to 58.42 ps at ss, so the row failed at 125 °C (private run blocks_lock_ss, schematic). At typical it read 44.53 to 47.48 ps and at ff 37.98 to 45.39 ps (blocks_lock_tt and blocks_lock_ff).

## Cause

The quadrature drive is two inverters behind the centre tap's node centre_n. Their first stage, quad_a, drives the gate of the second, and the second's 35.2 µm pull-up was sized as the start inverter's. That pull-up only resets quad_n between pulses, 2 ns away from any timed edge, but its gate is about a third of the gate load on quad_a, whose rising edge is the slower of the two stages. At ss and 125 °C the two stages take 70.4 ps from the fall of centre_n to the fall of quad_n, against 50.7 ps at typical.

## Fix

Since commit 6c28b58 on main the second stage's pull-up is 17.6 µm. The centre branch and the load on centre_n don't change, so the centre front end holds where it did.

Hand decks of the pulse generator, the injector and both samplers, with the tank as a 6.0 GHz sine of 0.15 V a side through 30 Ω, gave the spacing of the two front ends' falling gate edges (schematic, 5 pulses, 100 steps a cycle):

| Corner | Committed | Pull-up 17.6 µm |
|---|---|---|
| ss, 125 °C | 58.76 ps | 53.23 ps |
| tt, 27 °C | 42.81 ps | 38.73 ps |
| ff, −40 °C | 32.30 ps | 29.26 ps |

The slower reset of quad_n ends the quadrature hold 17 ps later at ss and 9 ps later at ff, about 0.4 ns after the falling reference edge. The front end then tracks for 1.4 ns before the next pulse, so this costs nothing.

## Bench runs

The lock bench on a private copy of the circuits with the change:

| Corner | Quad delay before | Quad delay with the change | Run |
|---|---|---|---|
| ss | 54.99 to 58.42 ps | 50.01 to 54.74 ps | blocks_quad_lock_ss |
| tt | 44.53 to 47.48 ps | 41.38 to 45.30 ps | blocks_quad_lock_tt |
| ff | 37.98 to 45.39 ps | 36.55 to 43.02 ps | blocks_quad_lock_ff |

The other rows of the lock bench moved by little. The figures in brackets come from the runs of the committed circuits, blocks_lock_ss, blocks_lock_tt and blocks_lock_ff.

| Corner | Range up / down | Hold skew | Hold drift |
|---|---|---|---|
| ss | 4.509 / 7.002 MHz (4.533 / 7.033) | 86.6 and 134.0 mV (84.9 and 129.9) | 0.29 ps (0.18) |
| tt | 11.209 / 9.986 MHz (11.108 / 9.916) | 55.0 to 134.8 mV (55.9 to 138.3) | 3.59 ps (3.73) |
| ff | 25.674 / 12.230 MHz (25.607 / 12.262) | 25.2 and 37.9 mV (26.0 and 36.6) | 1.22 ps (1.10) |

The centre front end's hold skew misses at −40 °C at ss and at tt with or without the change (lock-slow-corner.md). The quadrature branch does not set it.

## Status

These runs used the smaller bank, the varactor tap and the pulse node hold of tank-span-drift.md and inj-phase-push.md. That change, with the quadrature pull-up of this note, entered the design in commit 464e76f on main, was taken out in ce63654 because with it every decision of the loop bench stepped up at every corner (loop-decision-sign.md), and was brought back in c558bbf.
