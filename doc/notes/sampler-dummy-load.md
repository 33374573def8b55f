# Sampler: tank load changed between track and hold

The first dummy was a MIM capacitor sized so that the small-signal load at the tank common mode was equal in track and hold. In a free-running tank deck with both front ends toggling at 250 MHz (sampler_load.sp, band 7, tt), the 250 MHz sideband was −43.7 dBc and the frequency 2.1 MHz above the idle run, against limits of −50 dBc and 0.2 MHz.

With 0.35 V of tank swing a side, the comparator's input gate, which is most of the hold capacitance, does not behave as a linear capacitor, and the hold state loaded the tank 1.2 fF less than the track state. A driven-sine deck gave the tank load cycle by cycle: 12.92 fF tracking, 11.75 fF holding, with a 0.69 fF component at 250 MHz while toggling.

The dummy load now includes a copy of the comparator input device beside a MIM capacitor. With the capacitor at 1.75 µm the two states differed by 0.01 fF under the same swing and the 250 MHz component fell to 0.10 fF. The tank deck then gave −59.5 dBc but still 0.33 MHz above idle, from the 20 ps around each edge when both switches are open or both closed, and a 1.8 µm capacitor gave −67.5 dBc and 0.12 MHz.

The copies first had their sources on separate floating nodes, and the idle tank run stopped at 34 ns with a time step too small. Their sources now share one node, as the input pair shares its tail, and the capacitor was trimmed to 1.7 µm for the changed gate. The tank deck gives 6195.01 MHz toggling against 6195.06 MHz idle and a 250 MHz sideband of −73.2 dBc (band 7, vtune 0.6 V, tt, schematic). The other corners were not run.
