# Detector sign at tt, ss and ff: attempts in the centre hold timing

The lock bench's detector_wrong row (lock-detector-both-sides.md) counts the centre and quad decisions of the wrong sign 2 LSB either side of the lock centre, with the trim that nulls the centre held voltage at the corner's temperature, at the corner and both temperature ends. This note records three designs of the pulse generator's centre hold on that row at tt, ss and ff. Attempt 1 is the committed design, whose circuits last changed in commit 8c19307. Attempts 2 and 3 each change one device of loiva_pulsegen. Neither meets the row at ff, so neither was adopted, and loiva_pulsegen stays as committed.

All runs are schematic, lock bench, with benches/lock.py as in commit 88ee47e, one run a corner and one ngspice thread a run. The corner's map runs at −40 °C for ff, 27 °C for tt and 125 °C for ss, so ff's trim is found cold and ss's hot.

## The attempts

| Attempt | Change | Runs |
|---|---|---|
| 1 | none (committed design) | build/run_det_base_tt, build/run_det_base_ss, build/run_det_base_ff |
| 2 | an NMOS of 20 µm (5 fingers of 4 µm) with its gate on hold_c and its other terminals on vss | build/run_det_a2_tt, build/run_det_a2_ss, build/run_det_a2_ff |
| 3 | the centre tap pull-down xcentren at 20 µm (5 fingers of 4 µm) in place of 22 µm | build/run_det_a3_tt, build/run_det_a3_ss, build/run_det_a3_ff |

The tt figure that lock-detector-both-sides.md gives (run build/run_lock) came from the circuits of 88ee47e, before the bank's gate RC. build/run_det_base_tt repeats it on the committed circuits and gives the same verdict: the slow side at 125 °C wrong, with the zero 2.86 LSB below the centre in both runs.

Attempt 2 was sized from the 44 µm gate load's figures in pulsegen-centre-hold.md before the ss and ff runs of attempt 1 were in. At tt the trimmed residue at 125 °C had to fall from about +32 mV to within ±22 mV. Scaled linearly from the 44 µm moves and the held amplitudes of build/run_lock, a gate load between 13 and 48 µm does that, and about 30 µm nulls it. The 44 µm load moved the ff hold 3.0 ps at −40 °C and took hold_skew past 90 mV there, so 20 µm was taken, under half of it, to keep the ff move small. Attempt 3 is the 20 µm pull-down of the earlier centre_tap_lock runs, whose delay follows the pulse width over temperature. It moved the ss hold 4.0 ps at both ends in those runs.

## Figures at each corner

| Attempt | Corner | detector_wrong | zero_end cold / hot | hold_skew (−40, 27, 125 °C) | hold_drift | quad_delay (−40, 27, 125 °C) | lock_up / lock_down |
|---|---|---|---|---|---|---|---|
| 1 | tt | 1 | +0.0495 / −0.1657 | 126.8, 94.6, 51.9 mV | 3.27 ps | 41.22, 43.02, 45.29 ps | 10.964 / 10.337 MHz |
| 1 | ss | 0 | +0.1344 / corner | 130.5, –, 85.3 mV | 0.24 ps | 49.95, –, 54.72 ps | 4.378 / 7.107 MHz |
| 1 | ff | 1 | corner / +0.1420 | 43.7, –, 8.8 mV | 4.27 ps | 36.46, –, 43.07 ps | 25.111 / 13.124 MHz |
| 2 | tt | 0 | +0.0916 / −0.0393 | 92.3, 41.9, 35.9 mV | 3.11 ps | 38.85, 39.15, 43.09 ps | 10.926 / 10.416 MHz |
| 2 | ss | 0 | +0.1838 / corner | 97.5, –, 50.2 mV | 1.16 ps | 47.53, –, 51.31 ps | 4.330 / 7.010 MHz |
| 2 | ff | 1 | corner / +0.2282 | 77.1, –, 4.2 mV | 5.52 ps | 34.33, –, 42.48 ps | 25.160 / 13.059 MHz |
| 3 | tt | 1 | +0.0394 / −0.1510 | 79.6, 55.0, 14.9 mV | 3.48 ps | 41.03, 42.77, 44.73 ps | 10.800 / 10.283 MHz |
| 3 | ss | 0 | +0.0571 / corner | 65.9, –, 45.0 mV | 0.12 ps | 49.94, –, 55.12 ps | 4.394 / 7.165 MHz |
| 3 | ff | 1 | corner / +0.2100 | 88.7, –, 25.3 mV | 4.26 ps | 35.63, –, 41.85 ps | 24.862 / 13.003 MHz |

