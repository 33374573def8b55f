# div2 start from the balanced point

A divider whose two sides are exactly alike never left its operating point in ngspice: both latch outputs stayed equal while the input ran, because the operating point is balanced and the simulator has no noise to push it off.

One load resistor of the master latch is drawn 1 % longer than its partner. The few millivolts of offset this gives breaks the balance in the first input cycle and is far below the 0.55 V swing. A chip gets the same push from noise and mismatch, so the offset changes nothing else.
