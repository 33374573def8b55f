# Centre hold timing against the drift rows: three attempts

What failed: at the placement that band search makes at tt with no tank shift (band 6, code 128 at −40 °C), the centre front end holds −105.9 mV at the middle of the lock range at −40 °C, −98.8 mV at 27 °C and −77.0 mV at 125 °C (outp − outn at the comparator input, tank decks locked at the middle). A trim found at −40 °C leaves the hot end 0.199 of the half range from the middle, and with the 30 mV untrimmed offset the in-lock trim needs about 136 mV, past the ±128 mV that the 7-bit trim reaches, so the sequencer fails on the trim's end code. The walks that the model took its held curves from read −76.1, −70.7 and −66.9 mV at the same points, which hid the fault (model-locked-held.md).

Cause: the front end holds about 9 ps before the instant where the locked held voltage crosses zero, at every temperature at tt. The voltage that this skew leaves scales with the held amplitude (334 mV cold, 222 mV hot), and the in-lock trim cancels it at one temperature only. At ss the skew grows from 6.3 ps at −40 °C to 10.9 ps at 125 °C while the amplitude falls from 328 to 218 mV, so the two nearly cancel and the held voltage stays within 10 mV. At ff the skew is about 3.5 ps.

## Method

Each attempt changed loiva_pulsegen only. Screening decks (tank deck with the pulse generator, the injector and both front ends, on the extracted core) ran at band 6 (tt), band 3 (ss) and band 9 (ff), code 128, at −40 °C and 125 °C, and at 27 °C at tt, one ngspice thread a run. At each point a walk of 14 pulses gave the per-pulse map and its lock range, and a tank deck locked at the middle of that range for 29 pulses gave the centre's held voltage, averaged over the last 8 (spread under 0.7 mV in every run). A run that settled at the other lock point was run again with the reference half a tank cycle later. The drift figure is the larger of |V(T) − V(T0)| / slope(T) / half range(T) over the temperatures, with the trim found at T0 = −40 °C (rising) or 125 °C (falling) and the slope of the walk's held curve at the middle. It is the detector's share of drift_centre only. The model bench adds the trim's quantization, the dither and the loop's lag. The hold's shift comes from the pulse generator's timing bench (benches/pulsegen_timing.sp, sine tank, trkc's fall at half the supply against the pulse centre).

| Attempt | Change | trkc moved, tt 27 °C / ss 125 °C / ff −40 °C |
|---|---|---|
| 1 | centre tap pull-down xcentren 18 µm (5 fingers) in place of 22 µm | +6.6 / +9.3 / +4.8 ps (+6.5 and +6.7 ps at tt −40 and 125 °C) |
| 2 | xcentren 21 µm | +1.6 / +2.2 / +1.1 ps |
| 3 | xcentren 26 µm (7 fingers), and an rppd resistor (2 µm wide, 1 µm long) between hold_c and the gates of xtrkcn and xtrkcp | +5.0 / +3.3 / +5.6 ps (+5.9 and +3.9 ps at tt −40 and 125 °C); trkc's fall slows from 151 to 79 mV/ps at tt |

## Figures

Held voltage at the middle of the lock range, at −40 °C / 27 °C / 125 °C (tt) or −40 °C / 125 °C (ss, ff), and the drift figure rising and falling:

| Attempt | tt | ss | ff |
|---|---|---|---|
| none | −105.9 / −98.8 / −77.0 mV, 0.199, 0.120 | −77.8 / −87.4 mV, 0.079, 0.051 | −36.8 / −34.6 mV, 0.013, 0.005 |
| 1 | −11.0 / −16.6 / −7.5 mV, 0.028, 0.045 | +47.5 / +2.0 mV, 0.359, 0.226 | +33.3 / +14.4 mV, 0.121, 0.044 |
| 2 | −83.6 / −79.7 / −60.7 mV, 0.159, 0.095 | −47.6 / −66.3 mV, 0.150, 0.096 | −20.2 / −22.5 mV, 0.013, 0.005 |
| 3 | −49.4 / −58.9 / −57.1 mV, 0.054, 0.032 | −39.9 / −81.5 mV, 0.334, 0.211 | +19.5 / −1.9 mV, 0.107, 0.050 |

Attempt 1 centres tt and leaves it within 0.05 at both ends, and it breaks ss, whose flat held voltage came from the skew and amplitude cancelling. Attempt 2 trades the two: 0.159 at tt and 0.150 at ss, with the trim inside its range at tt. Attempt 3 times the hold on a resistor's ramp through xtrkcn's threshold, so the hold comes earlier as the threshold falls with temperature (5.9 ps cold, 3.9 ps hot at tt), and that suits tt but moves ss the wrong way.

A linear fit of the measured sensitivities (attempt 1 against none, per point) over delays of the transistor kind and of the kit's three resistors with their temperature and corner coefficients finds no mix under 0.10 at every corner. The best, near 0.11, needs the hold path's transistor delay about 7 ps shorter and about 11 ps of passive delay added, because ss needs the least delay cold and the most hot while tt needs the same at every temperature. It was not built. Every knob tried here is a delay that does not know the injector's strength, and the zero at ss moves with temperature the other way from tt's.

## Status

None of the three meets drift_centre at every corner, so loiva_pulsegen stays as it was and the rows stay in signoff/pending with the model bench's figures. Attempt 2 is the best compromise on these figures, but it lowers the worst corner's figure from 0.199 to 0.159 only by nearly doubling ss's, and it was not run through the lock, loop and model benches, so it was not adopted. The screening script and its run folders were kept outside the repository and are not committed. The model bench's band 5 placement at ss, −40 °C (the worst one) needs a hold 13 to 15 ps later than today (model-drift-measured-holds.md) and is not covered by these screens.
