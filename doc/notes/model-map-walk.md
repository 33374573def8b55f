# Per-pulse map walk stalling near the lock range

What was seen: with one curve band in the model bench's tank table at tt, the per-pulse case moved to band 5
code 255, and the 14 points of the pulsed run lay between 162 and 92 degrees, 2 to 5 degrees apart over the
last ten. The fit stopped with a gap of 110 degrees of the half cycle. A fit at 27 C alone, with its own
sweep, put the case at band 3 code 0, where the points repeated every five pulses within a few degrees and
left a gap of 46 degrees, and the fit stopped again.

Cause: the pulsed run detunes the reference by 133 MHz from the case's idle frequency, so that the phase walks
over the half cycle at about 0.2 rad a period, less the pulse's correction. At band 5 code 255 the walk came
to -0.17 rad a period against a lowest correction of -0.125 rad, so near the lower end of the lock range the
phase crawled. Against a steep map, as at band 3 code 0 or at ff, the phase jumps instead and fills the half
cycle only over several passes, or falls into a short cycle. Refits of the clean-clone maps show that no fixed
walk with 10, 11, 12 or 14 pulses keeps every gap below 45 degrees with the map 20 % stronger or weaker and the
tank 3 MHz either way (model-bench-cpu.md). The present cases and walk pass at every corner on today's maps
only.

Fix: not made. The model bench keeps two curve bands and the loop and step benches keep the model bench's fit,
which bring back the clean-clone cases, whose maps passed at every corner. A reference whose period alternates
by a quarter of a tank cycle, about 42 ps, would make each pair of pulses sample the map at phases 90 degrees
apart, which cancels the map's second harmonic from the walk and leaves it nearly even. That has not been
tried.
