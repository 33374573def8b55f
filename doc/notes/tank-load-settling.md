# Slow settling of the tank loads

What was seen: in a run of the osc bench at typical that started from the table's settled state in band 15, the tank frequency fell from 5313.5 MHz to 5302.0 MHz over about 10 ns, with a time constant of 3 to 4 ns, although nothing in the run changed for the first 8 ns. The same bench first read a TSPC enable step of −9.6 MHz, which was this drift. At ff the band-15 reading of the band table lay 16.6 MHz above the value that the same case reached after 8 ns.

Cause: several load nodes behind coupling capacitors sit at a DC level that the tank swing itself sets. The sampler front ends' coupling nodes (50 kOhm bias, about 55 fF) moved by about 0.3 V between two snapshots, and the input bias nodes of div2 and of the output buffer by about 5 mV. Their level follows the oscillation amplitude, which changes with band, code and temperature, so every short run inherits part of the previous case's level, and the loads' capacitance on the tank lags with it.

What the bench does about it: the first run of each temperature settles for 10 ns (5 ns at a further temperature), runs within a band step up in code, where the amplitude rises and settles faster, and the TSPC and front-end runs settle for 8 ns before the event that they measure. The bands' end frequencies of a short run can still lie a few MHz from their fully settled values, which moves the absolute band edges but cancels largely from spans, steps and drift, and the tuning curves, read along one upward chain, keep their slope. A faster settling of the sampler's coupling nodes would remove most of this.
