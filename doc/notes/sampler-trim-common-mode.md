# Sampler: trim step size changes sign side

The trim DAC splits the code the cheap way for two's complement: t0..t5 drive an R-2R ladder into one gate of the trim pair and t6 drives the other gate through one resistor. Between code 0 and code -1 both DAC outputs swing together by 1.2 V, and after the divider toward the tank common mode the two gates of the trim pair move together by about 0.11 V. The trim pair has almost no headroom for a tail, so its current, and with it the size of a step, depends strongly on that common mode. Just above code 0 a step is 1.7 to 2.4 mV, and just below it 0.2 to 0.4 mV.

A variant with an inverter on t6, feeding t6_bar into the ladder as an offset-binary MSB against a fixed mid-rail reference, kept the common mode continuous through code 0 but put the whole common-mode swing at the ends of the range, so the range came out +29 mV and -107 mV. The split version keeps the range symmetric.

The divider ratio was lowered from 0.107 to 0.09 so that the largest step, just above code 0, stays below 2.4 mV at ss and a trim search always ends within 3 mV. That limits the range to about ±68 to ±78 mV over the corners instead of the planned ±120 mV. A wider range needs either complementary trim lines, a tail for the trim pair with real headroom, or a smaller range requirement.
