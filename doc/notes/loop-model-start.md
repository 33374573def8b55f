# Transistor run started from the model

What failed: at tt, on the blocks with the track-and-hold samplers and the new pulse generator (wired by hand in a private copy of loiva_top), the transistor run started from the model's settled state in band 4 at code 128 and slipped twice in its 12 read cycles (286 oscillator cycles). Before its first pulse the whole deck free-ran at 5972.6 MHz, and between the pulses near 5955 MHz.

Cause: two things. The model's settle run of 150 us was still slewing when it ended (code 123 to 127 at the integrator's 0.022 MHz/us), so its code was not the settled one. And the model's tank table, from the osc bench's tank deck, gives 6004 MHz in band 4 at code 128 at 27 C, about 31 MHz above the whole deck, while the model's lock range is +25.6 / -0.03 MHz, so a start at the table's centre lies outside the whole deck's lock range.

Attempt 1: settle of 150 us from 2 codes above the table's zero-detuning code: count 286, not locked.

Fix so far: the settle now runs 300 us from 2 codes above the code at the middle of the fitted lock range, and the bench stops with an error when the model's code still moves over its last 20 us. The difference between the tank deck and the whole deck has two causes, now found (loop-deck-offset.md). The loop bench's own tank deck held vtune through 1 kOhm against the varactor's divider, so the whole deck started with vtune a quarter low, which the bench now corrects. The model's tank decks drive the band bits from ideal sources, while loiva_top drives them through kit buffers that lower the tank by about 27 MHz at tt.
