# Loop bench at tt on the fit at the corner's temperature

What was seen: the loop bench at tt (run fit_loop_tt, circuits of 464e76f, schematic) fitted the model at 27 C
alone with the tank loads as their input stages, in 321 s of CPU for the fit, the settle and the step against
1,107 s in the clean-clone run. The fitted map was that of the fit run alone (fit_fitreduced_tt), +11.97 /
-8.43 MHz. The model settled in band 8 at code 152 with a phase of 7.06 degrees and predicted 11.54 mV on the
centre sampler at code 153. The whole deck's probe read 10.94 MHz below the model's table, so the start moved to
code 170. The transistor run then held -92.0 mV on average, 110 mV from the prediction (held_error), its phase
sat at 13.3 degrees on average with 7.5 degrees peak to peak, and all 3 decisions stepped the tracking code up
(decision_sign missed). The sidebands at 62.5 MHz read -43.7 dBc.

Cause: not found. Every decision up means that the whole deck at code 170 runs below the middle of its lock
range. Either the probe's offset does not hold at the start code, or the model's middle of the range, 1.8 MHz
above 24 x fref, is not the whole deck's, whose lock bench range (+11.06 / -9.91 MHz) centres at 0.6 MHz.

Fix: none yet. The bench ran at tt only.

## Status

These runs used the smaller bank, the varactor tap and the pulse node hold of tank-span-drift.md and inj-phase-push.md. That change, with the fit at the corner's temperature of this note, entered the design in commit 464e76f on main, was taken out in ce63654 because with it every decision of the loop bench stepped up at every corner (loop-decision-sign.md), and was brought back in c558bbf.
