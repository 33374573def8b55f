# The model's held curves against locked runs

What was seen: the model took each front end's held curve from the walks of its per-pulse decks, in which every pulse lands at a new phase. Tank decks locked at the middle of the same map's range (same deck, reference period set for that detuning) hold more at the lock point. At tt, in band 6 at code 128, where band search places the code with no tank shift, the walks read −72.1, −70.4 and −67.7 mV at −40, 27 and 125 °C, and the locked decks −107.1, −99.0 and −77.1 mV (outp − outn at the comparator input). The slopes at the middle agree within 5 % (24.8 against 25.2 mV a MHz at −40 °C), so the walks' curves are shifted at the lock point, most when cold. At ss, −40 °C, in band 5 at code 192 the walk read −180.9 mV and the locked deck −207.8 mV. With the walks' curves the model's drift ramps at tt read 0.03 and hid the trim running off its end.

Cause: not isolated. In a walk each pulse meets a tank and front ends left by pulses at other phases, while in lock every pulse meets the same state. The front ends' coupling nodes (50 kΩ behind 55 fF) keep about a quarter of a step from one reference period to the next, and the tank's envelope recovers over several periods.

Fix: benches/model.py keeps the walk's curve shape and slope and moves its offset so that it meets a locked tank deck at the middle of the range, for every case whose curve the drift ramps read. The deck's first pulse is placed at the map's lock point, and it runs 32 pulses, read over the last 6 with at most 1 mV of spread (at ss, −40 °C, band 5, 24 pulses still moved 0.2 mV a pulse). The loop, step and budget benches, which fit at the corner's temperature alone, still take the walks' curves.

## Locked whole-top runs

benches/locked.py compares those values with the whole loiva_top on transistors at tt (extracted core, gate low, trim 0, tracking held off), locked at the same detunings, 44 pulses read over the last 8. At 125 °C the whole top holds 67.22 mV against the model's 77.14 mV (clean-clone runs of f36b4ca and ada1a48; 67.40 mV in that of 9329bd2, whose whole-top probe started at the map's lock point rather than at phase 0, so it read the free-running frequency 14 kHz higher). At −40 °C and 27 °C it does not settle: the held voltage still climbs about 0.25 mV a pulse at −40 °C after 176 ns, and the tank phase creeps 2.4 degrees over 100 ns at a constant amplitude, so held_locked has no figure. The per-pulse map at −40 °C did not repeat between runs started from different sweep states (+12.99 / −6.39 MHz and +11.21 / −8.11 MHz at the same band and code), which moves its middle by 1.7 MHz. Neither the creep nor the 10 mV at 125 °C is explained. The three whole-top runs take about 4,500 CPU seconds.
