# Varactor loss in RF mode

Varactors of 0.5 um channel length gave the largest span for their size, but with them the oscillator did not start in band 15 at ss with vtune at 0.15 V. They took 0.70 mS of differential tank conductance there, against 0.19 mS for 0.3 um devices of the same width.

With rfmode=1 the kit's model adds a gate resistance of about 60 Ohm to every instance whatever its number of fingers, and a bulk resistance that grows with the finger count. A single wide instance a side therefore has a Q near 3 at 6 GHz. Near vtune 0.15 V the channel is at the edge of inversion, where its resistance is high and grows with the square of the channel length, so the 0.5 um devices lose most there.

The varactor now uses four instances a side of w=24u l=0.3u ng=4. Two instances of twice the width lost 0.71 mS, and eight of 10 um lost 0.36 mS against 0.47 mS for four, so four a side is the compromise with the device count.
