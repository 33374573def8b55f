# Pulling measurement

The comb step has to be read from the main line outward, away from the injection. An ideal pulled oscillator has lines at the injection frequency plus whole multiples of the beat, on one side only. The main line sits one beat from the injection, and from there the lines fall by the ratio r = (detuning - beat) / lock range, which is 1/3 (9.54 dB) in the 3-4-5 case. The edge line at the injection itself stands r / (1 - r^2) below the main line, 8.52 dB in that case, so a step taken across it misses the 9.44 to 9.64 dB window. The measurement reports that edge line apart, as injection_db, and averages the step over the lines beyond the main one.

A phase that has not slipped within the record is ambiguous near the lock edge, since a slow slip dwells for most of a beat period close to the phase where it would lock. With a settling limit of 0.01 rad over the last quarter of the record, a 0.2 ms record at 60.01 kHz detuning and 60 kHz lock range (a 0.9 ms beat) was reported as locked. The limit is now 1e-3 rad, and a phase that moves less than a turn without settling raises an error that asks for a longer record rather than reporting either state.

The line levels come from one Blackman-Harris transform over the whole beats between the first and the last slip, with each line's power summed over its main lobe. The injection frequency is in general not a whole multiple of the beat, so the lines fall between bins and a rectangular window would leak.
