# Sampler: hold pedestal took the hold node to ground

With the switches biased at 0.29 V, the channel and overlap charge that a 3 µm switch leaves on a 6.5 fF hold node at its falling edge lowered both hold nodes by about 0.3 V. Both settled near 0 V, where the switch with its gate at ground turns on again, so the held difference was lost and read as a few millivolts whatever the tank did.

A third-size NMOS with source and drain on the hold node and its gate on trk_bar returned the charge, and the hold nodes then settled at 0.27 V at typical. Its threshold mismatch, however, added about 7 mV rms of offset at the tank. A 2 fF MIM capacitor from trk_bar to each hold node now returns the charge instead, and the hold nodes sit at about 0.42 V after the hold.
