# Sampler: tank load changed between track and hold

The first dummy was a MIM capacitor sized so that the small-signal load at the tank common mode was equal in track and hold. In a free-running tank deck with both front ends toggling at 250 MHz (sampler_load.sp, band 7, tt), the 250 MHz sideband was −43.7 dBc and the frequency 2.1 MHz above the idle run, against limits of −50 dBc and 0.2 MHz.

With 0.35 V of tank swing a side, the comparator's input gate, which is most of the hold capacitance, does not behave as a linear capacitor, and the hold state loaded the tank 1.2 fF less than the track state. A driven-sine deck gave the tank load cycle by cycle: 12.92 fF tracking, 11.75 fF holding, with a 0.69 fF component at 250 MHz while toggling.

The dummy load now includes a copy of the comparator input device beside a smaller MIM capacitor. The two states differ by 0.01 fF under the same swing, the 250 MHz component fell to 0.10 fF, and what is left comes from the 20 ps when both switches are open or both are closed around each edge.
