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

## Re-centring with the fixed MIMs

Two sizes of the fixed MIMs were built and run, both MIMs equal in circuits/loiva_bank.sp and in layout/loiva_core.py (FIXED): 8.3 um (103 fF), the estimate above, and 8.6 um (111 fF), sized from the first size's figures to meet band_cover at ss by about 15 MHz. For each size, `make layout` and `signoff run signoff/core.toml --only drc,lvs,pex` passed DRC, LVS and PEX on loiva_osc and loiva_bank, and Netgen matched the bank uniquely with the fixed MIMs at 68.89 and 73.96 um². The cover bench ran on the extracted core and the osc bench on the schematics, one run folder a corner and one ngspice thread a run, with the circuits, layout script and benches of commit 4f6a6e7 and only the fixed MIMs changed.

Cover bench, extracted core (the 9.0 um rows are the runs of the table above):

| Fixed MIM | Corner | Run | Lowest band, code 0 | Highest band, code 255 | margin_mhz | overlap_min_mhz |
|---|---|---|---|---|---|---|
| 9.0 um, 121 fF | tt | build/run_cover | 5477.4 MHz | 6160.4 MHz | 10.43 | 92.06 |
| 9.0 um, 121 fF | ss | build/run_cover_ss | 5340.2 MHz | 6042.5 MHz | −107.52 | 94.99 |
| 9.0 um, 121 fF | ff | build/run_cover_ff | 5626.2 MHz | 6246.4 MHz | 96.44 | 83.48 |
| 8.3 um, 103 fF | tt | build/run_recentre_cover_tt | 5623.1 MHz | 6367.0 MHz | 216.95 | 100.12 |
| 8.3 um, 103 fF | ss | build/run_recentre_cover_ss | 5478.5 MHz | 6255.5 MHz | 105.52 | 103.09 |
| 8.3 um, 103 fF | ff | build/run_recentre_cover_ff | 5773.2 MHz | 6426.0 MHz | 76.79 | 86.80 |
| 8.6 um, 111 fF | tt | build/run_recentre2_cover_tt | 5562.0 MHz | 6280.9 MHz | 130.86 | 96.64 |
| 8.6 um, 111 fF | ss | build/run_recentre2_cover_ss | 5420.4 MHz | 6165.6 MHz | 15.58 | 99.56 |
| 8.6 um, 111 fF | ff | build/run_recentre2_cover_ff | 5711.7 MHz | 6351.4 MHz | 138.29 | 85.81 |

Osc bench, schematics. The 8.3 um runs are build/run_recentre_osc_tt, \_ss and \_ff, and the 8.6 um runs build/run_recentre2_osc_tt, \_ss and \_ff. The 9.0 um column is the tt run build/run_osc of tank-span-sides.md and bank-gate-rc.md; there is no osc run at ss or ff of this revision with 9.0 um.

| Row (limit) | 9.0 um, tt | 8.3 um, tt | 8.3 um, ss | 8.3 um, ff | 8.6 um, tt | 8.6 um, ss | 8.6 um, ff |
|---|---|---|---|---|---|---|---|
| band_low (≤ 5.85 GHz) | 5.649 | 5.80528 | 5.65439 | 5.95449, missed | 5.73843 | 5.58989 | 5.88689, missed |
| band_high (≥ 6.15 GHz) | 6.498 | 6.73357 | 6.63099 | 6.76535 | 6.63317 | 6.52363 | 6.67907 |
| band_overlap (≥ 1 MHz) | 94.5 | 102.90 | 108.07 | 87.16 | 98.78 | 104.16 | 86.38 |
| dac_span (≥ 0 MHz) | 9.94 | 5.49 | 5.26 | 0.69 | 6.83 | 5.23 | 3.70 |
| dac_span's band, low side, high side, half step (MHz) | 13, 30.92, 54.84, 20.98 | 13, 29.17, 54.25, 23.69 | 13, 28.71, 56.51, 23.46 | 13, 22.51, 44.96, 21.82 | 11, 30.99, 55.58, 24.16 | 12, 27.64, 55.04, 22.41 | 11, 25.70, 47.59, 22.00 |
| code_step (≤ 1.0 MHz) | 0.760 | 0.7662 | 0.9162 | 0.6097 | 0.7635 | 0.9149 | 0.6166 |
| tspc_step (±2 MHz) | 0.019 | 0.024 | 0.014 | −0.006 | 0.023 | 0.015 | −0.009 |
| bit_driver (±1 MHz) | −0.001 | −0.000 | −0.000 | −0.000 | −0.000 | −0.000 | −0.000 |
| frontend_sideband (≤ −50 dBc) | −54.5 | −53.57 | −50.78 | −57.60 | −55.15 | −51.99 | −59.01 |
| divider (0 errors) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| frontend_shift (±0.2 MHz, pending) | 0.813, missed | 0.7736, missed | 1.1205, missed | 0.6773, missed | 0.7960, missed | 1.1209, missed | 0.7714, missed |

Both sizes meet band_cover and band_overlap at every corner on the extracted core, and both miss band_low at ff on the schematics. Every other osc row is met at every corner except frontend_shift, which misses as it did before the change. The dac_span margin thins as the bands rise, most at ff (0.69 MHz at 8.3 um).

No size of the fixed MIMs meets both benches. Each um² taken off each fixed MIM raised the cover margin at ss by 17.5 MHz (−107.52, +15.58 and +105.52 MHz at 81, 73.96 and 68.89 um², linear within 2 %) and the schematic's band_low at ff by 13.3 MHz (5.887 and 5.954 GHz at 73.96 and 68.89 um²). band_cover at ss needs at least 6.15 um² off, a side of 8.65 um or less, while band_low at ff allows at most about 4.3 um² off, a side of about 8.76 um or more (9.0 um extrapolates to about 5.79 GHz there). At 8.65 um band_low at ff would be about 5.875 GHz, and at 8.76 um the cover margin at ss about −33 MHz. The two limits come from different tanks: the top band of the extracted core at ss must rise, and the bottom band of the schematic core at ff, which lacks the wiring on the tank nodes, must not; at 8.6 um the osc bench's lowest band at ff lies 175 MHz above the cover bench's on the extracted core. A fixed capacitance across the tank moves both by nearly the same amount, so it cannot satisfy both. A third size was not run: the 8.6 um size had been predicted from the 8.3 um runs at +14 MHz at ss and 5.889 GHz at ff and gave +15.58 MHz and 5.887 GHz, so the figures already rule out every size.

The fixed MIMs therefore stay at 9.0 um (121 fF), and band_cover still misses at ss on the extracted core. Closing it needs a change beyond the fixed MIMs: either the osc bench's band rows judge the drawn tank (the extracted cells, as the cover bench does), or the bank's range grows so that its lowest band at ff comes down about 30 MHz more while its top band stays, which also enlarges the step that dac_span must hold.
