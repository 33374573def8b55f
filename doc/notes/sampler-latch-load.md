# Sampler: hold latch moved the threshold

A kit NAND latch driven straight from the two latch nodes gave a wrong decision with 2 mV of input. The input capacitance of each NAND input depends on the state of its other input, which is q on one side and q_bar on the other, so the two latch nodes saw different loads and the first evaluation after a decision leaned toward the previous result by more than 2 mV.

A kit inverter on each latch node now feeds a NOR latch. Both inverters sit in the same state during every evaluation, so the latch nodes see equal loads whatever q holds, and the cost is four transistors.
