# Sampler: input kickback

Without neutralization, each input returned 3 to 4 fC to the tank during the 300 ps after the clock edge and 4 to 5.5 fC at the reset edge. When the first stage starts, its tail rises by about 0.4 V and both drain nodes rise to the supply, and both pull charge through the gate capacitance of the input pair. The two inputs see almost the same charge, and the differential part is below 0.03 fC.

A 3.4 fF MIM capacitor from each input to the inverted clock now cancels most of it, since the inverted clock falls as the first stage starts and rises as it resets. The cancellation is instant while the device charge follows the decision, so the remainder in the 300 ps window depends on speed. It is 0.07 fC at typical, and about 2 fC of opposite sign at ss and at ff.
