# Flow bench: the flow's netlist lacks its antenna diodes

What failed: OpenSTA on the flow's 6_final.v with its 6_final.spef warned "instance ANTENNA_1:A not found" and "net ANTENNA_1 not found", and reported 59 drivers without parasitics.

Cause: the flow writes 6_final.v without physical-only cells, and counts the antenna diode sg13g2_antennanp among them, though its Liberty has the cell and the SPEF names its pin. The 59 unannotated drivers are the clock tree's balancing loads (clkload*), whose outputs drive nothing, so they have no net in the SPEF.

Fix: the bench writes its own netlist from 6_final.odb, leaving out only cells with no signal pins (fill), so the diodes stay; it fails on any SPEF warning, and on an unannotated driver unless its output drives nothing.
