# Tracking error sign

What failed: in the first closed loop at tt, with the tracking code preset 2 codes above the centre code, the integrator moved up by 3 counts (of 2^-11 code) instead of down, and samp and quad both read 0 in lock.

Cause: a free-running frequency above 24 x fref makes the tank run ahead between pulses, so in lock its zero crossing comes before the pulse centre (the loop run measured -6 degrees). With both samplers reading outp - outn, samp and quad then agree at either lock point, and e = samp XOR quad is 0, which the logic takes as a slow oscillator.

Fix: the centre sampler reads outn - outp in loiva_top, so e is 1 for a fast oscillator at either lock point. quad is unchanged and still names the lock point. The centre sampler's trim sign inverts with it.

Still open: in the CI run the integrator moved one count down at tt, as it must, but at ff it moved down twice and then up twice. The phase of the pulse that the samplers read, one in four, sits about 5 degrees later than that of the other three, so that pulse alone can show a slow oscillator while the average shows a fast one. The lock bench is to find which part of the every-fourth-pulse path (sampler kickback, the gated clock drivers on the delay line) moves it.
