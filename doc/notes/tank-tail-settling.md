# Tail current settling after start-up

In the first version of the oscillator the tail current took about 200 ns to settle after start-up, so an 8 ns bench read the frequency 3 MHz low and the amplitude 7 % high. The result also changed with the start-up kick, because the kick set the centre-tap voltage at which the tail gate started.

When the oscillator starts, the centre tap falls from the pair's static gate-source voltage (about 0.52 V) to its value in oscillation (about 0.43 V). The tail's gate-drain capacitance couples that step onto the tail gate, which has only the tail's own gate capacitance and the pass device from vbp, so it recovers with a time constant of a few hundred nanoseconds.

A MOS capacitor of about 20 pF from the tail gate to vdd now holds the gate. The frequency in the 4 to 8 ns window is within 0.8 MHz of its value after 300 ns. The tail now takes about 2 us to turn on after osc_en rises, because the pass device charges the capacitor, and during that time the charge it moves lifts vbp by 13 to 24 mV (60 mV for a moment at the enable edge). The vdac shares vbp in loiva_top, behind its own 3 kHz filter.
