# Model samplers on the measured hold instants

What was seen: the model held the centre front end at the zero of the phase response and the quad front end a quarter cycle later, so the loop bench started its transistor run with trim 0 while the transistors' centre front end holds several ps before the zero. The loop's decision check then judged that skew, not the detector (loop-decision-sign.md).

Fix (model): the corner fit that the loop and step benches use (benches/model.py, measured(env, corner_only=True)) saves both front ends' hold nodes in its per-pulse map runs, reads the held voltage 70 ps after each pulse centre as the lock bench does, and gives the model's samplers the measured instants, amplitude and held offsets. The model's in-lock trim (loiva/model.py, in_lock_trim) runs the trim search's successive approximation on the model's centre decision. The model bench's full fit prints the same figures and keeps its holds at the zero, so its drift rows are as before.

## The first harmonic misses the lock point

The front end holds while the pulse shorts the tank, so the held voltage against the tank phase is not a sine: lower than one near the tank's peaks, steeper near its zeros. A first-harmonic fit (loiva/lock.py held_phase, as the lock bench fits) left 10.9 mV rms at tt, with residuals of +14 mV at 37 to 47 degrees, -16 mV at 106 to 113 degrees and +18 mV at 167 degrees. The tank's amplitude before each pulse stayed at 418.5 to 419.4 mV, so the shape is the hold's, not a memory of earlier pulses. With the third harmonic the residual is 2.1 mV rms. The model now takes the sine that meets the held voltage and its slope at the lock point in the middle of the range (loiva/fit.py, fit_held), where the loop decides.

Run model_fit (corner fit at tt, 27 C, schematic, tank deck with the pulse generator, the injector and the front ends' input stages, circuits of 8c19307; 14 pulses in one walk, band 8 code 128, 417 mV of tank swing, lock range +12.07 / -8.59 MHz, middle of the range at -10.55 degrees):

| Figure | First harmonic | First and third harmonics, at the middle of the range (model) |
|---|---|---|
| centre hold after the pulse centre | +0.29 ps | -0.75 ps |
| phase-response zero after the pulse centre | 4.90 ps | 4.90 ps |
| centre hold against the zero | -4.61 ps | -5.65 ps |
| centre held voltage at the middle of the range, outp - outn | -47.6 mV | -61.1 mV |
| centre held offset, outp - outn | +2.66 mV | +1.39 mV |
| fit residual | 10.92 mV rms | 2.12 mV rms |
| in-lock trim on the model | 22 (run model_corner, the same fit with the first harmonic's samplers) | 29 |

The quad front end holds 41.84 ps after the pulse centre (261.9 mV, residual 4.18 mV rms), 42.6 ps after the centre front end. The centre comparator, which reads outn - outp, sees +59.7 mV at the middle of the range, which trim 29 leaves positive and trim 30 turns negative. The model bench's full fit at tt (run model, the same circuits, band 7 code 64) read the first harmonic as +0.34 ps for the centre, 41.76 ps for the quad and -46.2 mV at the middle of the range, with the zero 4.81 ps after the pulse centre.

The lock bench's skew figures and its detector check from the map runs' held voltages use the first harmonic too, so at tt they read the held voltage at the middle of the range about 13 mV short.

The model bench at tt with this change (run model) and without it (run model_before, the same circuits) printed the same map, lock range, cold start, ramps, spurs and loss-of-lock figures line for line; only the hold figures were added. The per-pulse run with the hold nodes saved took 200 s against 167 s for the same 41,211 time points, on a machine shared with other runs.

## Status

The model bench's drift ramps now take the measured held curves too, at −40 °C, the corner and 125 °C (model-drift-measured-holds.md).