The zero_end figures are in half lock ranges, and "corner" marks the end that the corner's own map covers. lock_up and lock_down are the corner's map, and every attempt meets their 4 MHz rows at all three corners. lock_up at ss (4.33 to 4.39 MHz) stays below the design aim of 6 MHz in all three. quad_delay stays inside 25 to 58 ps everywhere. hold_skew misses its 90 mV row at tt and ss in attempts 1 and 2, and attempt 3 meets it at all three corners, with 88.7 mV at ff and −40 °C. hold_drift misses its 1 ps row at tt and ff in every attempt, and at ss in attempt 2. No row gates zero_end yet. Against the plan's budget of 0.08, the larger end meets it only at ss in attempt 3 (0.0571).

## Decisions on both sides

The held voltages are at the comparator input, in the frame of outp − outn, and the centre's is given after the trim. A fast tank must give samp 0, quad 1, e 1 and a slow one samp 1, quad 1, e 0. The last column is where the trimmed centre held voltage crosses zero, from the two sides' values, in LSB from that temperature's lock centre. A side's centre decision is wrong when the zero lies more than 2 LSB out on that side.

| Attempt | Corner | °C | Slow: centre, quad held | samp quad e | Fast: centre, quad held | samp quad e | Zero |
|---|---|---|---|---|---|---|---|
| 1 | tt | 27 | −30.89, +281.70 mV | 1 1 0 | +34.30, +294.51 mV | 0 1 1 | −0.10 LSB |
| 1 | tt | −40 | −64.11, +286.39 mV | 1 1 0 | +36.30, +314.99 mV | 0 1 1 | +0.55 LSB |
| 1 | tt | 125 | +9.54, +224.89 mV | 0 1 1, wrong | +53.94, +225.26 mV | 0 1 1 | −2.86 LSB |
| 1 | ss | 125 | −33.32, +235.85 mV | 1 1 0 | +37.57, +220.16 mV | 0 1 1 | −0.12 LSB |
| 1 | ss | −40 | −62.57, +318.07 mV | 1 1 0 | +18.02, +315.39 mV | 0 1 1 | +1.11 LSB |
| 1 | ff | −40 | −28.15, +295.08 mV | 1 1 0 | +31.56, +300.83 mV | 0 1 1 | −0.11 LSB |
| 1 | ff | 125 | −47.58, +179.84 mV | 1 1 0 | −18.98, +180.64 mV | 1 1 0, wrong | +4.65 LSB |
| 2 | tt | 27 | −31.09, +278.05 mV | 1 1 0 | +33.72, +291.70 mV | 0 1 1 | −0.08 LSB |
| 2 | tt | −40 | −82.27, +280.65 mV | 1 1 0 | +21.69, +311.12 mV | 0 1 1 | +1.17 LSB |
| 2 | tt | 125 | −13.52, +223.45 mV | 1 1 0 | +27.49, +224.80 mV | 0 1 1 | −0.68 LSB |
| 2 | ss | 125 | −31.64, +236.77 mV | 1 1 0 | +35.04, +222.10 mV | 0 1 1 | −0.10 LSB |
| 2 | ss | −40 | −78.84, +316.09 mV | 1 1 0 | +9.82, +314.70 mV | 0 1 1 | +1.56 LSB |
| 2 | ff | −40 | −25.31, +293.61 mV | 1 1 0 | +28.45, +300.33 mV | 0 1 1 | −0.12 LSB |
| 2 | ff | 125 | −61.49, +177.89 mV | 1 1 0 | −33.23, +178.90 mV | 1 1 0, wrong | +6.70 LSB |
| 3 | tt | 27 | −30.32, +296.96 mV | 1 1 0 | +33.28, +304.20 mV | 0 1 1 | −0.09 LSB |
| 3 | tt | −40 | −59.24, +304.89 mV | 1 1 0 | +38.96, +324.61 mV | 0 1 1 | +0.41 LSB |
| 3 | tt | 125 | +6.42, +233.81 mV | 0 1 1, wrong | +49.22, +230.24 mV | 0 1 1 | −2.60 LSB |
| 3 | ss | 125 | −33.55, +228.27 mV | 1 1 0 | +36.97, +202.51 mV | 0 1 1 | −0.10 LSB |
| 3 | ss | −40 | −49.13, +315.27 mV | 1 1 0 | +31.31, +299.73 mV | 0 1 1 | +0.44 LSB |
| 3 | ff | −40 | −26.65, +310.89 mV | 1 1 0 | +29.46, +313.41 mV | 0 1 1 | −0.10 LSB |
| 3 | ff | 125 | −52.32, +190.18 mV | 1 1 0 | −27.20, +189.70 mV | 1 1 0, wrong | +6.33 LSB |

