# Hold drift with the trimmed injector: the zero follows the switch's strength

These runs use the injector in four equal slices with the lock bench's strength trim of commit acb2ad1 on main (kept aside by e35b698; doc/notes/strength-trim-kept-aside.md). With three of four slices at tt, the centre front end holds 1.7 to 2.2 ps before the pulse centre at every temperature, while the phase-response zero lies 7.3 ps after it at −40 °C, 6.3 ps at 27 °C and 2.1 ps at 125 °C. hold_drift is 4.8 ps from maps of the corner's length (5.15 ps as the bench prints it), and detector_zero_end is 0.35 at 125 °C (0.30 as printed). The end maps' length, the hold instant, the band and the sampler's amplitude are not the cause. The zero moves because the per-pulse step is the sum of parts with different zeros, and only the switch's conduction grows with temperature.

## Runs

All at tt, schematic with the extracted core, one ngspice thread a run, at most two runs at once.

| Run | What |
|---|---|
| build/run_hold_lock_tt | `signoff sim signoff/loiva.toml lock --corner tt -j 1` (cpu_s 1900) |
| build/run_hold_end | the bench's end decks lengthened to 13 pulses, quiet and pulsed, at −40 and 125 °C; the pulsed decks, and a copy of the 27 °C one, save each switch slice's channel current |
| build/run_hold_band | the 125 °C end in band 6 in place of band 5, with its own probe (8 pulses) |
| build/run_hold_dummy | the bench's 8-pulse pulsed decks at −40 and 125 °C with the dummies' gates held at vdd, against the bench's quiet decks |

The figures below are fits of these runs' waves with loiva/lock.py's own functions (fit_map, lock_range, held_phase, hold_skew, detector_zero), from scripts in build/run_hold_analysis, which are not committed.

## The bench at tt

build/run_hold_lock_tt, three slices (range 15.695 MHz in all at 27 °C):

| Temperature | Map | Zero | Centre hold | Skew | Push | Range up / down | Tank | Pulse |
|---|---|---|---|---|---|---|---|---|
| −40 °C | 7 points, 2 harmonics | +7.22 ps | −1.97 ps | −9.19 ps | +0.0176 rad | 8.062 / 6.659 MHz | 0.492 V | 36.4 ps |
| 27 °C | 12 points, 3 harmonics | +6.31 ps | −2.20 ps | −8.51 ps | +0.0187 rad | 8.592 / 7.103 MHz | 0.429 V | 37.4 ps |
| 125 °C | 7 points, 2 harmonics, band 5 | +1.97 ps | −2.07 ps | −4.04 ps | +0.0453 rad | 11.215 / 7.606 MHz | 0.341 V | 40.9 ps |

hold_drift 5.15 ps, skew_mv 164.1, detector_wrong 1 (125 °C, slow side), detector_zero_end −0.3033 hot and +0.0716 cold. These repeat the figures of inj-slices.md.

## Candidates ruled out

**(a) The end maps' length.** The 13-pulse end runs repeat the bench's first seven points to four decimals. Zero and skew from each fit:

