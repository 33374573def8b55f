# Tuning DAC headroom

What failed: the first sizing mirrored the DAC units straight from vbp at l=0.5u to 3u, so every unit ran at the vbp diode's 0.56 V gate drive, in moderate inversion with about 0.2 V saturation voltage. A unit of w=1u l=3u lost 5 % of its current at 0.20 V across it and 12 % at 0.15 V. At a 1.05 V top code only about 0.14 V is left for the unit and its switch at 1.2 V, and the output conductance of all the units that are on then sits in parallel with the load. By the measured slope of the unit current, that lowers the top LSB by about a third, a systematic DNL near -0.3 before any mismatch.

Cause: a PMOS current source needs a few kT/q plus its DIBL margin. The planned range, 0.15 to 1.05 V, leaves 0.15 V at typical and 0.09 V at the slow corner (1.14 V, 125 C), where kT/q is also larger.

Fix: the units run in weak inversion (w=8u l=2u at 0.55 uA, gm/I near 21 /V) from a local diode of 32 units fed by a long mirror of vbp. Even so, weak inversion leaves a slope of about 0.3 /V in the unit current at 0.14 V, so the load is set for 0.15 V at code 0 and 1.02 V at code 255 at typical. The top codes then carry a systematic DNL of -0.15 LSB, which leaves room for mismatch under the 0.5 LSB row. At the slow corner the load resistor is 10 % higher and the supply 60 mV lower, so the steps above code 224 shrink below 0.8 of the low-code step, to 0.4 LSB at the top, and vtune ends at 1.02 V instead of the 1.10 V that the low-code step would give. The transfer stays monotonic, and the fast corner (0.15 to 0.99 V) shows no compression.
