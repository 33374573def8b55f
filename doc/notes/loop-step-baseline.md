# Step response on transistors

What failed: at tt, on the blocks with the track-and-hold samplers and a private wiring of loiva_top, the 30 degree reference step started by hand in band 3 at code 87 gave phase errors of -22.1, -14.3, -9.9, -7.8 and -7.0 degrees at the first five reference cycles after the step, and then -6.9 to -7.9 degrees. The error settles to about -7 degrees rather than to the phase before the step, so the step bench gave no time constant. The model fitted at the same corner gave 9.1 ns.

Cause: the start code lies near the edge of the lock range (a loop run at code 91 read -27 degrees mean phase and 22.9 degrees peak to peak), where the phase was still drifting by about 0.5 degree a reference cycle when the step came. The two cycles before the step then do not give the settled phase.

Attempt 1: on an earlier cut of the blocks (first samplers), at code 134, the transistors gave 6.1 ns from the first five cycles, before the every-fourth-pulse kick of those samplers bent the response. No model was fitted for that cut.

Fix: not made. The run must start at the settled code that the model gives, which needs the tank deck and the whole deck to agree (loop-model-start.md).

Attempt 2: with the loop bench's tank deck holding the left-out nodes at the whole deck's operating point (loop-deck-offset.md), the start sits near the lock point and the phase error after the step shrinks at every sample at every corner. In the clean-clone run the transistors gave 7.51 ns at tt against the model's 6.96 ns (7.3 %), 18.7 ns at ss against 13.4 ns (28.3 %) and 4.56 ns at ff against 8.59 ns (88.3 %). At ff the model's pull is too weak by about half; its per-pulse map there visits few phases (model-map-walk.md), so the fitted pull is poorly conditioned.
