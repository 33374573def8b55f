# Drift ramps on the measured held curves

What was seen: the model bench's drift ramps held both front ends at the phase-response zero at every temperature, with the held swing half the tank's (model-measured-holds.md). drift_centre (0.019, 0.028 and 0.016 at tt, ss and ff in the clean-clone run of 861a3ae) was therefore computed for a detector whose zero cannot move. The lock bench, on the other hand, prints the detector's zero at the temperature ends with the trim found at the corner: 0.267, 0.137 and 0.303 of the half lock range at tt, ss and ff in the same run.

## What the bench does now

benches/model.py runs the per-pulse decks (tank with the pulse generator, the injector and both front ends' input stages, on the extracted core) at −40 °C and 125 °C as well as at the corner, and fits each front end's held voltage against the tank phase as the corner fit does: first and third harmonics, the sine that meets the held voltage and its slope at the lock point in the middle of the range of that temperature's own map. The model's samplers (loiva/model.py, Samplers) take these curves on a temperature grid, three points at tt and two at ss and ff, as a pwl() of the deck's temperature.

Two choices decide what the ramps read:

- The model runs one per-pulse map, the corner's. Each temperature's held curve is moved by the difference between its own middle of the range and the corner's, so that at the model's middle it holds what that temperature holds at its own middle. Without the move the −40 °C curve at ss read −13.5 mV at the model's middle against −67.9 mV at its own, since the two maps' middles lie 9.6 degrees apart.
- At an end that is not the corner's temperature, the front ends are run where the ramp from that end starts (the band and code that worst_shift places, the nearest curve code), since the in-lock trim is found there. The end that is the corner's temperature keeps the corner's case, the band and code nearest 24 x fref.

## Runs

All `signoff sim signoff/loiva.toml model --corner C -j 1`, extracted core, one ngspice thread a run. drift is drift_detune_max, dither is dither_pp_ps. The held voltage is the centre front end's at the middle of the range at each temperature, outp − outn at the comparator input.

| Commit and case | Corner | Held voltage at −40 °C / corner / 125 °C | drift | dither |
|---|---|---|---|---|
| 861a3ae, holds at the zero | tt, ss, ff | (none) | 0.019, 0.028, 0.016 | 0.201, 0.219, 0.211 ps |
| 0ebdf6d, curves at their own middles, not moved, band nearest 24 x fref | tt | −76.5 / −68.1 / −68.3 mV | 0.184 | 0.211 ps |
| same | ss | −67.9 / −67.2 (corner) mV | 0.347 | 28.6 ps |
| 901d538, moved to the corner's middle, steps of 8 ns | tt | −76.5 / −68.1 / −68.3 mV | 0.034 | 0.197 ps |
| same | ss | −67.9 / −67.2 (corner) mV | 0.029 | 0.218 ps |
| same | ff | −11.8 (corner) / −28.6 mV | 0.052 | 0.201 ps |
| 901d538 with −40 °C forced into band 8 (code nearest 24 x fref) | tt | −85.6 / −68.1 / −68.3 mV | 0.070 | 0.208 ps |
| 901d538 with the ends in the start band, code nearest 24 x fref (not committed) | ss | −133.6 (band 5, code 255) / −67.2 mV | the rising ramp never locked | |
| afbb9ab, where the ramp starts (clean-clone run of 7c2069e: the same figures) | tt | −72.9 (band 8, code 192) / −68.1 / −65.6 (band 6, code 64) mV | 0.029 | 0.198 ps |
| same | ss | −183.6 (band 5, code 192) / −67.2 mV | the rising ramp never locked (trim −64, sequencer in FAIL); the falling ramp read 0.174 | |
| same | ff | −11.8 (corner) / −10.3 (band 6, code 128) mV | 0.015 | 0.195 ps |

The 16 ns runs at ff read a dither of 0.555 ps from the logic falling out of step with the deck, which the 8 ns step mends (model-cosim-step.md). The varactor fault (tests/faults/model-varactor-bias.patch) on 901d538 at tt read drift 12.87 with 2 slips.

## Findings

At tt and ff the held voltage at the middle of the range stays within 8 mV from −40 to 125 °C in these cases, so a trim found at either end keeps the loop within 0.03 of the half range of the middle. This does not reproduce the lock bench's detector_zero_end, whose end figures come from fits of 7 pulses and two harmonics (lock-hold-drift.md records several ps of fit error there), and it depends on the band: at tt, −40 °C, the held voltage was −76.5 mV in band 7 at code 192, −85.6 mV in band 8 at code 255 and −72.9 mV in band 8 at code 192.

At ss, −40 °C, in band 5 where the worst placement starts the rising ramp, the map is far from symmetric: +15.93 / −0.44 MHz at code 192 (+19.83 / +4.40 MHz, the whole range above 24 x fref, at code 255), against +9.63 / −3.50 MHz in band 3 at code 64. Its middle lies at −40.3 degrees, where the centre front end, holding 1.8 ps after the pulse centre, reads −183.6 mV. The trim reaches ±128 mV (7 bits of 2 mV), and with the 30 mV untrimmed offset the search needs about 107 codes, so it ends on its end code, the sequencer fails, and the rising ramp never starts. The held-curve fit there leaves 8.5 mV rms, against 1.1 mV at the corner. The cause is the one the lock bench shows at every corner (lock-hold-drift.md): the phase-response zero moves later as the tank gets colder and the push grows, while the hold follows the pulse; in band 5 at ss it is 13 to 15 ps after the pulse centre.

## Status

The held voltages in the tables above are the walks' curves at the middle of the range. The model now takes each curve's value there from a tank deck locked at the middle (model-locked-held.md), which holds up to 42 mV more (2 mV less at ff, −40 °C), and with it the trim runs off its end at tt and ss (drift-centre-hold-attempts.md). drift_centre, drift_slips, dither, drift_failures and the varactor fault stand in signoff/pending.

CPU: the three per-pulse runs at tt took 149 to 178 s each and the ramps at 8 ns about 62 s each, so the bench took 784 s at tt in the run of afbb9ab (329 s in the clean-clone run of 861a3ae).
