# Bank switch gates behind their own RC

What was seen: the bank's switch gates hung straight on the bit lines band0_b to band3_b, which loiva_top drives from kit buffers (sg13g2_buf_1, 5 fF of wire load each). The tank decks of the osc and model benches drove those lines from ideal sources instead, so the model's table and the whole deck described different tanks (28.6, 9.7 and 33.7 MHz apart at tt, ss and ff, design review U4). In hand decks built from the osc bench's tank deck (schematic, tt, band 7, code 128, loads as input stages, both decks started from one settled state and read over 0.5 to 1.2 ns at the bench's step), the gates rode the tank at 46 to 71 mV pp behind the buffers, and the tank ran below the same deck with ideal sources on the bit lines:

| Temperature | Buffers on the gates | Ideal sources on the gates | Difference |
|---|---|---|---|
| −40 °C | 6020.79 MHz | 6042.53 MHz | −21.7 MHz |
| 27 °C | 6023.89 MHz | 6041.65 MHz | −17.8 MHz |
| 125 °C | 6012.82 MHz | 6022.74 MHz | −9.9 MHz |

Cause: the buffer's output does not hold the gate at the tank's frequencies, so the tank's common mode reaches the gate through the switch's own gate capacitance (134 fF for bit 3 switched on, 76 fF off, from a small-signal run at 6 GHz) and the gate follows it. How far it follows, and so the tank's frequency, then depends on whatever drives the bit line.

Fix (commit 8c19307): each switch gate sits behind a kit resistor from the bit line (rhigh, 0.5 x 34 um, 100 kOhm) and a cap_cmim from the gate to vss of 7.5 times the switch's on gate: 124 fF, 250 fF, 502 fF and 1.0 pF for bits 0 to 3. The MIM holds the gate at 8 mV pp whatever drives the line, and the resistor keeps the driver's impedance off it. The time constants are 14 ns to 0.11 us, corners of 11 MHz (bit 0) down to 1.4 MHz (bit 3). Bit 3 driven from the kit buffer settles to 0.1 % in 1.0 us at −40 °C (hand deck of the buffer, the RC and the switch), against a band-search window of 6144 clk62 cycles (98 us). The bias inverters of the bit nodes stay on the bit line.

The MIM was sized on the same hand deck at 27 °C. Against the tank with ideal sources straight on the gates (6041.65 MHz), the gate's residual ripple lowers the tank by:

| MIM against the on gate | Tank against a held gate | Buffers against ideal sources behind the RC |
|---|---|---|
| 1.4 x | −8.3 MHz | −0.001 MHz |
| 4.5 x | −3.5 MHz | 0.000 MHz |
| 7.5 x | −2.2 MHz | 0.000 MHz |
| 15 x | −1.1 MHz | 0.000 MHz |

At 7.5 x the gates of bits 0 to 3 moved 8.2, 8.1, 8.0 and 4.3 mV pp (bit 3 switched off in band 7), with buffers or ideal sources alike. With a 10 kOhm resistor and the 7.5 x MIM the driver still moved the tank by only 0.001 MHz, so the MIM, not the resistor, sets the gate; the resistor's 100 kOhm keeps the corner far below the tank's frequencies for little area. With the 7.5 x MIM the tank lies 2.8, 2.2 and 1.2 MHz below the held gate at −40, 27 and 125 °C, which lowers the drift of band 7 by 1.6 MHz. The 7.5 x MIMs add about 1,250 um² of cap_cmim to the bank.

The tank decks (loiva/tank.py, class Deck) now drive the bits as loiva_top does: band{bit} through the driver that loiva_top puts on band{bit}_b, with loiva_top's wire load on that line, both read from circuits/loiva_top.sp. With ideal_bits they put ideal sources on band{bit}_b instead, for the comparison.

## Bench run

Schematic, osc bench at tt, run build/run_osc (commit 8c19307): in band 8 at code 128, the band nearest 6.0 GHz, the tank ran at 6006.181 MHz with the bits through loiva_top's buffers and at 6006.182 MHz with ideal sources on the bit lines, both runs started from one settled state of the driven deck and read over the bench's window: bit_driver −0.001 MHz against ±1 MHz. The other rows of that run: band_low 5.649 GHz, band_high 6.498 GHz, band_overlap 94.5 MHz, code_step 0.760 MHz (band 4, code 127), tspc_step 0.019 MHz, divider 0 errors, frontend_sideband −54.5 dBc, frontend_shift +0.813 MHz (missed, as in tank-load-settling.md).

The lock and buffer benches still drive the bits from ideal sources on their bit lines; behind the RC that gives the same tank within 0.001 MHz. The loop bench's whole deck has loiva_top's buffers, and its table_offset row is the check that the model's table now describes it; that bench was not run with this change.
