# Sampler: trim DAC nodes kicked unequally

With 96 fF MIM capacitors on the two DAC nodes, the offset at code -1 came out 0.6 mV above the offset at code 0, so the trim was not monotonic at the major carry, and the untrimmed offset was about 1 mV.

The trim pair kicks both DAC nodes at every clock edge. The ladder node carries more of the resistors' own capacitance than the node fed by t6 alone, so the two nodes moved by different amounts during the evaluation, and that difference depends on how hard the trim pair conducts, which changes with the code.

Each DAC node now has 384 fF, which shrinks both bumps and their difference. The offset at code 0 fell to 0.16 mV and the step from -1 to 0 is now positive at every corner.
