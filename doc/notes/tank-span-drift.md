# Tuning span against band step and drift

What failed: on the model, the 165 °C drift ramp from each temperature end, with the code placed as far toward the drift as band search allows, drives the DAC to its end code at every corner. drift_centre reads 24.6, 70.7 and 9.91 (tt, ss, ff) against 0.3, and drift_slips 4, 30969 and 2 against 0.

## Where the span falls short

Band search keeps the band whose code for 24 x fref lies nearest mid-code, so the start code can lie half a band step above or below code 128. The ramp then needs the rest of the DAC range to follow the drift from that code. Starting cold, the code rises, and at 125 °C the tank must still reach the start frequency at code 255. Starting hot, the code falls, and at −40 °C the tank must still reach it at code 0. So each side must hold half the band step:

- The up side, f(255, 125 °C) − f(128, −40 °C), must reach step / 2.
- The down side, f(128, 125 °C) − f(0, −40 °C), must reach step / 2.

Where the drift changes sign across the codes, the same holds with the two temperatures swapped. The table gives these figures from the model bench's tank tables of the clean-clone run (schematic, tank deck with its loads), in the band that band search keeps at each corner. The osc bench reads span and drift at the corner's own temperature, and drift at code 0 only, so it reported margins of 35, 14 and 34 MHz while the model failed.

| Corner | Band | Band step at code 128 | Span −40 °C / 125 °C | Drift at code 0 / 128 / 255 | up | down | step / 2 |
|---|---|---|---|---|---|---|---|
| tt | 4 | 70.1 / 73.2 MHz | 177.0 / 141.8 MHz | 43.5 / 70.1 / 78.6 MHz | 11.5 MHz | 16.8 MHz | 36.6 MHz |
| ss | 2 | 80.1 / 81.2 MHz | 188.1 / 147.8 MHz | 47.5 / 77.6 / 87.8 MHz | 8.1 MHz | 14.6 MHz | 40.6 MHz |
| ff | 6 | 60.7 / 62.6 MHz | 159.7 / 136.0 MHz | 42.8 / 63.8 / 66.6 MHz | 13.2 MHz | 16.2 MHz | 31.3 MHz |

The model placed the code at band 6 code 190 and band 4 code 67 (tt), band 4 code 196 and band 2 code 59 (ss), and band 8 code 183 and band 6 code 73 (ff). Each side is short by 18 to 33 MHz. In the plan's terms, a span S of the band step plus twice the mid-code drift needs 214 MHz at tt, 236 MHz at ss and 190 MHz at ff. With the largest code step held to 1.0 MHz, S / 255 is then 0.84, 0.93 and 0.75 MHz, so the steepest code step could lie only 19 %, 8 % and 34 % above the mean. The present curves' steepest step is 1.16 to 1.27 times the mean, the DAC's carries included, so a larger varactor alone can't meet both rows at tt and ss.

## What drifts

Bare-tank hand decks (coil, core, bank, varactor and bias, with a linear 170 fF a side in place of the loads) give a drift at tt, band 4, of 32, 50 and 54 MHz at codes 0, 128 and 255.

- The coil. Its series resistance rises by a third from −40 to 125 °C (tc1 = 2e-3). Through ω² = 1/LC − R²/L² that lowers the frequency by about 20 MHz, and it lowers the swing from 500 to 340 mV, which changes the mean capacitance of the pair and the varactor. With tc1 = 0 (a trial only, the coil stays as it is) the drift at codes 0, 128 and 255 becomes −23, −1 and +23 MHz, so the coil gives 55, 50 and 31 MHz of it.
- The varactor. Without the coil's part, the tuning curve turns about mid-code, because the span falls from 184 MHz at −40 °C to 138 MHz at 125 °C. The DAC's full scale also falls by 3 to 7 % from cold to hot, which adds to the drift at the top codes.
- The loads of loiva_top (samplers, div2, buffer). With them the hand deck drifts 4 to 8 MHz more than the bare one, and the model bench's table 12 to 25 MHz more.
- The MIM capacitors drift by 3.6 ppm/K, which is negligible.

## Attempts

All attempts ran on copies of the blocks with hand decks: trapezoidal integration, one maximum step of 50 a 6 GHz cycle with the trapezoidal lowering taken out, one thread, a start from the operating point with a 20 mV kick, and the frequency read over the last 3 ns of an 8 ns run (bare) or a 12 ns run (with every load of the osc bench). vtune at each code is the real DAC's output from a DC sweep of the copy at the same corner and temperature. The code step takes the curve through codes 0, 64, 128, 192 and 255 and the DAC's transfer, as the osc bench does.

