# Restarting the tank from a settled state

The osc bench measures many short runs, and each one starts from the state that the run before it left, moved to the new band, code or temperature. The state is the voltage of every circuit node at a zero crossing of the tank near the end of a run. Each node keeps its swing and takes the DC change that the operating points of the two cases give, so the bank's switch nodes, the tap of the varactor and the bias nodes start where the new case holds them.

What failed: the first restarts clamped every node, the coil's inner nodes included, to its snapshot voltage. The oscillation collapsed to 50 mV and took 2 ns to grow back. With .ic, ngspice finds an operating point in which each inductor is a short, and the run starts with the inductor current of that operating point. With both ends of an inductor clamped, the two clamps share the current through the coil's series resistor and the inductor starts with almost none, while at a zero crossing the coil carries its peak current of about 12 mA.

Fix: each tank node is clamped to the voltage of the coil's inner node at the snapshot, and the inner node is left free. The operating point then drives the snapshot's current through the series resistor, and the inductor starts with it. The tank node starts about 20 mV (the coil's resistive drop) away from its snapshot voltage, which is small at a zero crossing. A restart in the same case is within 0.3 MHz of the settled frequency after 0.25 ns, and a restart into another band or code within 0.5 MHz after 0.5 ns, the rest being the amplitude settling.

A first start from an operating point uses the same rule. A kick of 20 mV on both ends of each coil half gives the coil about 11 mA, close to its running current, so the oscillator reaches its amplitude within about 2 ns at typical instead of the 6 ns that a voltage kick alone takes.
