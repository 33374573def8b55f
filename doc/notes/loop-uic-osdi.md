# Whole-deck start with uic

What failed: the whole top level was to start from the tank deck's state with `uic` and an `.ic` on every node, with the coil currents set through the inductors' `ic` parameter. The tank started dead and the tail gate at 0 V, and the oscillation that followed ran at 2.3 V of swing.

Cause: with `uic`, ngspice 45 drops the `.ic` values on every node that a PSP device (loaded through OSDI) touches, and starts those nodes at 0 V. A one-transistor deck shows it: a gate with `.ic v(g)=0.8` reads 0 V at the first time point, while the same node on a plain capacitor reads 0.8 V.

Fix: the whole deck starts from a forced operating point (`.ic` without `uic`), as the earlier loop bench did. The coil's winding currents, which a forced operating point cannot carry (see loop-winding-current.md), come from a source across each winding that stops at the first time step.
