# buf swing at ss

At ss (1.14 V, 125 C) and 6.2 GHz the outputs swing only 0.31 V around 0.57 V, against 1.04 V at tt and 1.30 V at ff. The duty cycle stays at 50.5 % and the two outputs stay complementary. A larger tank swing (1.2 V peak to peak) or 6.0 GHz changes the ss swing by less than 0.05 V, so the loss sits in the inverters, not in the gain ahead of them. At ss a fanout-of-3 inverter takes 61 ps and its edges take 53 ps, which leaves no margin in the 80 ps half period. The output stage alone, driven by a 1.4 V peak-to-peak sine, reaches about 1.1 V into 100 fF, but every inverter with a fanout above 1 shrinks the signal at ss, so the chain from the gain stages to a 100 fF load cannot regain the swing.

This is not fixed. A full swing at ss would need a fanout near 1 all the way to the load, or a common-source predriver with a resistor load driving the 45 fF output gate directly. A rough estimate from the stage runs puts either at 7 to 10 mW at tt, against 5.2 mW now. A lighter clock load at the serializer, or a CML clock carried to it, would avoid the problem.
