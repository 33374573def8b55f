# Sampler: latch decided before the first stage

In the first double-tail the latch tail was an NMOS driven straight from clk, while the first stage started one inverter later from clock_bar. Over twelve fixed mismatch seeds the untrimmed offset went beyond ±90 mV in half of them, and one seed stayed at the 256 mV limit of the search.

For about 50 ps the latch ran with both drain nodes still at zero, so its preset PMOS and latch NMOS fought with no input information and their mismatch alone tipped it. Adding 10 mV to the gate of one preset PMOS moved the input threshold by 85 mV.

The latch NMOS sources now sit on clock_bar, so the latch starts with the first stage, and the preset PMOS are 6 µm wide so they hold the latch nodes until the drain nodes pass about 0.5 V. The latch NMOS are 2 µm by 0.26 µm, the input pair 8 µm by 0.18 µm and the trim pair 12 µm by 0.26 µm. A 10 mV threshold shift now moves the input threshold by about 10 mV for an input device, 13 mV for a trim device, 5 mV for a preset PMOS and 7 mV for a latch NMOS. Twenty fixed seeds with the kit's MOS, resistor and MIM mismatch gave 5.6 mV rms and 13.7 mV at worst. The cost was delay, 451 ps at typical against 362 ps before.
