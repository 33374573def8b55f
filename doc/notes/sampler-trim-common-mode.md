# Sampler: trim step size and the major carry

The trim DAC splits the code the cheap way for two's complement: t0..t5 drive an R-2R ladder into one gate of the trim pair and t6 drives the other gate through one resistor. Between code 0 and code -1 both DAC outputs swing together by 1.2 V, and after the divider toward the tank common mode the two gates of the trim pair move together by about 0.11 V. The trim pair has almost no headroom for a tail, so its current, and with it the size of a step, depends strongly on that common mode. Just above code 0 a step is 1.7 to 2.3 mV over the corners, and just below it 0.4 to 0.5 mV.

A variant with an inverter on t6, feeding t6_bar into the ladder as an offset-binary top bit against a fixed mid-rail reference, kept the common mode continuous through code 0 but put the whole common-mode swing at the ends of the range, so the range came out +29 mV and -107 mV. The split version keeps the range symmetric.

The divider ratio is 0.09, chosen so that the largest step stays below 2.4 mV at ss. That limits the range to ±72 mV at ff, ±81 mV at typical and ±90 mV at ss instead of the planned ±120 mV.

With mismatch the step across the major carry is no longer one small step. The change of trim-pair current between codes 0 and -1 changes how much of the latch and trim-pair mismatch reaches the input, and over six seeds the step from -1 to 0 ranged from -4.5 mV to +7.3 mV. All six trim searches still ended within 1.1 mV, but a sample whose offset falls inside a large positive carry step would be left with up to that step, which exceeds the 3 mV limit. Complementary trim lines, or a trim-pair tail with real headroom, would remove the common-mode jump.

The track-and-hold sampler that replaced this cell drives its trim pair from two complementary ladders, one fed with the offset-binary code and one with its complement, so the sum of the two gate voltages stays fixed through the major carry.
