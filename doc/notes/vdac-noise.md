# Tuning DAC noise and the unit gate filter

What failed: the first weak-inversion cut tied the unit gates straight to the local diode, with a 6u/0.5u PMOS mirror of vbp and a 2u/0.5u NMOS pair turning its current round. At code 128 vtune carried 1.5 uV/rtHz at 10 kHz and 133 nV/rtHz at 1 MHz, 415 uV rms from 1 kHz to 100 MHz.

Cause: any voltage on the unit gates reaches vtune with a gain of gm/I times vtune, about 12 at mid code and 21 at the top with units in weak inversion. The small reference devices and the vbp diode itself have a flicker corner above 1 MHz, and their current noise is mirrored five to eight times into the units.

Fix: the reference devices are long (36u/4u PMOS, 4u/8u NMOS), and a 100 kOhm rhigh sits between the local diode and the unit gates, whose 35 pF of gate capacitance set a corner near 50 kHz. At typical vtune now carries 16, 30 and 30 nV/rtHz at 1 MHz for codes 0, 128 and 255, and 48, 159 and 202 uV rms from 10 kHz to 100 MHz. Above 100 kHz the filter resistor's own thermal noise leads, below it the vbp diode's flicker noise.

Filters of 1 and 2 MOhm were tried and dropped. They brought the 10 kHz to 100 MHz noise down to 70 to 95 uV, but the unit gates then lag a large code step. Every switching unit kicks a few femtocoulombs into the gate line through its drain capacitance, and 0.1 mV there moves the output by a third of an LSB at mid code. A full-scale step left 5 to 12 LSB of error decaying with 34 us, which would bias the frequency counts of band search, and the gates needed 0.35 ms to settle after bias_en. Gate leakage through the 2 MOhm filter also lowered the unit current by 7 % at typical and 15 % at the fast corner, with a code-dependent part. With 100 kOhm a full-scale step leaves about 11 LSB after 1 us that decays with about 4.5 us, a one-LSB step across a major carry leaves 0.25 LSB with the same decay, the gates settle within 40 us of bias_en, and the leakage shift is 0.5 %.

The DAC takes its reference from vbp, so a deck that starts with bias_en low at the operating point sees the units off for several microseconds, and vtune falls to zero with the 160 ns output pole whatever value it was given by .ic. A closed-loop deck has to start with the bias on.
