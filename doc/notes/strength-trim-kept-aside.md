# Strength trim in eighths: built, run, kept aside

The injection strength spreads 3 to 4 times over corners, and the push at the middle of the lock range with it, which sets the reference spur. A strength trim was built in eighths and run on every bench, and then kept out of the design because one row that the design meets today missed with it.

## What was built

Commits on main, each with its notes (doc/notes/inj-slices.md, inj-reference-gates.md, trim-strength.md, trim-dither.md and lock-detect-window.md as they stand there):

| Commit | Part |
|---|---|
| 53225cb | the sequencer's trim in CENTRE: k predicted from the range at full strength (the largest k with k × R8 ≤ 8 × the window's top), then one eighth down while the range is above the top, never below a floor (STRENGTH_MIN, 5 eighths); window 20 to 28 codes; the WINDOW, STRENGTH_MIN and STRENGTH registers; the model's strength input k / 8; lock windows of 255 decisions with a balance of 64, so that a bang-bang limit cycle of about 44 decisions cannot hold lock off; logic-bench and RTL tests |
| 690f51a | the injector's switch, dummies and last stages in slices of 1, 1, 2 and 4 eighths (inj_s0 to inj_s3 on loiva_top); the lock bench's trim by the same rule, a quiet reference whose front ends replay the pulsed run's clocks, and the rows push and detector_zero_end |
| 299e123 | loop and step at the k that the rule leaves on the model's lock range |
| d38038a | the lock bench's window from the 20 to 28 codes at 0.6 MHz a code, and its floor |

3f40c43 takes all four out again.

## Why the floor and the window

The tracking dither (row dither, at most 0.3 ps) grows as the strength falls, since the pull back toward the lock point scales with k / 8. On the model bench at ff it read 0.567 ps at 2 eighths, 0.364 at 4 and 0.279 at 5. The DAC's code step near CENTRE's codes is about 0.5 to 0.7 MHz of lock range, so the first window of 16 to 24 codes left ff at 2 eighths with 2.7 MHz down. With the floor, ff stays at 5 eighths, so the push at ff cannot reach 0.03 rad and the trim serves tt first.

## Runs with the trim (signoff run on the main tree at d38038a, 8 cores shared; not a clean clone)

| Figure | tt | ss | ff |
|---|---|---|---|
| k (lock bench) | 6 | 8 (narrow) | 5 (floor) |
| range at full strength | 21.41 MHz | 11.26 MHz | 37.69 MHz |
| range up / down at k | +8.74 / −7.02 MHz | +5.70 / −5.56 MHz | +14.74 / −8.87 MHz |
| push at k (row push, 0.03 rad) | 0.0217 | 0.0018 | 0.0738, missed |
| detector_zero_end (0.08) | 0.319 | 0.156 | 0.084 |
| hold_drift | 5.41 ps | 0.22 ps | 2.60 ps |
| spur (loop) | −37.5 dBc | −40.0 dBc | −36.7 dBc |
| held_error (loop) | 12.4 mV | 18.8 mV | 105.6 mV |
| table_offset (loop) | +1.04 MHz | +1.79 MHz | +6.09 MHz |
| decision_sign (loop) | 0 of 3 up | **1 of 3 up** | 0 of 3 up |
| dither (model) | 0.256 ps | 0.296 ps | not read; the run was stopped |
| lock bench CPU | 1,674 s | 869 s | 1,294 s |

Against the clean-clone run of 48448c3 without the trim, the spur fell by 3.5, 2.1 and 6.4 dB, and ss met −40 dBc by 0.04 dB. The lock bench took about 2 to 2.7 times its CPU, mostly for the replaying reference.

## Why it stays out

decision_sign misses at ss with the trim in: the third decision at code + 1/2 steps up. ss runs at full strength, so the trim itself does not act there; the re-cut injector and pulse generator do. The model sets the in-lock trim at 47 and predicts a comparator input of −5.7 mV at code + 1/2 (a threshold of 94 mV of held voltage), while the transistors' decisions change sign between 80.4 and 84.2 mV held (decision 1 at 80.4 mV down, decision 2 at 84.2 mV up): the transistors' threshold lies 10 to 14 mV below the model's, and the margin is smaller than that. On the whole injector the same bench at ss predicted −3.1 mV with trim 30, and the held voltage, still rising through the entry, reached only 40.5 mV by the third decision, so that pass at ss did not show the threshold either. hold_skew rose with the slices (173.9 mV at tt, 162.8 at ss).

The loop's fit puts the centre front end's hold at −13.5 degrees against the tank at the pulse centre at ss, against −5.6 degrees on the whole injector. Hand decks separated that shift (doc/notes/strength-trim-hold-timing.md): the pulses are timed on slice 0's gate node, the eighth slice, whose pulse centre comes 4.6 ps later than the whole injector's pulse at ss while the hold comes 1.05 ps later. That shift is a change of frame only. The loop at ss run again with the pulses timed on slice 3 (loiva/lock.py PULSE and loiva/whole.py on pulse3, on the tree of d38038a, a hand run of `signoff sim signoff/loiva.toml loop --corner ss`) put the hold at −7.2 degrees and the lock point at −16.7 degrees, and gave the same trim of 47, the same decisions (down, down, up, held +70.4, +80.8 and +84.3 mV), held_error 17.8 mV and spur −40.0 dBc. So the miss comes from the transistors' decision threshold against the model's at trim 47, not from the pulse that times the maps. Where the 10 to 14 mV come from (the comparator's own offset at ss and 125 °C, the trim's step at code 47, or the held voltage's pedestal) is not yet found.

## What the trim needs before it returns

- The model's centre decision threshold matched to the transistors' at ss (the 10 to 14 mV above), so that the in-lock trim leaves every decision at code + 1/2 stepping down; slices 0 and 1 brought up to slice 3's speed, so that hold_skew is at least as it is now (doc/notes/strength-trim-hold-timing.md).
- The hold's time trim that follows the zero over temperature (lock-hold-drift-trimmed.md): the zero moves with the switch's strength, 5.3 ps at tt from −40 to 125 °C.
- A lower push for a given range at ff, or a dither that holds at fewer eighths (a second-order sigma-delta gave 0.325 ps at 2 eighths at ff).
- A cheaper quiet reference in the lock bench.
