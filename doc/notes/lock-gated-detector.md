# Pulse gating in the pulse generator and on the lock bench

The pulse generator skips one injection pulse when the logic asks for a gated frame, and the lock bench reads what the gated detector sees at the corner and both temperature ends.

## Gate circuit

The stop gate's enable devices (xgatene, 44 µm NMOS, and xgatepe, 79 µm PMOS) were driven by inj_en. They are now driven by fire, which is low when inj_en is low or when gate is high in the counter state with q1 and q2 both low. That state holds the pulse before a sampling pulse. A low fire holds stop high, so the driver's pull-up stays off and the pulse node stays at rest.

| Device | Function | Size |
|---|---|---|
| xskip | sg13g2_nand3_1 of gate, q1_n and q2_n | kit cell |
| xfire | sg13g2_nand2_1 of skip_n and inj_en | kit cell |
| xfirep, xfiren | inverter that drives fire onto about 250 fF of enable gates | 8 µm PMOS, 4 µm NMOS |

The counter and gate both change on falling reference edges, so fire has 2 ns to settle before the pulse. At tt fire falls 0.68 ns after the reference source's falling edge and 1.65 ns before the skipped pulse, with a fall of 127 ps and a rise of 168 ps from 20 to 80 %, and stop stays above 1.11 V through the skipped pulse (hand run of the timing deck with these measures added). Every other node of the cell, trkc, trkq, dclk and clk62 included, runs as before.

## Timing bench

benches/pulsegen_timing.sp now drives gate from a PWL source through sg13g2_buf_1 with a 5 fF wire load, high for one clk62 cycle from 0.3 ns after the clk62 edge that follows the first sampling pulse. The figures of the first sampling cycle come before gate rises, so they are the cell with gate low. The new figures describe the skipped pulse and the gated sampling pulse after it. All runs are schematic hand runs of the deck, 36 ns at 1 ps steps. The tt columns are the deck at commit 1d9c974, and the deck at the same commit with gate held low. The ss column is a copy with mos_ss, res_wcs, cap_wcs, 1.14 V and 125 °C.

| Figure | tt, before (bfca904) | tt, gate low | tt, gated | ss, 1.14 V, 125 °C, gated |
|---|---|---|---|---|
| pulse_width_ps | 36.389 | 36.142 | 36.142 | 49.708 |
| trkc_ps | 3.788 | 3.919 | 3.919 | 6.322 |
| trkq_ps | 42.450 | 42.581 | 42.581 | 59.512 |
| quad_gate_delay_ps | 38.662 | 38.662 | 38.662 | 53.190 |
| clk62_after_dclk_ns | 5.925 | 5.923 | 5.923 | 5.896 |
| skip_pulse_peak_v | | 0.896 (fired) | 0.021 | 0.021 |
| skip_pulse_b_low_v | | −0.023 (fired) | 1.196 | 1.136 |
| trkc_skip_shift_ps | | 0.000 | 0.59 | 0.75 |
| trkq_skip_shift_ps | | 0.000 | 0.48 | 0.58 |
| fire_lead_ns | | | 1.65 | 1.51 |
| dclk_gated_shift_ps | | | 0.004 | 0.004 |
| clk62_gated_shift_ps | | | 0.07 | 0.08 |
| gated_width_ps | | 36.14 | 36.14 | 49.71 |
| gated_trkc_ps | | 3.93 | 3.93 | 6.325 |
| gated_trkq_ps | | 42.59 | 42.59 | 59.515 |

With gate low the pulse is 0.25 ps narrower and both holds sit 0.13 ps later against the pulse centre. The deck fed the enable devices from an ideal source before, and they now hang on the 8 µm fire driver, whose node moves a little as stop rises. In loiva_top they hung on inj_en_b, a sg13g2_buf_1 output, so the lock bench's decks are now closer to the top level than they were.

The skipped pulse leaves a 21 mV bump on pulse, which is the charge of the driver's stack node, and pulse_b stays at the supply. At the skipped pulse trkc and trkq fall 0.5 to 0.75 ps later than at the pulse before, because the pulse node's Miller load on refn is missing. No comparator decides on that pulse's holds, and the holds of the gated sampling pulse after it are unchanged within 0.01 ps.

## Lock bench

