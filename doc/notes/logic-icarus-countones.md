# $countones in Icarus

What failed: the edge-counter testbench reported that almost every div62 edge changed the Gray register by more than one bit, while the printed values differed in one bit.

Cause: Icarus 13 returns a wrong count from $countones of an expression. For two 18-bit values that differ in one bit, $countones(a ^ b) gave 10, while $countones of a constant was right.

Fix: the testbench counts the bits of the exclusive-OR in a loop. Use no $countones on an expression in the Icarus benches.
