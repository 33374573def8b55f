# Detector sign on both sides of the lock centre

The lock bench now checks the detector's sign on both sides of the lock centre, using the held voltages that its map runs already produce. It adds no simulation run. The code is in commit 88ee47e.

## What the check does

At each temperature the bench has a fitted per-pulse map g(θ) and first-harmonic fits of the centre and quad held voltages against θ. The check takes these steps:

- The lock centre is the middle of the lock range, (up − down) / 2 above 24 × fref.
- A detuning d locks where the map takes back what d adds over one reference period, g(θ) = 2π d / fref. The bench solves this on the map's rising branch through the middle of the range, at d = centre ± 2 LSB. An LSB is the plan's code step of 0.75 MHz (lock.CODE_STEP).
- The trim is the centre held voltage at the lock centre at the corner's temperature. Each temperature end keeps the corner's trim. The trim is taken exactly, without rounding it to its 2 mV steps, and no comparator offset is added.
- The decisions follow the wiring in loiva_top. The centre sampler reads outn − outp, less the trim, and the quad sampler reads outp − outn, each giving 1 on a positive input, and e = samp XOR quad. At the lock point that the bench measures, the one by the rising zero crossing of outp − outn, a fast tank must give samp 0, quad 1 and e 1. A slow tank must give samp 1, quad 1 and e 0.
- detector_wrong counts the samp and quad decisions of the wrong sign over both sides at the corner and at each temperature end. A temperature end that the corner already sits at counts once.
- detector_zero_end_cold and detector_zero_end_hot give the detuning at which the trimmed centre held voltage crosses zero, less that end's lock centre, in units of that end's half lock range, signed. detector_zero_end is the larger of the two magnitudes. No row gates these figures yet. If an end's zero lies outside its lock range, the bench exits non-zero.

## Figures

These are from the schematic, lock bench at tt, run build/run_lock. The run took the circuits of 88ee47e, before the bank's gate RC (8c19307) entered circuits/.

| Figure | Value | Row |
|---|---|---|
| lock_up | 11.209 MHz | ≥ 4, met (the design aims at ≥ 6) |
| lock_down | 9.986 MHz | ≥ 4, met |
| push at 27 / −40 / 125 °C | 0.0154 / 0.0075 / 0.0448 rad | the plan's budget is ≤ 0.03 |
| quad_delay | 43.01 ps at 27 °C, 41.38 to 45.30 ps over the three | 25 to 58, met |
| hold_drift | 3.59 ps | ≤ 1, missed |
| skew_mv | 98.0 (27 °C), 134.8 (−40 °C), 55.0 (125 °C) mV | ≤ 90, missed at 27 and −40 °C |
| skew_ps | −6.74, −7.72, −4.13 ps | |
| detector_wrong | 1 | ≤ 0, missed |
| detector_zero_end_cold | +0.0636 | |
| detector_zero_end_hot | −0.1668 | |
| detector_zero_end | 0.1668 | the plan's budget is 0.08 |
| cpu_s | 753 | |

The trim found at 27 °C nulls −71.26 mV of centre held voltage. The table gives each decision at 2 LSB either side of each temperature's own lock centre. Held voltages are at the comparator input, in the frame of outp − outn, and the centre's is given after the trim.

| Temperature | Side | Detuning (centre, half range) | Centre held | Quad held | samp quad e | |
|---|---|---|---|---|---|---|
| 27 °C | slow | −0.888 MHz (+0.612, 10.598) | −30.62 mV | +280.70 mV | 1 1 0 | right |
| 27 °C | fast | +2.112 MHz | +33.78 mV | +294.01 mV | 0 1 1 | right |
| −40 °C | slow | −1.201 MHz (+0.299, 10.001) | −64.02 mV | +285.97 mV | 1 1 0 | right |
| −40 °C | fast | +1.799 MHz | +29.39 mV | +313.97 mV | 0 1 1 | right |
| 125 °C | slow | +0.282 MHz (+1.782, 12.983) | +9.65 mV | +224.52 mV | 0 1 1 | wrong |
| 125 °C | fast | +3.282 MHz | +54.41 mV | +225.21 mV | 0 1 1 | right |

## Design failure: the slow side at 125 °C

At 125 °C a tank 2 LSB slower than the lock centre gives e = 1, so tracking would step the code down and move the tank further from the centre. With the 27 °C trim, the centre held voltage at the hot lock centre is +31.95 mV. The held slope there is 11.2 mV an LSB, so the detector's zero lies 2.9 LSB (0.167 of the half range) below the centre, and −2 LSB falls on the wrong side of it. At −40 °C the residue is −20.8 mV at 23.7 mV an LSB, which puts the zero 0.85 LSB above the centre. That end stays right at ±2 LSB.

This is the hold drift that the hold_drift row already misses. The centre front end holds between 1.37 and 1.74 ps before the pulse centre at all three temperatures. The zero of the phase response lies 6.36 ps after the pulse centre at −40 °C, 5.00 ps at 27 °C and 2.54 ps at 125 °C, following the push (0.0075, 0.0154 and 0.0448 rad). So the hold sits 7.7, 6.7 and 4.1 ps early, and a voltage trim set at 27 °C cannot follow that. The held amplitude also falls from 0.300 V at 27 °C to 0.238 V at 125 °C. With the 27 °C skew and the hot amplitude, the residue would be about +9 mV. The other 23 mV come from the zero's move.

The end figures come from two-harmonic fits to 7 map points. lock-hold-drift.md puts the spread between fits of one map at 1.5 ps at tt, 27 °C, and 1 ps of hold against the zero is about 0.075 of the half range. So the cold end's +0.064 does not by itself show that the budget's 0.08 is met. The hot end's −0.167 lies well beyond that spread.

The plan's remedy (design-review.md, V2) is a time trim of the hold on the hold clock, searched in lock. The voltage trim would then keep only the comparator's offset. That trim, or a centre hold that follows the phase-response zero over temperature, is needed before detector_wrong can be met at tt.

## Bench bands

BAND_GUESS 8 and BAND_STEP 50 MHz land the map in the band nearest 6.0 GHz at each temperature at tt: band 8 at 27 and −40 °C, and band 7 at 125 °C. The band frequencies below come from the bench's own quiet decks at vtune 0.25 V, 100 steps a cycle, read over 1.5 to 2.5 ns, so they are in the simulator's frame. The decks were run by hand in build/run_lock_bands, from the netlists of a start of the bench that was stopped after its first probe.

| Temperature | Band 6 | Band 7 | Band 8 | Band 9 | Band 10 |
|---|---|---|---|---|---|
| 27 °C | 6078.3 | 6031.0 | 5982.1 | 5937.2 | 5891.9 MHz |
| −40 °C | 6080.4 | 6032.4 | 5982.8 | 5937.2 | |
| 125 °C | 6055.7 | 6010.2 | 5962.8 | 5919.6 | |

The step near 6.0 GHz is 45 to 49 MHz. With the bank's gate RC of 8c19307 in place of the old bank in the same netlists, bands 7 and 8 read 6028.7 and 5979.8 MHz at 27 °C, 6029.4 and 5979.8 MHz at −40 °C, and 6009.1 and 5961.6 MHz at 125 °C. That is 1 to 3 MHz lower, and the same bands stay nearest.
