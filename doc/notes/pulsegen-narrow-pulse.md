# Narrow pulse lost in the driver

The first pulse generator formed the pulse in a NAND of the reference edge and its delayed inverse, then drove the injector gate through three tapered inverters. On this kit a fanout-of-1 inverter takes 22 to 26 ps and a fanout-of-3 stage about 35 ps, with edges of the same length, so a 35 to 40 ps pulse at the NAND output either vanished after the first or second stage or came out stretched to 95 to 120 ps, depending on the rise and fall balance of each stage.

The pulse is now formed at the last node. Two strong edges, a falling start edge and a rising stop edge one NAND delay later, drive a NOR whose output is the injector gate, so the narrow pulse exists on that node alone and every other node carries a single edge. The series PMOS of the NOR are 84 µm each, which sets 12 to 15 ps rise times into the 125 fF gate.

Even so the pulse is a rounded triangle. At 35 ps (50 % of the supply) it peaks near 0.9 V, which leaves the injector almost off (see inj-overdrive.md), so the width is 44 ps at typical, where the peak reaches 1.02 V. It is 60 ps at ss and 34 ps at ff.