| Attempt | Change | Figure reached |
|---|---|---|
| 1 | The lower leg of the varactor's tap divider all in rsil, so the tap's range grows about 50 % from cold to hot (bare decks) | Mid-code drift 10, 8 and 7 MHz (tt, ss, ff). The down side gained 16 to 26 MHz and reached 52, 58 and 49 MHz against 37, 42 and 31 MHz. The largest code step at 125 °C at ss rose to 0.95 MHz at 6.0 GHz, which scales to about 1.02 MHz in the top band that reaches 6.15 GHz. Fails code_step. |
| 2 | 70 % of the lower leg in rsil, and the bank's binary capacitors and switches scaled to 0.6 (bare decks) | Band step 38 to 55 MHz. Placement margin 33, 33 and 34 MHz. Every band moved up by about 60 MHz with the smaller switch capacitance, which would leave band 15 at ff only a few tens of MHz below 5.85 GHz (estimated, not run). |
| 3 | 70 % rsil, bank scaled to 0.65 (all loads) | Placement margin 24, 23 and 23 MHz. Mid-code drift 18 MHz at every corner. Largest code step 0.957 MHz at ss (band 1, 125 °C, code 191), 0.80 MHz at tt. Too close to 1.0 MHz. |
| 4 | As 3, with varactor instances of 21 um instead of 22 um (all loads) | See the table below. |

A loaded hand deck of the committed design gives, at tt, band 4, an up side of 27.7 MHz and a down side of 25.2 MHz, against 11.5 and 16.8 MHz in the model bench's table. Its cold frequencies read 11 to 17 MHz below the table's, while the hot ones agree within 3 MHz. A 30 ns run of the same cold case reads within 0.2 MHz of the 12 ns one, so the hand decks are settled. The bench restarts each case from the settled state of the one before it, and the loads' slow bias nodes (doc/notes/tank-load-settling.md) then lag behind the larger swing at −40 °C, which makes its cold readings high and its drift large. To compare with the model, the margins below should be taken as about 8 MHz smaller on the down side.

## Result

Attempt 4 is the proposed change to loiva_var and loiva_bank, and it is not in circuits/. The varactor's tap divider keeps its 3.2 kOhm at 27 °C, but 750 Ohm of its 1.07 kOhm lower leg is rsil, so the tap's range at the DAC's top code grows from 149 mV at −40 °C to 197 mV at 125 °C at tt (143 to 184 mV at ff, 152 to 206 mV at ss), where it fell by 3 to 7 % before. The varactor's instances are 21 um instead of 22 um. The bank's binary capacitors and switches are scaled to 0.65 of their area and width, so a band step near 6.0 GHz is 40 to 55 MHz, and the bands near 6.0 GHz are now 5 to 12 instead of 2 to 8.

Hand decks with every load of the osc bench (schematic) give, in the band near 6.0 GHz and the band below it:

| Corner | Band | Band step at code 128 | Span −40 °C / 125 °C | Drift at code 0 / 128 / 255 | up | down | step / 2 | Placement margin |
|---|---|---|---|---|---|---|---|---|
| tt | 7 | 50.0 MHz | 137.1 / 167.4 MHz | 26.2 / 17.6 / −4.1 MHz | 77.2 MHz | 46.4 MHz | 25.0 MHz | 21.4 MHz |
| ss | 5 | 53.6 MHz | 142.0 / 172.4 MHz | 26.4 / 18.0 / −4.1 MHz | 81.0 MHz | 47.0 MHz | 26.8 MHz | 20.2 MHz |
| ff | 11 | 41.8 MHz | 122.8 / 152.7 MHz | 24.9 / 16.8 / −5.1 MHz | 69.2 MHz | 41.8 MHz | 20.9 MHz | 21.0 MHz |

With the two temperatures swapped, both sides hold 81 MHz or more. In the plan's terms the span needs the band step plus twice the mid-code drift, 85 MHz at tt, 90 MHz at ss and 75 MHz at ff, against spans of 123 MHz and more. Taken the model bench's way, with the down side about 8 MHz smaller, the margin is 12 to 13 MHz at every corner.

