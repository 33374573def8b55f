# Closed-loop start state

What failed: the first closed-loop runs never oscillated. The tank decayed from its start kick and the frequency read from the dying ringing looked plausible (6.2 GHz), so the code search went on with a dead oscillator.

Cause: d_cosim does not evaluate the logic at the DC operating point, and every logic output is low there. The operating point therefore has bias_en, osc_en and every DAC bit low. When the outputs rise about 0.15 ns into the run, the oscillator's tail gate has to discharge its 20 pF filter through the 20 uA bias diode, which takes far longer than the run, and vtune has to charge its 40 pF pole.

Fix: the loop bench first finds the operating point of the same deck with the logic's outputs held at their preset levels by DC sources, and starts every run from those node voltages (.ic). Nodes inside the coil and inside kit devices (a MIM's series node, a resistor's thermal node) are left out, because holding them against the kicked tank made ngspice stop with "Timestep too small" at the first time point. The search now also rejects a run whose tank swing is under 0.2 V in either half of the reading window, so a dead oscillator can't pass as a frequency.
