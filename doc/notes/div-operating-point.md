# Divider chain operating point at ff

At ff (1.26 V, −40 °C) ngspice found no operating point for the chain of div2, div12 and div4 with the TSPC stages enabled. Dynamic and true gmin stepping, source stepping and the transient start all gave up, and the tt and ss points came out at once.

A TSPC flop holds its state on nodes that no device drives in one clock phase, and at −40 °C the leakage that sets those nodes at DC is tiny. The TSPC flops that divide by two also close a loop with an odd number of inversions, so the solver hunts for a balanced point among nodes that are nearly floating, while div2 feeds them from its self-biased inverter, which sits at its steepest point.

Raising the limit of Newton steps for the operating point (`.option itl1=1000`) lets dynamic gmin stepping finish, and it changes nothing in the transient. Adding 10 to 100 Gohm from every node (`rshunt`) also works but drains the dynamic nodes during the run. Resizing the last div2 inverter moves the failure to other enable states, so no change to the circuits was kept. Any deck that holds these dividers at ff with their enable high should carry the same option.
