# buf duty cycle and complementary outputs

With only the first inverter biased at its own threshold and the rest of the chain DC coupled, the output duty cycle ranged from 20 % to 90 % between runs of similar sizing. Where a stage swings less than the supply, its output rests off centre and the next stage, with a high gain at DC, turns that offset into a large duty error. ckp and ckn kept the same duty, so they overlapped instead of being complementary.

Two remedies failed. A weak cross-coupled inverter pair between the two paths either latched and stopped toggling, or formed a relaxation oscillator with the feedback resistor of the first inverter. A resistor from the output back to the first inverter input (three inversions) made a duty-cycle loop whose DC gain and delay set it ringing near 550 MHz with 300 kohm, and with 1 Mohm it was still correcting 60 ns after the start.

The output stage is now AC coupled through 250 fF and biased from its own output through 24 kohm. That holds the average of ckp and ckn at the inverter threshold, close to half the supply, so the duty cycle is 50.5 % at tt and 51 % at ff, and the crossing sits within 15 mV of the threshold. The stage has one inversion inside the loop, so it cannot oscillate, and it settles within 20 ns at every corner.
