# Tuning DAC switch paths

What failed: with 2 um segment switches and 8 um group switches, the step from code 127 to 128 was 0.16 LSB too large at typical with no mismatch, against about 0.03 LSB at the carries inside a group.

Cause: the segment switches share a group switch, so a segment's path changes with the code. Below about 0.5 V on vtune the switches are not in triode, since their gates sit at 0 V, and the node above each switch settles near a threshold plus the drive that its current needs. At code 127 the three partial segments of a group pass through their select switch and the group switch, which then carries four segments, and at code 128 they move to their bypass switch. Their drains move by tens of millivolts, and the unit output conductance (about 0.04 /V at mid range) turns that into a current step of 0.1 % to 0.2 % of 48 units.

Fix: select and bypass switches of 6 um and group switches of 24 um, sized to the same current density. At typical the carries at 63 and 127 now step 0.08 and 0.07 LSB high, against 0.05 at the other carries. Removing the rest would take one decoded switch a segment, which costs far more transistors than the block can afford.
