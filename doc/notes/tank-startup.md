# Oscillator start-up at ss

The first sizing of the cross-coupled pair (w=40u l=0.13u, with 8u to 64u bank switches) did not start in band 15 at ss with vtune at 0.15 V. The tank voltage decayed from the start-up kick to 8 mV in 8 ns.

At ss the oscillator runs at 5.2 to 5.5 GHz in band 15, where the coil's Q is below 10, and the coil resistance is about 20 % higher at 125 C. In the final design the tank loses about 5.2 mS differentially there. The coil takes 3.8 mS of it, the bank switches 0.4 mS, the varactor 0.56 mS in its transition and the pair's own capacitances 0.43 mS. A pair of 40 um carried 8.4 mS of transconductance at 1 mA and ss, against about 10.4 mS needed.

The pair is now 120 um wide (12.1 mS at ss), the bank switches are twice as wide (41 Ohm for the unit bit) and the varactor has 0.3 um channels. The small-signal loop gain in band 15 at ss with vtune at 0.15 V is about 1.16, and from a 10 mV differential kick the oscillator reaches its 200 mV amplitude within 8 ns. That margin is thin. A tail of 2.5 mA would give about 1.38 (14.3 mS at 1.25 mA), and a coil whose resistance does not rise with temperature about 1.32. The wider pair also lowers the tank common mode in oscillation to about 0.43 V at typical (0.34 to 0.52 V over the corners) instead of 0.6 V.
