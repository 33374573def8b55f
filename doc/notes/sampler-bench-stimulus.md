# Sampler: DC input does not reach an AC-coupled sampler

The first offset search of the new sampler applied a DC difference between inp and inn, as the earlier bench did. The coupling capacitors block it, so the held difference stayed at zero and the search ran to the end of its range.

The sampler bench now puts the searched difference on a 400 MHz cosine whose peaks fall on the holds, from a 20 Ω source. The offset is the peak difference at the tank at which q changes, which is what the tank presents to the sampler at its hold instant. The trim search still runs with both inputs at one voltage, as in the logic's BIAS state.
