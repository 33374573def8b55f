# CPU time of the loop and step benches

The transistor part of the loop bench at tt takes 34,300 time points of the whole deck (an entry of 8.8 ns and 12 reference cycles at 100 steps a 6 GHz cycle) in 705 to 756 s, and its operating point, tank deck and pulse deck another 24,700 points in 44 to 53 s, about 13 minutes in all on the loaded machine (about 46 points a second for the whole deck). That is inside the 14-minute target.

What failed: the model's fit at the corner, which the loop and step benches repeat because benches share no results, took 928 s of CPU at tt (the tank table of every band at both temperature ends, and the per-pulse map). With it the loop bench takes about 29 minutes a corner, over its target, and the step bench about the same.

Fix: not made. The settle and the step response need only the tank table at the corner's temperature in the bands around 24 x fref, the per-pulse map and the sampler figures, which is a fraction of the model bench's fit.
