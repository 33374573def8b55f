# Time of the DAC's DC sweep

What was seen: the DC sweep of the 256 codes of loiva_vdac with the varactor load takes 35 to 45 CPU s, in the vdac bench for each sample and in the osc bench at the corner's temperature. At typical it took about 31,000 Newton iterations, about 120 a code, and ngspice fell back to dynamic gmin stepping at 71 of the 256 codes, which accounts for most of them.

Likely cause, not traced to single codes: a code that turns a unit's switches off leaves the unit's drain node with no path but the unit itself and the off switches, and its solution near the supply has almost no conductance, so Newton's first steps from the previous code overshoot.

Attempts, none of which shortened the sweep: a DC iteration limit (itl2) of 500 (60 s, 48 fallbacks) and of 15 (35 s, 72 fallbacks); bits that ramp between half codes over quarter-code steps (42 s, 71 fallbacks, the same transfer within 3 µV); abstol of 1e-10 A (40 s, an identical transfer); rshunt of 1e12 and 1e10 ohm (44 s and 36 s), of which 1e10 moved vtune by up to 2.1 mV, about one LSB, and so is no option. The sweep stays as it is.
