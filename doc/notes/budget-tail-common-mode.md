# Noise budget: the tail reaches the tank in common mode

What failed: with outp and outn held at a bias point, the tail source's noise into the centre tap divides
equally between the two coil halves, so its differential short-circuit current is zero (0.000 pA/rtHz at every
bias point). A budget from the differential ISF alone gives the tail nothing, although its noise at twice the
carrier and its flicker move the phase through the pair.

Cause: the tail is a PMOS source at the coil's centre tap, and the pair's sources sit at ground. Its current
enters the tank as a common-mode current into both nodes.

Fix: a second set of 16 kicks puts equal charge into both tank nodes, which gives a common-mode ISF; at tt its
second harmonic is 0.557 and its dc term 0.015 (per the tank's charge swing, 0.292 pC), against the
differential ISF's first harmonic of 1.198 and dc term 0.0007. Each device's differential and common-mode
short-circuit currents are weighted by their own ISF at the bias point and added in phase, an upper bound on
their correlation.

A second fault: the first form read the common-mode white noise at the carrier, where the 2 pF MOS capacitor
on the centre tap (xosc.xm4) passes its channel noise most, and the tail's white drive came to 11,466 rad^2/s,
three times the tank's. The common-mode ISF's power lies in its second harmonic, so its white noise mixes down
from twice the carrier; read there, the tail's white drive is 156 rad^2/s and the tail transistor (xosc.xm3)
leads it. The differential white noise is read at the carrier, where the differential ISF's first harmonic
lies.

Figures (schematic, tt, run build/run_budget_clean from a copy of commit b1ad90d): tail 9.2 pA/rtHz common mode
at 12 GHz and 2.5 nA/rtHz at 10 kHz; it adds 16.5 fs of the 159.2 fs estimate, the tank and pair 57.4 fs. The
tail's flicker enters through the common-mode ISF's dc term, 0.015, and leads the tail's share below 1 MHz.
