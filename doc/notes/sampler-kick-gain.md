# Sampler: decision kick shrinks the held difference

As the comparator decides, its input drains separate, and the gate-drain capacitance of the input pair pulls the two hold nodes toward each other. With 2.8 mV held, the held difference falls by about 1 mV in the first 300 ps after clk at typical, and with 112 mV held (the trim search at code 63) it fell to 75 mV within 260 ps. The trim pair's gates are not kicked, so the threshold at large codes depends on the direction from which a search reaches it: at code 63 a search starting with 160 mV steps ended at 160 mV, and one starting with 100 mV steps at 137 mV.

Near zero input, where the sampler works in lock, the effect is a loss of gain of about a third during the decision, and the offset and trim figures are measured with it. The sampler_timing bench now searches the trim range with 100 mV steps. Cross-coupled neutralising capacitors from each input drain to the opposite hold node would cancel the kick but add to the hold capacitance, which is already 9.1 fF at typical against the 10 fF allowed.