## Hold instants

The zero of the phase response is the centre hold less the skew. The held amplitude is the first-harmonic amplitude of the centre held voltage at the comparator input. The residue is the trimmed centre held voltage at the lock centre, the mean of the two sides. The slope is the change of the trimmed centre held voltage per LSB, from the two sides.

| Attempt | Corner | °C | Centre hold | Moved | Zero | Skew | Held amplitude | Residue | Slope |
|---|---|---|---|---|---|---|---|---|---|
| 1 | tt | 27 | −1.73 ps | | +4.77 ps | −6.50 ps | 300 mV | +1.7 mV | 16.30 mV/LSB |
| 1 | tt | −40 | −1.23 ps | | +5.96 ps | −7.19 ps | 322 mV | −13.9 mV | 25.10 mV/LSB |
| 1 | tt | 125 | −1.61 ps | | +2.30 ps | −3.91 ps | 238 mV | +31.7 mV | 11.10 mV/LSB |
| 1 | ss | 125 | −0.22 ps | | +7.16 ps | −7.38 ps | 238 mV | +2.1 mV | 17.72 mV/LSB |
| 1 | ss | −40 | +1.88 ps | | +9.50 ps | −7.62 ps | 306 mV | −22.3 mV | 20.15 mV/LSB |
| 1 | ff | −40 | +1.20 ps | | −0.97 ps | +2.17 ps | 320 mV | +1.7 mV | 14.93 mV/LSB |
| 1 | ff | 125 | −4.32 ps | | −2.22 ps | −2.10 ps | 196 mV | −33.3 mV | 7.15 mV/LSB |
| 2 | tt | 27 | +1.73 ps | +3.46 ps | +4.83 ps | −3.10 ps | 297 mV | +1.3 mV | 16.20 mV/LSB |
| 2 | tt | −40 | +0.81 ps | +2.04 ps | +6.24 ps | −5.43 ps | 329 mV | −30.3 mV | 25.99 mV/LSB |
| 2 | tt | 125 | +0.19 ps | +1.80 ps | +2.51 ps | −2.32 ps | 215 mV | +7.0 mV | 10.25 mV/LSB |
| 2 | ss | 125 | +2.62 ps | +2.84 ps | +7.04 ps | −4.42 ps | 216 mV | +1.7 mV | 16.67 mV/LSB |
| 2 | ss | −40 | +4.00 ps | +2.12 ps | +9.59 ps | −5.59 ps | 326 mV | −34.5 mV | 22.16 mV/LSB |
| 2 | ff | −40 | +2.99 ps | +1.79 ps | −0.82 ps | +3.81 ps | 292 mV | +1.6 mV | 13.44 mV/LSB |
| 2 | ff | 125 | −3.92 ps | +0.40 ps | −2.21 ps | −1.71 ps | 192 mV | −47.4 mV | 7.07 mV/LSB |
| 3 | tt | 27 | +0.98 ps | +2.71 ps | +4.88 ps | −3.90 ps | 286 mV | +1.5 mV | 15.90 mV/LSB |
| 3 | tt | −40 | +1.62 ps | +2.85 ps | +6.09 ps | −4.47 ps | 306 mV | −10.1 mV | 24.55 mV/LSB |
| 3 | tt | 125 | +1.35 ps | +2.96 ps | +2.34 ps | −0.99 ps | 226 mV | +27.8 mV | 10.70 mV/LSB |
| 3 | ss | 125 | +3.47 ps | +3.69 ps | +7.30 ps | −3.83 ps | 231 mV | +1.7 mV | 17.63 mV/LSB |
| 3 | ss | −40 | +5.82 ps | +3.94 ps | +9.53 ps | −3.71 ps | 296 mV | −8.9 mV | 20.11 mV/LSB |
| 3 | ff | −40 | +3.66 ps | +2.46 ps | −0.93 ps | +4.59 ps | 298 mV | +1.4 mV | 14.03 mV/LSB |
| 3 | ff | 125 | −1.66 ps | +2.66 ps | −2.00 ps | +0.34 ps | 176 mV | −39.8 mV | 6.28 mV/LSB |