| Row (osc bench's figure) | tt | ss | ff | Committed design (osc bench) |
|---|---|---|---|---|
| Largest code step, corner temperature | 0.751 MHz (band 3) | 0.915 MHz (band 1) | 0.576 MHz (band 6) | 0.80, 0.79, 0.74 MHz |
| Span less step and code-0 drift, band near 6.0 GHz | not run | 92 MHz | 56 MHz | 35, 14, 34 MHz (all bands) |
| Lowest band, code 0 | 5.633 GHz | 5.500 GHz | 5.781 GHz | 5.30, 5.16, 5.46 GHz |
| Highest band, code 255 | 6.494 GHz | 6.382 GHz | 6.552 GHz | 6.40, 6.24, 6.49 GHz |

The largest code step is read, as the osc bench reads it, in the highest band that reaches 6.15 GHz at the corner's temperature. At ss that is band 1 (its code 0 at 6131.9 MHz, band 0's at 6186.1 MHz), and its worst step lies at the carry to code 192, where the hot curve is steepest. Read from nine tuning points instead of five, it is 0.932 MHz. At tt band 3 starts at 6163.8 MHz, so the figure there is an upper bound for band 4. The lowest band at ff (−40 °C) starts at 5781.5 MHz, and the highest at ss (125 °C) ends at 6382.3 MHz, so the bank still covers 5.85 to 6.15 GHz with more room at the top than before. In band 15 at ss the swing rose from 175 to 241 mV, since the band now sits at 5.50 GHz, where the coil's Q is higher, and the bank switches are smaller.

These are hand-deck figures. The osc and model benches have not been run with the change. The lock bench's band guess and step (BAND_GUESS 7, BAND_STEP 65 MHz) and the buffer bench's band for 6.0 GHz at each corner assume the old bank and would move with it. The divider now sees up to 6.38 GHz at ss and 6.55 GHz at ff in band 0, which the osc bench's divider check reads.

## Bench runs with the change

With the change (and the pulse generator's hold device of inj-phase-push.md), the osc bench in a private configuration gave every row it met before, met again:

| Row | tt | ss | ff |
|---|---|---|---|
| band_low | 5.651 GHz | 5.505 GHz | 5.802 GHz |
| band_high | 6.497 GHz | 6.382 GHz | 6.560 GHz |
| band_overlap | 92.6 MHz | 98.1 MHz | 81.2 MHz |
| dac_span | 55.5 MHz | 62.7 MHz | 39.6 MHz |
| code_step | 0.748 MHz | 0.896 MHz | 0.597 MHz |
| divider errors | 0 | 1 | 0 |

The model bench at ss, whose fit did cover the half cycle, gave drift_centre 0.034 and drift_slips 0 (both met, against 70.7 and 30969 with the committed tank) and loss_of_lock 0.3 µs. The loop bench at typical stopped in the model's fit, whose per-pulse map in band 7 at code 64 left a phase gap of 117 degrees (model-map-walk.md), so the model and loop benches cannot judge the change at every corner yet and it is not in the design. It enters once that walk covers the half cycle for any case.

## Bench bands with the change

The lock bench's band guess (8) and step (50 MHz) found band 8 at typical (band 7 at 125 °C), band 5 at ss and band 10 at ff, with the quiet tank within 31 MHz of 6.0 GHz, less than a band step (private runs blocks_lock_tt, blocks_lock_ss and blocks_lock_ff).

The buffer bench runs its tank without the samplers and the injector, so the same band runs well above the osc bench's. With bands 14, 11 and 15 it ran at 6.080, 6.070 and 6.187 GHz (blocks_buf_tt, blocks_buf_ss, blocks_buf_ff). Bands 15 and 12 put it at 6.037 GHz at typical and 6.019 GHz at ss (blocks_buf2_tt, blocks_buf2_ss), so the bench now uses 15, 12 and 15. At ff band 15 is the lowest band. The swing and duty rows hardly moved: at ss the swing read 91.4 % against 90.6 % and the lower duty cycle 47.89 % against 47.91 %, and at typical the swing stayed at 100 % and the lower duty cycle went from 48.65 to 48.67 %.

## Status

These runs used the smaller bank, the varactor tap and the pulse node hold of tank-span-drift.md and inj-phase-push.md. That change, with the bench bands that go with it, entered the design in commit 464e76f on main, was taken out in ce63654 because with it every decision of the loop bench stepped up at every corner (loop-decision-sign.md), and was brought back in c558bbf.
