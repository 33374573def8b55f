# Oscillator bench at the crossings

The osc bench ran once at each crossing of crossings/corners.toml (runs build/run_cross_osc_CROSSING from crossings/run.sh, the recipe of make crossings, on commit d08986c). It stopped at ss_cold, missed the divider row at ff_hot_low and ss_bcs and dac_span at ss_bcs, and missed frontend_shift at the three crossings it finished, a row that is missed at every locked corner and stands in signoff/pending. No circuit was changed for these runs.

| Crossing | band_low | band_high | dac_span | divider | frontend_shift |
|---|---|---|---|---|---|
| ss_cold | stopped | stopped | stopped | stopped | stopped |
| ff_hot_low | 5.729 GHz | 6.461 GHz | 1.62 MHz | 5 errors | 0.805 MHz |
| ss_bcs | 5.781 GHz | 6.519 GHz | −16.30 MHz | 2 errors | 0.901 MHz |
| ff_wcs | 5.422 GHz | 6.203 GHz | 25.91 MHz | 0 | 0.682 MHz |

## ss_cold: no operating point for the TSPC run

What was seen: the bench stopped at its first TSPC operating point (tspc_op0, band 15, DAC code 0, TSPC stages disabled), where ngspice printed "DC solution failed", "source stepping failed" and "Transient op failed, timestep too small", with every node NaN in the last iteration, iref's included. The band and tuning runs before it had found their operating points (80 at -40 C and 27 at 125 C) and oscillated, band 15 at code 0 at 5477.26 MHz with 391 mV and band 0 at code 255 at 6268.41 MHz with 497 mV at -40 C (command.log of the run).

The same deck run again from build/run_cross_probe failed in the same way, also with the tuning voltage moved from 0 to 0.18 mV (its value at ss_bcs) and with gmin at 1e-11. Against the same deck at ss_bcs, which converges, the deck differs only in its temperature, the passives' corner, the tuning voltage and the loads' tied operating points. The band decks at -40 C that converged carry only div2's input stage, while tspc_op0 has the whole div2, div12 and div4 in it with the TSPC enable low.

Cause: not found. Whether the circuit has no operating point there or ngspice fails to find one has not been told apart, so nothing is measured for the oscillator at slow and cold.

## ff_hot_low and ss_bcs: divider errors in the lowest band

What was seen: in band 15 at code 0 the band-search divider miscounted at both hot crossings with fast passives. At ff_hot_low (5725.69 MHz with the TSPC stages on) the div250 periods were 23.08 to 23.11 oscillator periods where 24 are expected. At ss_bcs (5777.77 MHz) div250 gave no period in the window at all. In both, band 0 at code 255 (6454 and 6514 MHz) counted 23.98 to 24.02. The tank swing in band 15 at 125 C was 290 mV (ff_hot_low) and 274 mV (ss_bcs), larger than the 229 mV at which the locked ss corner (wcs passives) counts correctly, so the small-swing divide-by-3 of div-slow-low-band.md does not explain it. The shared condition of both misses is 125 C with bcs passives.

Cause: div2's latches lost their hold gain at 125 C and no longer free-ran, so a small clock left them balanced or toggling at their own rate (div-hot-hold-gain.md). At ss_bcs the divide-by-two did not divide near 6.0 GHz either, so band search could not work there.

After the fix (hold pairs of 6 um, commit f91a27b), make crossings on that commit counted 96 oscillator periods a div62 period at both crossings: at ss_bcs in band 15 at code 0 (5777.71 MHz), band 0 at code 255 (6513.50 MHz) and band 10 at code 128 at 125 C and 1.14, 1.20 and 1.26 V, at ff_hot_low in band 15 at code 0, band 0 at code 255 and band 9 at code 128 at the three supplies, every div250 period 23.98 to 24.02 oscillator periods (divider and divider_hot 0 at both).

## ss_bcs: DAC span

What was seen: dac_span read −16.30 MHz in band 7, with the low placement side, f(128, 125 C) − f(0, −40 C), at 6.01 MHz against a half step of 22.31 MHz (high side 26.76 MHz). The largest drift over temperature was 57.77 MHz, against 36.86 MHz at ff_wcs, where the margin is 25.91 MHz, while the largest bank steps were alike (47.53 and 49.64 MHz).

Cause: not analysed further. With ss transistors and bcs capacitors the drift from −40 to 125 C takes up most of the low side, so the DAC span does not hold half a bank step beyond it. A fix would move the bank step or the span, and was not tried.
