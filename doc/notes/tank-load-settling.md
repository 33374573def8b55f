# Slow settling of the tank loads

What was seen: in a run of the osc bench at typical that started from the table's settled state in band 15, the tank frequency fell from 5313.5 MHz to 5302.0 MHz over about 10 ns, with a time constant of 3 to 4 ns, although nothing in the run changed for the first 8 ns. The same bench first read a TSPC enable step of −9.6 MHz, which was this drift. At ff the band-15 reading of the band table lay 16.6 MHz above the value that the same case reached after 8 ns.

Cause: several load nodes behind coupling capacitors sit at a DC level that the tank swing itself sets. The sampler front ends' coupling nodes (50 kOhm bias, about 55 fF) moved by about 0.3 V between two snapshots, and the input bias nodes of div2 and of the output buffer by about 5 mV. Their level follows the oscillation amplitude, which changes with band, code and temperature, so every short run inherits part of the previous case's level, and the loads' capacitance on the tank lags with it.

What the bench does about it: the first run of each temperature settles for 10 ns (5 ns at a further temperature), runs within a band step up in code, where the amplitude rises and settles faster. The TSPC run reads its step where the stages turn off again, 16 to 19 ns after its restart. The bands' end frequencies of a short run can still lie a few MHz from their fully settled values, which moves the absolute band edges but cancels largely from spans, steps and drift, and the tuning curves, read along one upward chain, keep their slope. A faster settling of the sampler's coupling nodes would remove most of this.

## Front-end run

The front-end run starts from the tuning curve's state at its case, idles to 8.2 ns and toggles both front ends from then on, and both of its figures are read before the loads have settled. At ff the tank ran at 6,015.9 MHz over the run's first 2 ns and at 6,002.9 MHz over the idle window, and it reached about 5,999.6 MHz only while the front ends toggled, so the shift of −2.9 MHz is mostly the restart's drift.

Attempt 1: the run started from the kicked operating point of its case, which settles the idle tank within about 0.2 MHz by 8 ns, and idled to 12.2 ns. At ff, in a separate run, this read a shift of +0.02 MHz and a sideband of −60.8 dBc, and the same deck with every load whole read −0.11 MHz and −64.6 dBc. At typical, however, the toggling itself moved the tank by 1 to 3.5 MHz, more at each reference period, through the 12 ns that the run reads, so that the bench read a shift of +1.36 MHz and a sideband of −52.6 dBc against −1.56 MHz and −58.8 dBc from the curve's state. The toggling sets its own level on the coupling nodes, which takes longer than three reference periods to settle. The bench keeps the start from the curve's state, and a settled reading needs a longer toggling run.
