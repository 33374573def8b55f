# div2 latch headroom at ss

The first div2 drove the clock pairs of both CML latches straight from the coupling capacitors, with their gates biased by a resistor divider near 0.8 V. At ss (1.14 V, 125 °C) the divider stopped dividing: the latch outputs sat within 50 mV of each other at every input frequency from 4 to 8 GHz, and widening the devices or raising the load resistance moved the failure around without removing it.

Each latch stacks the tail mirror, the clock pair and the track or hold pair under its load. At the balanced point the outputs sit at vdd − I·R/2, the pair sources sit a gate voltage below that, and what is left for the clock pair and the tail was under 0.25 V at ss. The tail mirror ran in triode at 0.11 V and gave 150 µA of its 200 µA, the clock pair had 0.1 V across it, and the cross-coupled pair reached a gain of only 1.0 to 1.3 at balance. A latch with so little hold gain regenerates too slowly to pass a half period, and the 0.3 V of clock left after the coupling divider did not steer the tail fully either.

A small differential buffer now sits between the coupling capacitors and the latches. Its resistor loads put the clock common mode near 0.95 V, which leaves the latch tails about 0.17 V, and it hands the latches a full clock swing. The hold pairs are wider than the track pairs (4 µm against 3 µm) and the loads give 0.55 V of full swing. With these changes div2 divides with 0.8 V peak-to-peak input from 4 to 8 GHz at ss and from 3 to 8 GHz at tt and ff.

Below 4 GHz at ss and the low end of the tank swing the divider still adds edges, since slow clock crossings leave both latches half open. The tank never runs there, so this is left as it is.