At the corner and each temperature end the bench runs two pairs of decks, at a free-running detuning of −1.5 and +1.5 MHz over the gated frame. Each deck carries the extracted core with its loads, the pulse generator, the injector and both samplers, as the map decks do. The first pulse lands at the map's lock point. One deck of a pair gates the pulse before the second sampling pulse through the logic's buffer with the logic's schedule, and the other fires every pulse. Both start the same way, so the gated step is the difference of the centre held voltages at that sampling pulse, tank-referred. It is plotted against the phase that the skipped pulse would have taken, which is the gated tank's lead over the other just before the sampling pulse, in MHz of detuning. In settled lock that phase is 2π Δf T of the free-running detuning, and it stays correct while the bench's lock is still settling (lock-gated-settling.md). The envelope change across the fifth pulse of the run without gating gives am_pct.

The lock range with gating comes from the fitted map, without a further run. From the lock point without gating the map is iterated with every sixteenth pulse skipped, and a detuning holds lock where the phase settles after each frame and never strays half a map cycle.

| Figure | Meaning |
|---|---|
| gate_mv_per_mhz, gate_mv_per_mhz_cold, gate_mv_per_mhz_hot | slope of the gated step against detuning at the corner and each end |
| gate_zero_mhz_cold, gate_zero_mhz_hot | detuning where the gated step is zero at each end |
| gate_zero_mhz | the zero of largest magnitude over the three temperatures, signed |
| am_pct | envelope change across a pulse in lock, in percent of the envelope before it, the largest in magnitude over the runs |
| range_up_mhz, range_down_mhz | lock range each way with gating at a gate period of 16 |
| range_up_ungated_mhz, range_down_ungated_mhz | lock range each way without gating, the figures that range_up_mhz and range_down_mhz gave before |

## Results

Lock bench, extracted core, own runs of commit 1fa9f9f.

| Corner, temperature | Gated step | Zero | Envelope across a pulse |
|---|---|---|---|
| tt, 27 °C | 8.68 mV/MHz | −0.240 MHz | 428.6 to 459.4 mV, +7.18 % |
| tt, −40 °C | 11.03 mV/MHz | −0.243 MHz | 492.6 to 528.4 mV, +7.27 % |
| tt, 125 °C | 6.93 mV/MHz | −0.191 MHz | 335.7 to 355.2 mV, +5.81 % |
| ss, 125 °C | 6.69 mV/MHz | −0.217 MHz | |
| ss, −40 °C | 12.50 mV/MHz | −0.210 MHz | |
| ff, −40 °C | 8.08 mV/MHz | −0.032 MHz | 525.8 to 548.5 mV, +4.31 % |
| ff, 125 °C | 8.97 mV/MHz | −0.099 MHz | 356.4 to 363.4 mV, +1.98 % |

| Corner | range_up_mhz, range_down_mhz (gated) | ungated | gate_zero_mhz | am_pct | CPU |
|---|---|---|---|---|---|
| tt | 10.908, 8.423 | 11.869, 9.091 | −0.243 | +7.27 | 2,132 s |
| ss | 4.712, 6.185 | 5.042, 6.626 | −0.217 | +8.68 | 1,506 s |
| ff | 20.252, 10.668 | 24.880, 12.054 | −0.099 | +4.31 | 1,286 s |

The ss corner sits at 125 °C and the ff corner at −40 °C, so their benches visit two temperatures. The per-run lines of the ss run were not kept, so the ss rows give the printed figures alone. Each envelope is the one of the two runs whose change is larger.

The zero lies within 0.25 MHz of zero detuning at every corner, where the middle of the lock range lies 1.39 MHz above it at tt, 0.79 MHz below it at ss and 6.41 MHz above it at ff. The gated range is 92 to 94 % of the range without gating at tt and ss, and 81 to 89 % at ff, whose lopsided map loses more at the skipped pulse near its upper edge. The envelope still rises by 4 to 9 % at each pulse, against the 2 % that the project holds am_pct to. This is the injector's drive, which this change leaves as it is.

## CPU

The gated decks add four runs of about 14,300 time points for each temperature that a corner visits, twelve at tt and eight at ss and ff. At tt the bench took 553 CPU seconds before this change (own run of bfca904) and 2,132 s after it, of which the twelve gated decks took 1,402 s. At ss and ff it took 1,506 and 1,286 s, against 492 and 484 s in the CPU record (doc/cpu_time.md). Both runs shared the machine with other work, and the pulsed map deck at 27 °C ran 169 s in the first and 226 s in the second. A slope needs two detunings at each temperature, and each needs its pair (lock-gated-settling.md).
