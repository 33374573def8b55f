# Divide-by-two at 125 °C with fast transistors

What was seen: the osc bench's check near 6.0 GHz at 125 °C (row divider_hot, commit a353a69) ran at ff on the extracted core with the 4 µm hold pairs of the time. In band 9 at code 128 (5.99 GHz) the div250 periods were 24.16, 24.12, 24.18 and 24.12 oscillator periods at 1.14 V, 33.08 and 33.05 at 1.20 V, and 17.24, 32.98, 8.68 and 32.32 at 1.26 V, where 24 are expected, so the row read 7 errors. The same runs counted 24.00 ± 0.01 in band 15 at code 0 and band 0 at code 255 at −40 °C. The bench's measurement had to change first: every period at 1.14 V was within the half cycle that it allowed, while the chain slipped about 0.6 %, so a mean period more than 0.05 cycle off now counts as an error as well.

## Cause

div2 was run alone for this, outside the benches: the loiva_bias generator, a sine a side at 0.45 V common mode through 50 Ω and 50 fF, 5 fF and a kit inverter on its output, 50 time steps an input cycle. It divides when every output period over the second half of 60 input periods is 2 input periods within 0.1 and their mean is within 0.01. Eleven points were run: ff and bcs at 125 °C and 1.14, 1.20 and 1.26 V, ss at 125 °C and 1.14 V with bcs and with wcs, tt at 27 °C, 1.20 V and at 125 °C, 1.14 V, ff and bcs at −40 °C, 1.26 V, ff and wcs at −40 °C, 1.26 V, and ss and wcs at −40 °C at 1.14 and 1.26 V.

With no input the two latches run as a ring at their own rate, and a CML divider divides a small clock only near that rate. With 4 µm hold pairs they ran at 3.65 to 4.38 GHz at −40 and 27 °C, which is 7.3 to 8.8 GHz at the input, above the tank's range. At 125 °C they did not run at all at ff with bcs at 1.14 and 1.20 V, at ss with either passives and at tt, 1.14 V, and at ff with bcs at 1.26 V only with 0.17 V of swing. There the hold pair's gain at balance, with a quarter of the tail in each device, is about 1.3 (0.72 mS into 1.78 kΩ at ff, bcs, 125 °C, 1.20 V), hardly more than the load and the devices' own conductance. A 6 GHz sine of 0.2 V a side then left both latches balanced within 3 mV at ff, bcs, 125 °C, 1.14 V. The hot mobility lowers the pair's gm at the same current, and the bcs resistors are 8 % lower, so fast transistors with fast passives at 125 °C are the worst case.

Smallest sine a side (V) from which every larger one of 0.02, 0.03, 0.04, 0.05, 0.07, 0.1, 0.14 and 0.2 V divides (a dash where 0.2 V did not):

| Point | 4 µm, 5.3 GHz | 5.8 | 6.3 | 6.6 | 6 µm, 5.3 GHz | 5.8 | 6.3 | 6.6 |
|---|---|---|---|---|---|---|---|---|
| ff, bcs, 125 °C, 1.14 V | – | – | 0.20 | 0.20 | 0.05 | 0.02 | 0.03 | 0.05 |
| ff, bcs, 125 °C, 1.20 V | – | – | – | 0.20 | 0.05 | 0.02 | 0.02 | 0.05 |
| ff, bcs, 125 °C, 1.26 V | – | – | 0.20 | 0.20 | 0.05 | 0.02 | 0.02 | 0.05 |
| ss, bcs, 125 °C, 1.14 V | – | 0.20 | 0.20 | 0.20 | 0.05 | 0.02 | 0.03 | 0.07 |
| ss, wcs, 125 °C, 1.14 V | 0.14 | 0.14 | 0.10 | 0.10 | 0.02 | 0.03 | 0.07 | 0.10 |
| tt, 27 °C, 1.20 V | 0.10 | 0.10 | 0.10 | 0.07 | 0.03 | 0.02 | 0.02 | 0.03 |
| tt, 125 °C, 1.14 V | 0.20 | 0.20 | 0.14 | 0.14 | 0.03 | 0.02 | 0.05 | 0.07 |
| ff, bcs, −40 °C, 1.26 V | 0.14 | 0.10 | 0.10 | 0.10 | 0.04 | 0.02 | 0.02 | 0.02 |
| ff, wcs, −40 °C, 1.26 V | 0.07 | 0.07 | 0.05 | 0.04 | 0.02 | 0.02 | 0.03 | 0.04 |
| ss, wcs, −40 °C, 1.14 V | 0.07 | 0.05 | 0.04 | 0.04 | 0.02 | 0.02 | 0.02 | 0.04 |
| ss, wcs, −40 °C, 1.26 V | 0.07 | 0.07 | 0.05 | 0.04 | 0.02 | 0.02 | 0.02 | 0.03 |

The tank swings 0.115 V a side at least (ss, band 15) and about 0.17 V a side at ff, 125 °C near 6.0 GHz.

## Attempts

Most were judged on the eleven points at 5.4, 6.0 and 6.6 GHz, with a looser test then (each period within 0.3 of 2 input periods): 66 cases at 0.07 and 0.1 V a side, where the 4 µm design failed 39, or 99 cases with 0.05 V a side added.

- A shared resistor in the clock buffer's loads, to lower the clock common mode and take the clock pairs out of triode. At 0.1 V a side and 6 GHz, 0.5 to 1 kΩ stopped the latches at more points than none, since their tails lost headroom.
- A larger clock. The buffer pair at 5 µm failed 34 of 66 cases and buffer loads of 2.4 kΩ 27 of 66. A second buffer stage (400 µA, 6 µm, 1.35 kΩ) failed 47 of 99: the clock grew by about 40 % (0.31 against 0.22 V peak to peak at 0.07 V a side and 5.4 GHz, ff, bcs, 125 °C, 1.14 V), and the latches still stopped at 125 °C.
- Latch loads of 9 µm (2.4 kΩ) failed 14 of 66.
- Clock pairs without tails, AC-coupled and biased from a mirror, with 2.7 kΩ loads, failed 6 of 99, all at 125 °C.
- Hold pairs of 5.5 to 8 µm. The free-running rate falls as they widen, to 2.36 to 2.78 GHz at 7 µm, and then the high end of the tank's range fails: 7 µm failed 14 of 66 and 8 µm 32 of 66, 5.5 µm 4 of 99 and 6.5 µm 16 of 99. 6 µm failed 1 of 66 and 3 of 99.

## Fix

The hold pairs are 6 µm, twice the track pairs, with the same tails, loads and input stage. The latches free-run at 2.66 to 3.29 GHz at all eleven points (5.3 to 6.6 GHz at the input), and div2 divides every sine from 0.05 to 0.4 V a side at 5.4, 5.7, 6.0 and 6.3 GHz at all of them, but for 0.05 V at 6.3 GHz at ss, wcs, 125 °C, where the tank runs at 6.24 GHz at most. The tank sees the same input stage. The osc bench's band ends moved by 10 kHz at ff against the same bench before the fix, and at tt and ss band_low, band_high, band_overlap, dac_span, code_step, tspc_step, bit_driver and frontend_sideband equal the datasheet's figures to the digits it prints; frontend_shift moved by 0.03 MHz at ff.

osc on the extracted core after the fix: divider_hot 0 at tt (band 6), ss (band 3) and ff (band 9), every div250 period 23.98 to 24.02; divider 0.
