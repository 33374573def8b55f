# Model's step slower than the transistors'

What was seen: with the circuits of 464e76f and the model fitted at the corner's temperature (tank loads as their
input stages, every map gap under 26 degrees), the step bench missed model_agreement at every corner. The model
settled from the 30 degree reference step 1.7 to 2.2 times more slowly than the whole transistor deck.

| Corner (run) | Transistors | Model | Error | Map slope at the middle of the range | Slope the transistors' time constant gives |
|---|---|---|---|---|---|
| tt (fit_step_tt) | 5.76 ns | 9.77 ns | 69.6 % | 0.356 | 0.501 |
| ss (fit_step_ss) | 7.15 ns | 15.45 ns | 116 % | 0.236 | 0.429 |
| ff (fit_step_ff) | 5.14 ns | 9.33 ns | 81.6 % | 0.397 | 0.541 |

The slope is dg/dtheta of the fitted map at its lock point for the middle of the range, and a slope s settles a
small error as 1 - s a reference period, so the last column is 1 - exp(-4 ns / tau) of the transistor run. The
model follows its map (9.1, 14.9 and 7.9 ns from the slope alone), so the map itself is too shallow at the lock
point for the whole deck.

Cause: not found. It is not the walk, since golden, slow and forced walks at tt gave the same first harmonic
within 0.003 rad (model-map-walk.md), nor the reduced loads, whose map at tt matched the whole loads' within
0.001 rad in every coefficient (model-bench-cpu.md). The per-pulse deck differs from the step bench's whole deck
in its reference (the tank's own frequency in its quiet periods), its loads (no divider chain beyond div2, no
buffer chain, no logic) and its tank case (the table's case, band 8 code 128 at tt, against the loop's settled
code). In the clean-clone run, with the earlier pulse generator and bank, tt agreed within 7.3 %.

Fix: none yet. A per-pulse run in the step bench's own case, and a run of the whole deck with a small phase step
read for its settling a period, would tell which of these sets the slope.

## Status

These runs used the smaller bank, the varactor tap and the pulse node hold of tank-span-drift.md and inj-phase-push.md. That change, with the model fit that these step runs used, entered the design in commit 464e76f on main, was taken out in ce63654 because with it every decision of the loop bench stepped up at every corner (loop-decision-sign.md), and was brought back in c558bbf.
