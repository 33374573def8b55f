# Band coverage after extraction

What was seen: with the drawn core extracted (`signoff sim signoff/core.toml cover`), the bank's top band at the DAC's high end ran 395 MHz below the same bench on the schematics at tt, and band_cover missed:

| Run | Band 0, code 255 | Band 15, code 0 | margin_mhz | overlap_min_mhz |
|---|---|---|---|---|
| schematic, tt (build/run_cover_schematic) | 6498.1 MHz | 5649.2 MHz | 200.76 | 94.50 |
| first drawing, tt | 6103.2 MHz | 5452.3 MHz | −46.78 | 92.17 |
| oscillator drawn, bank schematic, tt (build/run_cover_split) | 6318.3 MHz | 5528.1 MHz | 168.32 | 89.25 |
| second drawing, tt (build/run_cover) | 6160.4 MHz | 5477.4 MHz | 10.43 | 92.06 |
| second drawing, ss (build/run_cover_ss) | 6042.5 MHz | 5340.2 MHz | −107.52 | 94.99 |
| second drawing, ff (build/run_cover_ff) | 6246.4 MHz | 5626.2 MHz | 96.44 | 83.48 |

Cause: three parts add up. The runs above split the loss by cell (180 MHz from the oscillator and 158 MHz from the bank on the second drawing), not by part.

- Wiring on the tank nodes. Magic gives outp 26.6 fF to vss and 6.4 fF to outn in loiva_osc, and 17.7 fF to vss and 4.0 fF to outn in loiva_bank, about 65 fF a side with the cross terms counted twice. Most of the oscillator's share is Metal1 stripe to stripe and poly to stripe inside the two 120 um devices, which no placement removes.
- Wiring across the bank switches. The source and drain of an off switch see each other and ground through their own Metal1 and Metal2, 10.0 fF across bit 3 and 5.0 fF across bit 2, which raises each off bit's series capacitance.
- The extracted transistors. Magic writes each finger as its own device with pre_layout=0. A hand deck (build/run_core_fingers) gives 24 such fingers of 5 um 8.1 fF more drain capacitance and 5.9 fF more gate-to-drain capacitance at 6 GHz than one ng=24 device of 120 um. The kit's model sets its fringe term (cfrw) for each device and divides it by ng, and pre_layout=0 only shortens the overlap, so the split gains more fringe than it loses overlap. That reading of the model file was not checked term by term.

The first drawing also had 2.3 um wide source and drain straps over each half finger and 0.5 um between the pair's Metal4 buses. That put 14.3 fF across bit 3 and 11.1 fF between outp and outn in loiva_osc.

Fix: in layout/loiva_core.py (commit 37bb2e0) the straps cover only the ends of the fingers (under a fifth of the finger each), Metal1 is widened for Via1 only under its own strap, the pair's risers are 1.2 um wide in place of 2 um, and the near and far buses are 1.5 um apart. This gained 57 MHz at the top and met band_cover at tt. It still misses at ss. The wiring left on the tank nodes is about 65 fF a side, so even halving it would give back only about 70 MHz of the 108 MHz, and the band placement must move. The slow corner's top and the fast corner's bottom bound the move: ss needs 108 MHz more at the top, and ff has 224 MHz to spare at the bottom, where a change of capacitance moves the frequency about 0.73 times as far as at the top ((5.63 / 6.25)³). Each fixed MIM (xcfixa, xcfixb, 9.0 um, 121 fF) at about 8.3 um (103 fF) takes 36 fF off between the tank nodes, about 72 fF a side, which at 2.1 MHz a fF a side lifts the top by about 150 MHz and the bottom at ff by about 110 MHz. That leaves roughly 40 MHz at the top at ss and 110 MHz at the bottom at ff. The size is an estimate and has not been simulated. The cover bench must be run at every corner before the change is kept, and so must the osc bench, whose dac_span sides and code_step follow the band placement.
