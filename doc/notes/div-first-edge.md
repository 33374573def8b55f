# First divided edge after the TSPC enable

The osc bench counted 87.5 oscillator periods in the first div62 period after tspc_en rose, where every later period held exactly 96. With the enable low, div4's output inverter holds div62 at its reset level, and the first edge after the enable comes from that state a fraction of a period later, not from a count.

div12's first output period after the enable can be short as well. At ff the first div250 period held 21 oscillator periods, and every later one 24.

The bench counts the oscillator periods in every whole div250 period (rising edge to rising edge and falling edge to falling edge) from the second div62 edge after the enable on, and the div250 rising edges between successive div62 edges from the first one on, which must be two. Every div62 period after the first edge then holds 96 oscillator periods. The run ends two div62 half periods after the enable, so it reads two div62 intervals and two or more div250 periods at each end of the band range. A count of div62 edges that starts at the enable can see one short period, so the band search should start its count window after the first edge.
