# Sampler: charge stored on the coupling nodes

Two effects of the AC coupling showed up in the first mismatch runs, where the untrimmed offset from the running search disagreed with the trim code found from single decisions by up to 20 mV.

The hold switch and the dummy switch each leave some channel charge on the coupling node at every edge. With mismatch the two sides differ, and the difference flows away through the bias resistors as a DC current, which leaves a differential level of charge times rate times resistance. At 500 kΩ and 400 MHz this was several millivolts, and it depends on how long the front end has been toggling. The same resistance also set a 20 ns memory for the charge that each decision kicks onto the hold nodes.

The bias resistors are now 50 kΩ, which cuts both by ten and still puts the coupling corner near 60 MHz, far below 6 GHz. The comparator is also reset before the switch closes again, so the charge that the decision coupled into the hold nodes returns before the nodes rejoin the tank. The pulse generator must keep that order (clk falling before trk rising).
