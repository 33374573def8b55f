# buf duty cycle and complementary outputs

With only the first inverter biased at its own threshold and the rest of the chain DC coupled, the output duty cycle ranged from 20 % to 90 % between runs of similar sizing. Where a stage swings less than the supply, its output rests off centre and the next stage, with a high gain at DC, turns that offset into a large duty error. ckp and ckn kept the same duty, so they overlapped instead of being complementary.

Two remedies failed. A weak cross-coupled inverter pair between the two paths either latched and stopped toggling, or formed a relaxation oscillator with the feedback resistor of the first inverter. A resistor from the output back to the first inverter input (three inversions) made a duty-cycle loop whose DC gain and delay set it ringing near 550 MHz with 300 kohm, and with 1 Mohm it was still correcting 60 ns after the start.

In the present buffer the inverters have a PMOS 1.5 times the NMOS, which puts their trip point within 0.7 % of half the supply at tt, ss, ff and both crossings, and two of them are AC coupled and biased at their own threshold (the first and the fourth). Weak cross-coupled inverters (a quarter of the main ones) at the third and fifth stages were tried again. They held the chain centred but cost 7 % of the swing at ss and moved the duty cycle at ss and -40 °C by only 1 %, so they were left out.
