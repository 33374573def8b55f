# buf inverter chain at 6 GHz

The first buffer had one CML stage, an inverter biased at its own threshold through a feedback resistor, and a tapered chain with a fanout near 2.5 into 100 fF. Its output stuck near one rail at tt. The CML stage gave about 0.4 V peak to peak a side, and inverters in this process do not amplify such a signal at 6 GHz. An inverter biased at mid-rail with a fanout of 1 has a small-signal gain of only about 1.1 at 6 GHz (unity near 7.7 GHz), and a fanout of 2 loses amplitude. A fanout-of-3 inverter has a 44 ps delay and 40 ps edges (20 to 80 %) at tt, and 61 ps and 53 ps at ss, against a half period of 83 ps.

Two more CML or common-source stages ahead of the inverters fixed tt. That version had the input CML stage, then two NMOS common-source stages with resistor loads, each AC coupled and biased at its own drain through a feedback resistor, which brought the signal to about 0.8 V peak to peak at the first inverter, and only two inverter stages into the output stage. The present buffer keeps the two common-source stages, drops the CML stage, and gives the chain six inverters, the first at a fanout of 1 (buf-slow-corner.md).
