# Sampler: offset search spoiled by its first decision

In the first runs of the sampler bench the search ended at binary-looking values such as −0.25 mV while the trim codes pointed to offsets near 8 mV. The SR latch comes out of the operating point with both outputs near mid-supply, and the first decision was also slower than the comparator's clock high time, so q after the first decision did not follow the input. A successive approximation cannot recover from a wrong first step, because the later steps add up to less than the first.

The bench now discards the first decision and searches with the next ten, and the comparator clock was lengthened to 1 ns (sampler-decision-speed.md).
