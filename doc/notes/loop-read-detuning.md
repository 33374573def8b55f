# Read cycles away from the whole deck's zero detuning

What failed: the loop bench's read cycles at tt sat 3.6 MHz from 24 x fref. Between pulses the tank phase rose about 23 mrad/ns, and each pulse took about 0.09 rad back, so the spur row read the sawtooth of that detuning. The spur read −34.0 dBc on the tank at tt, against the −40 dBc limit.

Cause: the start came from the model, which settles at the middle of its lock range (+3.3 MHz at tt with the map of that run), and the probe moved the code so that the whole deck had the model's detuning there. The whole deck itself lay 5.2 MHz above the model's table at the start code (table_offset). Nothing in the bench looked at the transistor deck's own zero detuning.

Fix: the bench now finds the whole deck's own zero detuning before the read. You can follow the steps in its log.

1. The probe with the injector off and the front ends toggling reads the whole deck at the model's start code, as before, for table_offset. The code then moves by that reading over the model's table's local code step, to the code where the deck with the injector off has zero detuning.
2. A short whole-deck run in lock at that code reads the deck's free-running detuning from the tank phase between pulses (loop.detuning_mhz's reader), over two sampler frames after two entry pulses. It starts at the model's phase for the detuning expected there. The code moves by that reading over the table's local code step to the nearest whole code, and the read sits half an LSB above it, as the model's start does. The search stops when the code stays or returns to a code already read, and after three runs at most. The last run's held voltage at its second decision sets the start trim, where the logic's threshold loop rests (loop-gated-read.md).
3. The model is then held at the detuning that the last run expects, at its nearest code with the rest added as a frequency offset. Its phase places the whole run's first pulse, and its held voltage is what held_error compares, so both are taken at the read's own detuning.

The reading covers a whole sampler frame because the period after each sampling pulse runs about 0.2 MHz slower than the other three (3.41 to 3.50 MHz against 3.61 to 3.78 MHz over the 12 periods of the first run below).

| Figure at tt | Before (bfca904) | Zero detuning, ungated logic (3f3084c) |
|---|---|---|
| start code | 141 + 1/2 | 135 + 1/2 |
| detuning runs | none | 136 + 1/2: +0.65 MHz, 135 + 1/2: +0.03 MHz |
| detuning_mhz | +3.63 | +0.14 |
| spur_dbc (ckp − ckn) | −37.3 | −65.9 |
| tank_spur_dbc | −34.0 | −40.2 |
| tank_pm_spur_dbc | −36.8 | −55.2 |
| held_error_mv | 32.3 | 8.9 |
| held_mean_mv | +22.6 | +108.5 |
| decisions up / down | 0 / 3 | 3 / 0 |
| phase_pp_deg | 1.22 | 1.79 |
| table_offset_mhz | +5.17 | +5.17 |
| power_mw | 14.28 | 14.28 |
| CPU (model, setup, whole deck) | 195 + 100 + 353 s | 222 + 331 + 380 s |

Both runs are the loop bench at tt with the extracted core, started from the model fitted at the corner. The first column is the sign-off run of the branch's base, with the figures of the new readers taken from its saved waves. The second is the same bench run by hand.

At zero detuning the held voltage lies within 8.9 mV of the model's, held at the same detuning, where the model's start in the middle of its range left 32.3 mV. The ungated decisions step the code up at every decision, since zero detuning lies 3.3 MHz below the middle of the range at tt. That is the gated detector's target and the old detector's miss.

The read sits between 0 and 1 LSB above the deck's zero, so with 0.64 MHz a code at tt it can read up to 0.64 MHz, which is past the ±0.5 MHz row. This happens where the zero lies less than about 0.22 LSB above a half code. Reading half an LSB below the zero instead would keep the row but turn the sign of a gated decision.

## At every corner

The sign-off runs below (ef13b1a at tt, ec635d7 at ss and ff, extracted core) all ended on the missing gated decision (loop-gated-read.md) after printing their figures.

| Figure | tt | ss | ff |
|---|---|---|---|
| code step (MHz) | 0.644 | 0.769 | 0.515 |
| zero-detuning runs | 136 + 1/2 | 152 + 1/2, 153 + 1/2 | 97 + 1/2, 96 + 1/2 |
| start code, trim | 136 + 1/2, 42 | 153 + 1/2, 24 | 96 + 1/2, 59 |
| detuning_mhz | +0.53 | +0.56 | +0.31 |
| spur_dbc (ckp − ckn) | −55.6 | −12.9 | −57.6 |
| tank_spur_dbc | −39.1 | −39.0 | −43.9 |
| tank_pm_spur_dbc | −50.8 | −52.4 | −56.7 |
| table_offset_mhz | +5.24 | +2.57 | +5.25 |
| held_error_mv (normal decisions) | 8.2 | 17.1 | 34.4 |
| phase_pp_deg | 2.12 | 5.51 | 1.63 |
| power_mw | 14.28 | 10.61 | 16.88 |
| subharmonic_dbc | −58.4 | −49.1 | −60.2 |
| CPU in all | 1,219 s | 1,318 s | 1,349 s |

detuning_mhz misses the ±0.5 MHz row at tt and ss by 0.03 and 0.06 MHz. In both the zero lay just above a half code, and at ss the zero-detuning runs drifted down by about 0.12 MHz a period, so their readings still carried the restart. The spur at ss is the buffer's (loop-spur-output.md). held_error at ss and ff is larger than at tt even with the model held at the read's detuning, so the model's lock point differs from the transistors' there by more than the detuning explains.