| Temperature | Zero, 7 points 2 harmonics | Zero, 12 points 3 harmonics | Spread | Skew, short / long |
|---|---|---|---|---|
| −40 °C | +7.21 ps | +7.34 ps | 0.13 ps | −9.18 / −9.07 ps |
| 27 °C | +6.26 ps (first 7 of the corner's map) | +6.31 ps | 0.05 ps | −8.75 / −8.51 ps |
| 125 °C | +1.97 ps | +2.07 ps | 0.10 ps | −4.04 / −4.31 ps |

With the long maps, hold_drift is 4.77 ps and detector_zero_end is +0.068 cold and −0.350 hot. The shorter fit accounts for 0.4 ps of the 5.15. The held-voltage fit moves more than the zero between the two lengths (0.24 ps at −40 °C, 0.17 ps at 125 °C). A 13-pulse end map costs about 170 to 280 s more per end (quiet 335 and 328 s, pulsed 378 and 305 s, against 229 and 219 s, 205 and 241 s at 8 pulses, at −40 and 125 °C), so about 450 s a run. The long runs went two at once, and the pulsed ones saved the switch currents as well. It does not change the verdict, and the end maps stay as they are. The 6.5 ps spread that V5 recorded at ff, −40 °C was not rerun here.

**(b) The hold instant.** Against the pulse's half-supply centre, the held-voltage fit puts the hold at −1.73, −2.20 and −2.24 ps (long maps), and trkc falls through vdd/2 at +4.34, +3.48 and +2.21 ps. The hold moves 0.5 ps, and the zero 5.3 ps.

**(c) The amplitude through the sampler.** hold_drift is a time figure, and the held curve's phase does not follow the swing (0.49 V cold, 0.34 V hot; the hold above). The offset of the held curve is +2.8, +3.8 and −0.7 mV. With the hold moved onto the zero at every temperature and the voltage trim found at 27 °C, detector_zero_end would be +0.004 cold and +0.028 hot, so the amplitude and offset leave at most 0.03.

**The band.** At 125 °C the bench takes band 5 (5.998 GHz), and the other temperatures take band 6. In band 6 (5.957 GHz, build/run_hold_band) the zero is +2.16 ps against +1.97 ps from the same 7-point fit.

## Cause: the parts of the per-pulse step

Each slice's saved channel current i, integrated against the tank phase ψ over a pulse (g = ∫ i cos ψ dt / (C V), C from the 1.0 nH coil), gives the switch's own share of the map. The dummy runs give the share of the dummies' switching as the difference. The rest is what remains with the dummies held on, less the switch's share. First harmonics of 7-point two-harmonic fits, where "zero" is the time after the pulse centre at which that part alone would cross its middle:

| Part | −40 °C | 125 °C |
|---|---|---|
| switch channel current | 0.047 rad, zero −0.60 ps | 0.103 rad, zero −0.57 ps |
| dummies' switching | 0.123 rad, zero −1.52 ps | 0.126 rad, zero −1.52 ps |
| rest (with the dummies held on, less the switch) | 0.087 rad, zero +22.2 ps | 0.065 rad, zero +22.3 ps |
| map as built | 0.175 rad, zero +5.49 ps | 0.227 rad, zero +2.70 ps |

At 27 °C the switch's share has its zero at −0.60 ps (build/run_hold_end, pulsed_+27_s3_p13, a first-harmonic fit to 12 points). None of the parts moves in time. The rest is almost all cos 2θ, a quarter of the map's period away from the injection. The zero sits where it balances the in-phase parts. The switch's conduction share grows 2.2 times from −40 to 125 °C, while the dummies' share stays the same and the rest falls by a quarter, so the zero moves toward the switch's own instant. The second harmonics add to the move: the full zeros are +7.21 and +1.97 ps. With the dummies held on, the range halves (3.91 / 3.49 MHz at −40 °C, 5.67 / 3.47 MHz at 125 °C), and the zero lies at +17.1 and +8.9 ps. By arithmetic on these fits, not simulated: with half the rest, the zero would drift 1.1 ps. Moving the dummies' edges in time does not help: with their part turned 2 to 12 ps earlier, the drift stays at 4.0 to 5.3 ps. The rest's origin was not isolated. It is carried neither by the switch's channel current nor by the dummies' switching. Candidates are the switch's channel charge and gate coupling (terminal currents outside the channel current) and the pulse's common-mode kick through the oscillator pair.

The earlier note (lock-hold-drift.md) put the move on the push. The push does grow with the strength (0.018 to 0.045 rad), but it is the strength that moves the zero, not the push. That also fits the corners of lock-detector-attempts.md (whole injector): ff, the strongest, has its zero near the switch's own instant (−1.0 to −2.2 ps), and ss, the weakest, has it latest (+7.2 to +9.5 ps).

## What would meet hold_drift ≤ 1 ps and detector_zero_end ≤ 0.08 at tt

From the long maps, with the hold moved in time and the voltage trim found at 27 °C (arithmetic on the fits, not simulated):

| Hold | Skew −40 / 27 / 125 °C | hold_drift | zero_end cold / hot |
|---|---|---|---|
| as built | −9.07 / −8.51 / −4.31 ps | 4.77 ps | +0.068 / −0.350 |
| time trim found at 27 °C, +8.51 ps at every temperature | −0.56 / 0.00 / +4.20 ps | 4.77 ps | +0.033 / −0.215 |
| following 60 % of the zero's move | −0.22 / 0.00 / +1.68 ps | 1.90 ps | +0.016 / −0.069 |
| following 80 % | −0.11 / 0.00 / +0.84 ps | 0.95 ps | +0.010 / −0.020 |
| time trim searched at each temperature, 1 ps steps | within ±0.5 ps | ≤ 1 ps | worst +0.057 |

- A time trim of the centre hold found once, at the corner's temperature, needs to reach about +8.5 ps at tt. It meets neither row, since it moves the hold alike at both ends. The 20 µm gate load of lock-detector-attempts.md moved the hold 2.04 ps at −40 °C and 1.80 ps at 125 °C. Scaled to 8.5 ps, it would take about 1 ps off the drift (linear scaling, not run).
- Both rows need the hold to move with the zero: 3.8 ps or more earlier relative to the pulse from −40 to 125 °C, against 0.5 ps now. Most of that move lies between 27 and 125 °C (the zero moves 1.0 ps from −40 to 27 °C and 4.2 ps from 27 to 125 °C). A hold path timed by something that follows the switch's conduction would do this, such as a replica of a switch slice in the centre branch. Either of two other routes would also serve: a time trim searched again in lock when the temperature moves, or an injector whose parts all share one zero. Neither is designed or checked.
- A longer end map does not help (candidate a).
