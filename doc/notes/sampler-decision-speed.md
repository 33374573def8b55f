# Sampler: slow decision and a starved input pair

The first StrongARM (1 µm latch devices, 4 µm tail, input pair 1.2 µm by 0.5 µm) took more than 800 ps from clk to q with a few millivolts held, longer than the 800 ps that the comparator has before its reset. Decisions that were not finished left q at its old value, and the offset search ran off in one direction.

Two causes were found. When the tail turns on, it lifts both hold nodes by about 0.27 V through the input gates, because the hold capacitance is mostly those gates, which cuts the input pair's gate drive. The latch devices were also small for the output load.

The input pair is now 2.4 µm by 0.25 µm (the same area, so the same mismatch), the latch devices are 2 µm, and a 2 fF MIM capacitor from clock_bar to each hold node pulls the hold nodes back as the tail rises. Wider latch devices and a wider tail changed the decision time by less than 10 %, since most of it is the time the latch needs to regenerate from the held difference, which is only half the tank's. The comparator clock is now high for 1 ns. The capacitors later added on the input drains against the latch offset (sampler-latch-offset.md) lengthened the decision with 5 mV at the tank to 838 ps at ss, which leaves about 160 ps of the clock's high time.
