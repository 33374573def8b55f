# Sampler: input kickback

Without neutralization, each input returned 3 to 4 fC to the tank during the 300 ps after the clock edge and 4 to 5.5 fC at the reset edge. When the first stage starts, its tail rises by about 0.4 V and both drain nodes rise to the supply, and both pull charge through the gates of the input pair. The two inputs see almost the same charge, and the differential part stays below 0.12 fC.

A fixed 3.4 fF MIM capacitor from each input to clock_bar, which falls as the first stage starts, cancelled the typical case but not the corners. The device charge grows with gate drive, so the remainder in the nanosecond after the edge went from +0.7 fC at ss to -4.2 fC at ff, and the reset edge reached 7 fC at ff.

Each input now has a PMOS of three quarters of an input device with its source and drain on clock_bar. It loses its channel on the edge where the input pair gains one, so it follows the input pair over the corners. The charge in the nanosecond after the evaluation edge is 1.9 fC at typical, 2.5 fC at ss and 2.4 fC at ff, and 1.8, 1.5 and 3.0 fC at the reset edge. That is still above the 2 fC target at ss and ff. It is common-mode charge, since the differential part is 0.06 to 0.11 fC.