The gate load moves the hold at the corner's own temperature more than at the other ends: 3.46 against 2.04 and 1.80 ps at tt, 2.84 against 2.12 ps at ss, and 1.79 against 0.40 ps at ff. The corner's map comes from 12 pulses and a three-harmonic fit, the ends' from 7 pulses and two harmonics. These runs can't tell whether the smaller move at the ends is real or comes from the shorter fits. The pull-down moves the hold alike at both ends of every corner, within 0.3 ps.

## Why each corner misses or meets

At tt the zero moves from 4.77 ps after the pulse centre at 27 °C to 2.30 ps at 125 °C, while the committed hold stays within 0.5 ps. The trim found at 27 °C therefore leaves +31.7 mV at the hot centre, against ±22.2 mV (2 LSB at 11.10 mV/LSB). Attempt 2 moves the hold 3.46 ps at 27 °C and 1.80 ps at 125 °C, which follows the zero's direction, and the hot residue falls to +7.0 mV. Attempt 3 moves the hold about 2.8 ps at all three temperatures. A uniform delay changes the residue only through the amplitude difference between 27 and 125 °C (286 against 226 mV), so the residue fell only 3.9 mV, to +27.8 mV, and the slow side stays wrong.

At ss the range is narrow (half range 5.7 MHz at 125 °C, 6.5 MHz at −40 °C), so 2 LSB is a quarter of it and the cold end allows about ±40 mV. Every attempt is right there. The largest residue is attempt 2's −34.5 mV, because the gate load moves the 125 °C hold, whose voltage the trim takes, more than the −40 °C hold.

At ff the trim is found at −40 °C, where the committed hold is 2.17 ps after the zero, and it nulls +27.3 mV. At 125 °C the held amplitude is 196 mV against 320 mV (the tank's own amplitude falls from 0.512 to 0.350 V), the hold is 2.10 ps before the zero, and the held curve's offset is 9.5 mV higher than at −40 °C. The residue is −33.3 mV. The hot range is wide (half range 29.1 MHz, with the injector at full strength), so 2 LSB is 0.05 of it and allows only ±14.3 mV. With these amplitudes a picosecond of hold moves the −40 °C held voltage, which the trim takes, by about 12 mV, and the 125 °C one by about 7 mV. So any delay of the ff hold at −40 °C makes the hot residue more negative. The gate load took it to −47.4 mV and the pull-down to −39.8 mV, although the pull-down brought the 125 °C hold to 0.34 ps of the zero. By the same arithmetic, with the 125 °C hold and offset as they are, the ff decisions would be right with the −40 °C hold between 1.5 and 3.9 ps earlier than now.

Each change moves the residue at the end that misses or binds by these amounts:

| Change | tt, 125 °C | ss, −40 °C | ff, 125 °C |
|---|---|---|---|
| 20 µm gate load on hold_c | −24.7 mV | −12.2 mV | −14.1 mV |
| centre tap pull-down from 22 to 20 µm | −3.9 mV | +13.4 mV | −6.5 mV |
| needed from attempt 1 | −9.5 to −53.9 mV | −18.0 to +62.6 mV | +19.0 to +47.6 mV |

tt needs the residue lower and ff needs it higher, and both changes lower it at both corners. Taking these moves as linear, with either change scaled by up to ten times either way (a negative scale standing for less delay of that kind, such as a stronger pull-down), no combination of the two meets all three corners. The best one leaves one corner 10 mV past its limit. Meeting all three needs the ff hold earlier at −40 °C, while tt needs its hold later, more at 27 °C than at 125 °C. Both changes delay the hold at every corner, and taking delay out of either path would bring the tt hold earlier too. This is the case that design-review.md (V2) answers with a time trim of the hold clock, searched in lock at each corner. These runs also drive the injector at full strength. The strength trim of V1 would narrow ff's range toward the plan's window, so that 2 LSB becomes a larger share of it.
