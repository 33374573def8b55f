# First divided edge after the TSPC enable

The osc bench counted 87.5 oscillator periods in the first div62 period after tspc_en rose, where every later period held exactly 96. With the enable low, div4's output inverter holds div62 at its reset level, and the first edge after the enable comes from that state a fraction of a period later, not from a count.

The bench now discards every div62 edge up to and including the first one after the enable, and counts whole periods from rising edge to rising edge and from falling edge to falling edge. A count of div62 edges that starts at the enable can therefore see one short period, so the band search should start its count window after the first edge.
