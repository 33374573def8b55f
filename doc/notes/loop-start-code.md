# Start code of the transistor run

What failed: the first run of the split loop bench at tt started in band 6 at code 149 and slipped once in its 12 read cycles (289 oscillator cycles). The tank ran about 22 MHz fast between the pulses, beyond the injector's lock range.

Cause: the code came from a tank deck that held every tank load of loiva_top (samplers, injector, divider and buffer inputs) but drove the injector gate and the sampler clocks from bench sources through 1 kOhm. That deck gave 6000 MHz at code 148, while the whole deck free-ran near 6020 MHz at code 149, about 20 codes higher. The cause of the difference was not found.

Fix: the start comes from the model's settle at the corner, not from a tank deck of the bench's own. Started by hand at code 134 with the same cells, the run locked (288 cycles, 7.7 degrees peak to peak) and every decision stepped down. If the model's tank table carries the same offset, the loop bench shows it as a held-voltage error and wrong decision signs.
