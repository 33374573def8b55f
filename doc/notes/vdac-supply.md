# Tuning DAC supply rejection

What failed: with a 6u/0.5u PMOS mirror of vbp and 2u/0.5u NMOS devices turning the reference current round, the unit current rose 20 % a volt of supply and vtune moved 0.15 V a volt at code 128.

Cause: the units run in weak inversion, so a fractional change of the reference current moves their gate voltage by that fraction times n kT/q, and the output follows it in full. The PMOS mirror sees the whole supply change across its drain, and so does the NMOS mirror, whose drain sits one PMOS gate voltage below vdd while the NMOS diode stays at its own gate voltage. In this kit a 4u/8u NMOS still changes its current about 7 % a volt of drain voltage.

Fix, in part: a 36u/4u PMOS mirror and 4u/8u NMOS devices. At typical vtune now moves 0.083 V a volt at code 128 (-21.6 dB) and 0.24 V a volt at code 255 (-12.4 dB), where the units run out of headroom. Between the 50 kHz corner of the unit gate filter and the output pole the rejection is 6 to 8 dB worse. A cascode on the NMOS mirror gained only about 4 dB in trials, since the cascode gate had to come from the NMOS diode and left the mirror near its triode edge, so the block does without it.
