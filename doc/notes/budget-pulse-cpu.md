# Noise budget: the pulse generator's term over the CPU target

What failed: the budget bench's target is 8 CPU minutes a corner, and its tank part (model fit, tank kicks,
.noise at twelve bias points, the DAC's .noise) took 355 s at tt. The first form of the pulse generator's term
added 375 s by hand on the same netlist: an unkicked run and a kicked run of 30 reference periods each, 28
kicks (four at each of seven timed transitions) at a 2 ps step, 62,000 time points a run at about 360 points a
second (175 s and 168 s), a short run for the transitions (19 s) and .noise at the 28 instants (12 s). The
bench would have taken about 12 minutes a corner.

Cause: the pulse generator deck carries the injector, both front ends and the divide by four, and each period
holds 4 ns of fixed steps for one edge worth reading. The unkicked run repeated every kicked period, though an
unkicked pulse only changes with the divide by four's state.

Fix: the unkicked run covers two cycles of the divide by four (8 periods) and stands as the reference for every
kicked period of the same divider state; the bench fails when its pulses do not repeat every fourth period
within 5 fs. Three kicks span each transition from 25 % of its 10-90 % time before it to 25 % after it, and
the step is 3 ps (the pulse decks hold no LC, so their step need not match the tank decks'). The term took
136 s by hand, and the pulse centre came to 27.1 fs rms against 26.0 fs in the first form.

A second fault of the first form: ref was held through the bench's 50 ohm source resistor, so that resistor's
noise reached refn through the input inverter and counted twice, once here and once in the reference floor.
The noise deck now holds ref itself; with the same kicks, refn's share of the pulse centre fell from 21.75 to
20.13 fs rms and its largest density from 16.34 to 16.28 pA/rtHz.

Figures (schematic, tt, run build/run_budget_clean from a copy of commit b1ad90d): the term's two transients
took 118 s of the bench's 430 s (81 s for the kicked run's 32,084 time points, 37 s for the unkicked run's
14,308); the pulse centre moves 25.8 fs rms a pulse, 20.1 fs of it from refn and 12.9 fs from refd.
As a white timing error once a reference period, followed below fc = 17.2 MHz, that is 11.3 fs of the 159.2
fs estimate.
